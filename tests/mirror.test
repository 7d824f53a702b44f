package require tcltest

namespace eval mirror_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests mirror]
}
source [file join $mirror_test::root tests helpers.tcl]
lappend auto_path $mirror_test::root
package require lathecells

proc mirror_test::parameters {changes} {
    lathecells::mirror_check [dict merge [lathecells::mirror_defaults] $changes]
}

proc mirror_test::lines {changes} {
    split [string trimright [lathecells::mirror_netlist [parameters $changes] cm] \n] \n
}

# mean place of each branch along the row, measured from the row's centre
proc mirror_test::offsets {changes} {
    set pattern [lathecells::mirror_pattern [parameters $changes]]
    set centre [expr {([llength $pattern] - 1) / 2.0}]
    set sums {}
    set counts {}
    set index 0
    foreach branch $pattern {
        if {$branch ne "D"} {
            dict incr counts $branch
            if {![dict exists $sums $branch]} {
                dict set sums $branch 0.0
            }
            dict set sums $branch [expr {[dict get $sums $branch] + $index - $centre}]
        }
        incr index
    }
    set result {}
    foreach branch [lsort -integer [dict keys $counts]] {
        lappend result $branch [expr {[dict get $sums $branch] / [dict get $counts $branch]}]
    }
    return $result
}

namespace eval mirror_test {
    parameter_cases $work mirror {device n w 1 l 0.5 cascode_w 1 cascode_l 0.5 ratio {1 1} dummies 1 ring 1} {
        {device n} {device p}
        {w 0.42} {w 20}
        {l 0.5} {l 20}
        {cascode_w 0.42} {cascode_w 20}
        {cascode_l 0.5} {cascode_l 20}
        {ratio {1 1}} {ratio {1 1 1 1 1 1 1 1 1}} {ratio {16 16 16 16}} {ratio {1 16}}
        {dummies 0} {dummies 4}
        {ring 0} {ring 1}
        {device p ring 0 ratio {3 1 2}}
    } {
        {device q} {device nokit}
        {w 0.415} {w 20.005} {w 0.4225} {w wide}
        {l 0.495} {l 20.005} {l 0.5025}
        {cascode_w 0.415} {cascode_w 20.005} {cascode_w 1.0025} {cascode_w {}}
        {cascode_l 0.495} {cascode_l 20.005} {cascode_l long}
        {ratio 1} {ratio {1 1 1 1 1 1 1 1 1 1}} {ratio {16 16 16 16 1}} {ratio {1 17}} {ratio {0 1}}
        {ratio {1 1.5}} {ratio {1 x}} {ratio "\{1 2"}
        {dummies -1} {dummies 5} {dummies 1.0}
        {ring -1} {ring 2} {ring dnw}
        {fingers 2}
    }
}

tcltest::test mirror-1.1 {the defaults pass the check unchanged} -body {
    set defaults [lathecells::mirror_defaults]
    expr {[lathecells::mirror_check $defaults] eq $defaults}
} -result 1

tcltest::test mirror-1.2 {a refused ratio entry is named} -body {
    mirror_test::parameters {ratio {1 0}}
} -returnCodes error -result {mirror: ratio entry '0' is not an integer from 1 to 16}

tcltest::test mirror-1.3 {more than 64 units are refused} -body {
    mirror_test::parameters {ratio {16 16 16 16 1}}
} -returnCodes error -result {mirror: ratio 16 16 16 16 1 has more than 64 units}

tcltest::test mirror-2.1 {a row of one input and one output unit sits between its dummies} -body {
    lathecells::mirror_pattern [mirror_test::parameters {ratio {1 1} dummies 2}]
} -result {D D 0 1 D D}

tcltest::test mirror-2.2 {an odd input takes the centre of an odd row} -body {
    lathecells::mirror_pattern [mirror_test::parameters {ratio {1 4} dummies 0}]
} -result {1 1 0 1 1}

tcltest::test mirror-2.3 {two odd branches share the innermost places} -body {
    lathecells::mirror_pattern [mirror_test::parameters {ratio {1 4 1} dummies 0}]
} -result {1 1 0 2 1 1}

tcltest::test mirror-2.4 {even branches alternate from the centre outwards} -body {
    lathecells::mirror_pattern [mirror_test::parameters {ratio {2 4 2} dummies 0}]
} -result {1 2 1 0 0 1 2 1}

tcltest::test mirror-2.5 {every branch with an even count, and an odd one alone, has its centroid on the centre} -body {
    set problems {}
    foreach ratio {{2 2} {2 4} {4 2} {1 2} {2 1} {3 2 4} {2 8 2 6} {16 16 16 16} {1 2 2 2 2 2 2 2 2} {5 4 4}} {
        foreach {branch offset} [mirror_test::offsets [list ratio $ratio]] {
            if {abs($offset) > 1e-9} {
                lappend problems "$ratio: branch $branch at $offset"
            }
        }
    }
    return $problems
} -result {}

tcltest::test mirror-2.6 {odd branches beside another odd one are half a place from the centre, in either order} -body {
    list [mirror_test::offsets {ratio {1 4 1}}] [mirror_test::offsets {ratio {1 1 4}}] [mirror_test::offsets {ratio {4 1 1}}]
} -result {{0 -0.5 1 0.0 2 0.5} {0 -0.5 1 0.5 2 0.0} {0 0.0 1 -0.5 2 0.5}}

tcltest::test mirror-2.7 {each branch has as many units as its ratio entry} -body {
    set problems {}
    foreach ratio {{1 1} {1 4 1} {16 3} {3 5 7 1} {2 2 2 2 2 2 2 2 2}} {
        set counts {}
        foreach branch [lathecells::mirror_pattern [mirror_test::parameters [list ratio $ratio dummies 3]]] {
            dict incr counts $branch
        }
        set expected {}
        set branch 0
        foreach units $ratio {
            dict set expected $branch $units
            incr branch
        }
        dict set expected D 6
        foreach key [dict keys $expected] {
            if {![dict exists $counts $key] || [dict get $counts $key] != [dict get $expected $key]} {
                lappend problems "$ratio: $counts"
                break
            }
        }
    }
    return $problems
} -result {}

tcltest::test mirror-3.1 {the ports are IN, the outputs, VC, S and B in that order} -body {
    list [lindex [mirror_test::lines {ratio {1 1}}] 0] [lindex [mirror_test::lines {ratio {1 2 3}}] 0]
} -result {{.subckt cm IN OUT1 VC S B} {.subckt cm IN OUT1 OUT2 VC S B}}

tcltest::test mirror-3.2 {each unit is two mirror fingers under two cascode fingers on its own node} -body {
    lathecells::mirror_netlist [mirror_test::parameters {ratio {1 1} dummies 0 w 2 l 1 cascode_w 3 cascode_l 0.5}] cm
} -result {.subckt cm IN OUT1 VC S B
XM1a X1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1b X1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XC1a IN VC X1 B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
XC1b IN VC X1 B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
XM2a X2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2b X2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XC2a OUT1 VC X2 B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
XC2b OUT1 VC X2 B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
.ends cm
}

tcltest::test mirror-3.3 {each branch drains as many cascode fingers as twice its units} -body {
    set counts {}
    foreach line [mirror_test::lines {ratio {1 4 2} dummies 1}] {
        if {[regexp {^XC\d+[ab] (\S+) VC X\d+ B } $line -> drain]} {
            dict incr counts $drain
        }
    }
    lsort -stride 2 $counts
} -result {IN 2 OUT1 8 OUT2 4}

tcltest::test mirror-3.4 {every dummy is on B alone, two of each row for each dummy unit} -body {
    set sizes {}
    foreach line [mirror_test::lines {ratio {1 1} dummies 2 w 2 l 1 cascode_w 3 cascode_l 0.5 device p}] {
        if {[string match XD* $line]} {
            if {[lrange $line 1 5] ne {B B B B sky130_fd_pr__pfet_g5v0d10v5}} {
                return "not on B: $line"
            }
            dict incr sizes [lrange $line 6 7]
        }
    }
    set sizes
} -result {{w=2 l=1} 8 {w=3 l=0.5} 8}

tcltest::test mirror-3.5 {no line carries a multiplier} -body {
    lsearch -all -inline -nocase [mirror_test::lines {ratio {3 5 7} dummies 4}] {*m=*}
} -result {}

tcltest::cleanupTests
