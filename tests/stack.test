package require tcltest

namespace eval stack_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests stack]
}
source [file join $stack_test::root tests helpers.tcl]
lappend auto_path $stack_test::root
package require lathecells

namespace eval stack_test {
    parameter_cases $work stack {device n w 1 l 0.5 series 2 parallel 2 dummies 1 ring 1} {
        {device n} {device p}
        {w 0.42} {w 20}
        {l 0.5} {l 20}
        {series 1} {series 16}
        {parallel 1} {parallel 32}
        {dummies 0} {dummies 4}
        {ring 0} {ring 1}
        {device p ring 0 dummies 0}
        {w 0.425 l 0.505 series 010}
    } {
        {device q} {device nokit} {device N}
        {w 0.415} {w 20.005} {w 0.4225} {w wide}
        {l 0.495} {l 20.005} {l 0.5025} {l long}
        {series 0} {series 17} {series 2.0} {series two}
        {parallel 0} {parallel 33} {parallel 1.5} {parallel {}}
        {dummies -1} {dummies 5} {dummies 1.0}
        {ring -1} {ring 2} {ring dnw}
        {fingers 2}
    }
}

proc stack_test::parameters {changes} {
    lathecells::stack_check [dict merge [lathecells::stack_defaults] $changes]
}

proc stack_test::lines {changes} {
    split [string trimright [lathecells::stack_netlist [parameters $changes] st] \n] \n
}

proc stack_test::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ports, and the sorted devices of the one subcircuit in text, each with its diffusion ends in order
proc stack_test::devices {text} {
    set ports {}
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
            set ports [string trim $names]
        } elseif {[regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> d g s b model rest]} {
            set size {}
            foreach key {w l} {
                regexp "\\m$key=(\\S+)" $rest -> value
                lappend size [expr {double($value)}]
            }
            lappend devices [list {*}[lsort [list $d $s]] $g $b $model {*}$size]
        }
    }
    return [list $ports [lsort $devices]]
}

# rectangles of the layers that carry a metal, in internal units, from a saved cell
proc stack_test::metal_rects {text} {
    set carriers {
        metal1 {metal1 viali via1} metal2 {metal2 via1 via2} metal3 {metal3 via2 via3}
        metal4 {metal4 via3 via4} metal5 {metal5 via4}
    }
    set rects [dict create]
    set layer {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict for {metal types} $carriers {
                if {$layer in $types} {
                    dict lappend rects $metal [list $x1 $y1 $x2 $y2]
                }
            }
        }
    }
    return $rects
}

# the labels of a saved cell as name, layer and whether the label lies wholly over its metal
# A label on a line is taken as a strip one unit wide. The library writes rlabel lines only.
proc stack_test::labels {path} {
    set text [read_text $path]
    set rects [metal_rects $text]
    set result {}
    foreach {-> layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        set a1 [expr {$x1 == $x2 ? $x1 - 0.5 : double($x1)}]
        set a2 [expr {$x1 == $x2 ? $x2 + 0.5 : double($x2)}]
        set b1 [expr {$y1 == $y2 ? $y1 - 0.5 : double($y1)}]
        set b2 [expr {$y1 == $y2 ? $y2 + 0.5 : double($y2)}]
        set covered 0.0
        if {[dict exists $rects $layer]} {
            foreach rect [dict get $rects $layer] {
                lassign $rect r1 s1 r2 s2
                set dx [expr {min($a2, $r2) - max($a1, $r1)}]
                set dy [expr {min($b2, $s2) - max($b1, $s1)}]
                if {$dx > 0 && $dy > 0} {
                    set covered [expr {$covered + $dx * $dy}]
                }
            }
        }
        set over [expr {abs($covered - ($a2 - $a1) * ($b2 - $b1)) < 1e-6}]
        lappend result [list $name $layer $over]
    }
    return $result
}

tcltest::test stack-1.1 {the defaults pass the check unchanged} -body {
    set defaults [lathecells::stack_defaults]
    expr {[lathecells::stack_check $defaults] eq $defaults}
} -result 1

tcltest::test stack-1.2 {a refused parameter is named on stderr} -body {
    set folder [file join $stack_test::work named]
    place_primitive $folder stack {device n w 1 l 4 series 17 parallel 2 dummies 1 ring 1}
    regexp {stack: series 17 is outside 1 to 16} [stack_test::read_text [file join $folder magic.out]]
} -result 1

tcltest::test stack-1.3 {a count written with a leading zero is read as decimal} -body {
    dict get [stack_test::parameters {series 010 parallel 08}] series
} -result 10

# magic::gencell is the path of Magic's parameter dialog
tcltest::test stack-gencell "magic::gencell places the stack with its parameters stored" -body {
    set folder [file join $stack_test::work gencell]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder place.tcl]
    set out [open $script w]
    puts $out [list lappend auto_path $stack_test::root]
    puts $out "package require lathecells"
    puts $out "load first -silent"
    puts $out "box 0 0 0 0"
    puts $out "magic::gencell lathecells::stack reference device p w 2 l 2 series 4 parallel 3 dummies 1 ring 0"
    puts $out "set child \[cellname list children first\]"
    puts $out "set parameters \[cellname list property \$child parameters\]"
    puts $out "puts \"placed: \[cellname list property \$child gencell\] \[dict get \$parameters series\]\""
    puts $out "exit 0"
    close $out
    set rc [pdk_root]/sky130A/libs.tech/magic/sky130A.magicrc
    set text [exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
    regexp -inline -line {^placed: .*$} $text
} -result {{placed: stack 4}}

# arrangement
tcltest::test stack-2.1 {a ring around a narrow array needs no tap strip across it} -body {
    lathecells::stack_bands [stack_test::parameters {device n w 1 l 4 series 8 parallel 16 ring 1}]
} -result 8

tcltest::test stack-2.2 {without a ring the levels are split into even bands of at most 29 um} -body {
    list [lathecells::stack_bands [stack_test::parameters {w 1 l 4 series 8 parallel 16 ring 0}]] \
        [lathecells::stack_bands [stack_test::parameters {w 1 l 4 series 16 parallel 2 ring 0}]] \
        [lathecells::stack_bands [stack_test::parameters {w 1 l 0.5 series 16 parallel 2 ring 0}]]
} -result {{4 4} {6 5 5} 16}

tcltest::test stack-2.3 {a wide array in a ring is split too, and a level of 20 um has a band of its own} -body {
    list [lathecells::stack_bands [stack_test::parameters {w 20 l 20 series 3 parallel 2 dummies 4 ring 1}]] \
        [lathecells::stack_bands [stack_test::parameters {w 0.6 l 4 series 16 parallel 32 dummies 2 ring 1}]]
} -result {{1 1 1} {6 5 5}}

tcltest::test stack-2.4 {T0 is the top row, each level lies between its two nodes, and a split node has two rows} -body {
    set places [lathecells::stack_rows [stack_test::parameters {w 1 l 20 series 2 parallel 2 ring 0}]]
    set rows [dict get $places rows]
    set problems {}
    dict for {level span} [dict get $places gates] {
        lassign $span y1 y2
        if {[tcl::mathfunc::min {*}[dict get $rows [expr {$level - 1}]]] <= $y2
                || [tcl::mathfunc::max {*}[dict get $rows $level]] >= $y1} {
            lappend problems "level $level at $span"
        }
    }
    list $problems [lmap node {0 1 2} {llength [dict get $rows $node]}] [llength [dict get $places taps]]
} -result {{} {1 2 1} 1}

tcltest::test stack-2.5 {the strips run left dummies, fingers, right dummies, with G right of the fingers} -body {
    lassign [lathecells::stack_columns [stack_test::parameters {w 1 series 1 parallel 3 dummies 2}]] strips contacts
    set kinds [lmap {kind x} $strips {set kind}]
    set last [lindex $strips [expr {2 * 4 + 1}]]
    set first_right [lindex $strips [expr {2 * 5 + 1}]]
    list $kinds [expr {$last + 1 < [dict get $contacts G] && [dict get $contacts G] < $first_right}]
} -result {{D D F F F D D} 1}

tcltest::test stack-2.6 {the gate contacts of levels of an odd number of grid steps are whole squares} -body {
    set folder [file join $stack_test::work odd]
    place_primitive $folder stack {device p w 0.42 l 10.465 series 13 parallel 1 dummies 1 ring 0}
    set text [stack_test::read_text [file join $folder case.mag]]
    set start [string first "<< polycont >>" $text]
    set sizes {}
    foreach {-> x1 y1 x2 y2} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} \
            [string range $text $start [string first "<<" $text [expr {$start + 2}]]]] {
        lappend sizes [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    list [llength $sizes] [lsort -unique $sizes]
} -result {39 {{34 34}}}

# netlist writer
tcltest::test stack-netlist-1.1 {ports run T0 to the bottom end Tn, then G and B} -body {
    list [lindex [stack_test::lines {series 1}] 0] [lindex [stack_test::lines {series 8}] 0]
} -result {{.subckt st T0 T1 G B} {.subckt st T0 T1 T2 T3 T4 T5 T6 T7 T8 G B}}

tcltest::test stack-netlist-1.2 {each level has parallel fingers between its nodes with the gate on G} -body {
    set counts {}
    foreach line [stack_test::lines {series 8 parallel 16 dummies 0}] {
        if {[regexp {^XS(\d+)F\d+ (\S+) G (\S+) B } $line -> level upper lower]} {
            if {$upper ne "T[expr {$level - 1}]" || $lower ne "T$level"} {
                return "wrong nodes: $line"
            }
            dict incr counts $level
        }
    }
    set counts
} -result {1 16 2 16 3 16 4 16 5 16 6 16 7 16 8 16}

tcltest::test stack-netlist-1.3 {the level nodes form one chain from T0 to Tn} -body {
    set node T0
    foreach line [lsearch -all -inline -regexp [stack_test::lines {series 5 parallel 1}] {^XS}] {
        if {[lindex $line 1] ne $node} {
            error "[lindex $line 0] starts at [lindex $line 1], not $node"
        }
        set node [lindex $line 3]
    }
    set node
} -result T5

tcltest::test stack-netlist-1.4 {every dummy is on B alone, two for each dummy a level} -body {
    set dummies [lsearch -all -inline -regexp [stack_test::lines {series 3 parallel 2 dummies 4 device p}] {^XD}]
    list [llength $dummies] [lsort -unique [lmap line $dummies {lrange $line 1 5}]]
} -result {24 {{B B B B sky130_fd_pr__pfet_g5v0d10v5}}}

tcltest::test stack-netlist-1.5 {no dummy lines without dummies, and none with m=} -body {
    list [lsearch -all -regexp [stack_test::lines {dummies 0}] {^XD}] \
        [lsearch -all -inline -nocase [stack_test::lines {series 16 parallel 32 dummies 4}] {*m=*}]
} -result {{} {}}

tcltest::test stack-netlist-1.6 {the kit model and the finger size on every line} -body {
    lsort -unique [lmap line [lrange [stack_test::lines {device p w 2 l 2 series 4 parallel 3}] 1 end-1] {lrange $line 5 end}]
} -result {{sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2}}

tcltest::test stack-netlist-1.7 {series 8 parallel 16 with one dummy a level is 128 fingers and 16 dummies} -body {
    set lines [stack_test::lines {series 8 parallel 16 dummies 1}]
    list [llength [lsearch -all -regexp $lines {^XS}]] [llength [lsearch -all -regexp $lines {^XD}]]
} -result {128 16}

# placed cells: one split by a tap strip without a ring, one in a ring
foreach {name parameters} {
    split {device n w 0.42 l 20 series 2 parallel 2 dummies 1 ring 0}
    ring {device p w 1 l 1 series 3 parallel 3 dummies 2 ring 1}
} {
    set folder [file join $stack_test::work $name]
    set stack_test::extracted($name) [extract_primitive $folder stack $name $parameters]
    set stack_test::placed($name) [file join $folder $name.mag]
    set stack_test::parameters($name) $parameters
}

tcltest::test stack-labels-1.1 {every port is labelled once, on metal1 and wholly over it, in the split cell} -body {
    set ports [lathecells::stack_ports [stack_test::parameters $stack_test::parameters(split)]]
    list $ports [lmap label [stack_test::labels $stack_test::placed(split)] {
        if {[lindex $label 0] ni $ports} continue
        set label
    }]
} -result {{T0 T1 T2 G B} {{T0 metal1 1} {T1 metal1 1} {T2 metal1 1} {G metal1 1} {B metal1 1}}}

tcltest::test stack-labels-1.2 {every port is labelled once, on metal1 and wholly over it, in the ring cell} -body {
    lsort [stack_test::labels $stack_test::placed(ring)]
} -result {{B metal1 1} {G metal1 1} {T0 metal1 1} {T1 metal1 1} {T2 metal1 1} {T3 metal1 1}}

tcltest::test stack-labels-1.3 {a label off its metal is seen} -body {
    set folder [file join $stack_test::work moved]
    file mkdir $folder
    set text [stack_test::read_text $stack_test::placed(ring)]
    regexp -line {^rlabel metal1 (-?\d+) (-?\d+) (-?\d+) (-?\d+) 0 G$} $text line x1 y1 x2 y2
    set moved "rlabel metal1 [expr {$x1 + 100}] $y1 [expr {$x2 + 100}] $y2 0 G"
    set handle [open [file join $folder moved.mag] w]
    puts -nonewline $handle [string map [list $line $moved] $text]
    close $handle
    lsearch -inline -index 0 [stack_test::labels [file join $folder moved.mag]] G
} -result {G metal1 0}

tcltest::test stack-extract-1.1 {Magic's extraction of the split cell has the writer's ports, devices and sizes} -body {
    set written [lathecells::stack_netlist [stack_test::parameters $stack_test::parameters(split)] split]
    expr {[stack_test::devices $written] eq [stack_test::devices [stack_test::read_text $stack_test::extracted(split)]]}
} -result 1

tcltest::test stack-extract-1.2 {Magic's extraction of the ring cell has the writer's ports, devices and sizes} -body {
    set written [lathecells::stack_netlist [stack_test::parameters $stack_test::parameters(ring)] ring]
    expr {[stack_test::devices $written] eq [stack_test::devices [stack_test::read_text $stack_test::extracted(ring)]]}
} -result 1

tcltest::cleanupTests
