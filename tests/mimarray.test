package require tcltest

namespace eval mimarray_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests mimarray]
    variable deck [file join $root benches prim_mim.spice]
    variable cases [file join $root tests cases]
    variable cell mim_w5_l5_c8x4x2x1x1
}
source [file join $mimarray_test::root tests helpers.tcl]
lappend auto_path $mimarray_test::root
package require lathecells

file delete -force $mimarray_test::work
file mkdir $mimarray_test::work

# ngspice runs in scratch folders under the suite's own folder
set env(TMPDIR) $mimarray_test::work

# parameter checks, at each limit and one step past it
namespace eval mimarray_test {
    set bad {
        {w 0.995} {w 20.005} {w 1.0025} {w wide}
        {l 0.995} {l 20.005} {l 1.0025} {l {}}
        {counts {}} {counts {0 1}} {counts 33} {counts {1 1 1 1 1 1 1 1 1}} {counts {32 32 1}}
        {counts {2.0 1}} {counts nokit}
        {ring -1} {ring 2} {ring yes}
        {model nokit}
    }
    lappend bad [list counts "4 \{2"]
    parameter_cases $work mimarray {w 1 l 1 counts {2 1 1} ring 0} {
        {w 1} {w 20} {l 1} {l 20}
        {w 1.005 l 19.995}
        {counts 1} {counts 32} {counts {1 1 1 1 1 1 1 1}} {counts {32 32}}
        {counts {32 31 1}}
        {ring 0} {ring 1}
    } $bad
}

proc mimarray_test::placed_message {parameters} {
    variable work
    set folder [file join $work named]
    place_primitive $folder mimarray [dict merge {w 1 l 1 counts {2 1 1} ring 0} $parameters]
    set in [open [file join $folder magic.out]]
    set text [read $in]
    close $in
    return [lindex [regexp -inline -line {mimarray: .*$} $text] 0]
}

tcltest::test mimarray-message-1 "a refused count is named" -body {
    mimarray_test::placed_message {counts {33 1}}
} -result {mimarray: count 33 is outside 1 to 32}

tcltest::test mimarray-message-2 "a total past the largest array is named" -body {
    mimarray_test::placed_message {counts {32 32 1}}
} -result {mimarray: counts add up to 65 units, more than 64}

tcltest::test mimarray-check-1 "counts are read as decimal and kept as numbers" -body {
    dict get [lathecells::mimarray_check {w 1 l 1 counts {010 +2} ring 0}] counts
} -result {10 2}

# magic::gencell is the path of Magic's parameter dialog
tcltest::test mimarray-gencell-1 "magic::gencell places the array with its parameters stored" -body {
    set folder [file join $mimarray_test::work gencell]
    file mkdir $folder
    set script [file join $folder place.tcl]
    set out [open $script w]
    puts $out [list lappend auto_path $mimarray_test::root]
    puts $out "package require lathecells"
    puts $out "load first -silent"
    puts $out "box 0 0 0 0"
    puts $out "magic::gencell lathecells::mimarray array w 2 l 3 counts {2 1 1} ring 1"
    puts $out "set child \[lindex \[cellname list children first\] 0\]"
    puts $out "puts \"placed: \[cellname list property \$child gencell\] \[dict get \[cellname list property \$child parameters\] counts\]\""
    puts $out "exit 0"
    close $out
    set rc [pdk_root]/sky130A/libs.tech/magic/sky130A.magicrc
    set text [exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
    regexp -inline -line {^placed: .*$} $text
} -result {{placed: mimarray 2 1 1}}

# the netlist writer
proc mimarray_test::lines {parameters} {
    set parameters [lathecells::mimarray_check [dict merge [lathecells::mimarray_defaults] $parameters]]
    split [string trimright [lathecells::mimarray_netlist $parameters mim] \n] \n
}

tcltest::test mimarray-netlist-1 "ports are the top plates in order and then BOT" -body {
    lindex [mimarray_test::lines {counts {4 2 1 1} ring 0}] 0
} -result {.subckt mim T1 T2 T3 T4 BOT}

tcltest::test mimarray-netlist-2 "one line per unit, top plate first" -body {
    set result {}
    foreach port {T1 T2 T3 T4} {
        lappend result [llength [lsearch -all -regexp [mimarray_test::lines {counts {4 2 1 1} ring 0}] \
                                     "^XC\\d+_\\d+ $port BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=4$"]]
    }
    set result
} -result {4 2 1 1}

tcltest::test mimarray-netlist-3 "no line carries m=" -body {
    lsearch -all -regexp [mimarray_test::lines {counts {8 4 2 1 1} ring 1 w 2.5 l 1}] {\mm=}
} -result {}

tcltest::test mimarray-netlist-4 "the dummy ring is on BOT, one line per dummy" -body {
    set lines [mimarray_test::lines {counts {4 2 1 1} ring 1}]
    list [llength [lsearch -all -regexp $lines {^XD\d+ BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=4$}]] \
        [llength [lsearch -all -regexp $lines {^XD}]]
} -result {16 16}

tcltest::test mimarray-netlist-5 "spare slots are dummies on BOT" -body {
    # five units take a 3 by 3 array, so four slots are spare
    llength [lsearch -all -regexp [mimarray_test::lines {counts {2 2 1} ring 0}] {^XD\d+ BOT BOT }]
} -result 4

tcltest::test mimarray-netlist-6 "sizes keep their grid steps" -body {
    lindex [mimarray_test::lines {counts 1 ring 0 w 1.005 l 19.995}] 1
} -result {XC1_1 T1 BOT sky130_fd_pr__cap_mim_m3_1 w=1.005 l=19.995}

# the placement: centroid of each capacitor in slot steps from the centre, doubled
proc mimarray_test::centroids {counts} {
    set grid [lathecells::mimarray_grid $counts]
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    set result {}
    for {set item 1} {$item <= [llength $counts]} {incr item} {
        set sx 0
        set sy 0
        set n 0
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $cols} {incr c} {
                if {[lindex $grid $r $c] == $item} {
                    incr sx [expr {2 * $c - ($cols - 1)}]
                    incr sy [expr {2 * $r - ($rows - 1)}]
                    incr n
                }
            }
        }
        lappend result [list $n [expr {double($sx) / $n}] [expr {double($sy) / $n}]]
    }
    return $result
}

proc mimarray_test::even_off_centre {counts} {
    set off {}
    set item 0
    foreach count $counts centroid [centroids $counts] {
        incr item
        lassign $centroid n x y
        if {$n != $count} {
            lappend off "$item has $n units"
        } elseif {$count % 2 == 0 && ($x != 0 || $y != 0)} {
            lappend off "$item at $x $y"
        }
    }
    return $off
}

set index 0
foreach counts {
    {8 4 2 1 1} {1 1 2 4 8} {4 2 1 1} {1 1 2 4} {6 2} {2 6} {32 32} {2 30 32}
    {16 8 4 2 2} {2 2 4 8 16} {10 4} {4 10} {2}
} {
    incr index
    tcltest::test mimarray-centroid-1.$index "even counts $counts sit on the centre" -body {
        mimarray_test::even_off_centre $counts
    } -result {}
}

tcltest::test mimarray-centroid-2.1 "a lone odd count takes the centre slot, in both orders" -body {
    list [mimarray_test::centroids {4 2 1}] [mimarray_test::centroids {1 2 4}]
} -result {{{4 0.0 0.0} {2 0.0 0.0} {1 0.0 0.0}} {{1 0.0 0.0} {2 0.0 0.0} {4 0.0 0.0}}}

tcltest::test mimarray-centroid-2.2 "two odd counts share the innermost pair, mirrored through the centre" -body {
    set result {}
    foreach counts {{8 4 2 1 1} {3 3 2}} {
        set centroids [mimarray_test::centroids $counts]
        lassign [lrange $centroids end-1 end] a b
        if {$counts eq {3 3 2}} {
            lassign [lrange $centroids 0 1] a b
        }
        lassign $a na xa ya
        lassign $b nb xb yb
        lappend result [expr {$na * $xa + $nb * $xb}] [expr {$na * $ya + $nb * $yb}]
    }
    set result
} -result {0.0 0.0 0.0 0.0}

tcltest::test mimarray-centroid-2.3 "the two single units of 8 4 2 1 1 lie next to the centre" -body {
    lrange [mimarray_test::centroids {8 4 2 1 1}] 3 4
} -result {{1 -1.0 -1.0} {1 1.0 1.0}}

tcltest::test mimarray-shape-1 "an odd total has a centre slot" -body {
    set even {}
    foreach total {1 3 5 7 9 15 33 47 63} {
        lassign [lathecells::mimarray_shape $total] rows cols
        if {$rows % 2 == 0 || $cols % 2 == 0 || $rows > 9 || $cols > 9} {
            lappend even $total
        }
    }
    set even
} -result {}

tcltest::test mimarray-channels-1 "channels lie symmetric about the centre column" -body {
    set result {}
    for {set cols 2} {$cols <= 9} {incr cols} {
        lassign [lathecells::mimarray_channels $cols] exits gaps
        set mirrored [lsort -integer [lmap gap $gaps {expr {$cols - 2 - $gap}}]]
        set served 1
        for {set c 0} {$c < $cols} {incr c} {
            set gap [expr {[lindex $exits $c] > 0 ? $c : $c - 1}]
            if {$gap ni $gaps} {
                set served 0
            }
        }
        lappend result [expr {$mirrored eq $gaps && $served}]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

# the testbench on stand-in netlists
proc mimarray_test::measure {netlist {counts {}}} {
    variable deck
    variable work
    set path $deck
    if {$counts ne {}} {
        set in [open $deck]
        set text [read $in]
        close $in
        set path [file join $work prim_mim_counts.spice]
        set out [open $path w]
        puts -nonewline $out [regsub -line {^compose counts values .*$} $text "compose counts values 0 $counts"]
        close $out
    }
    set output [bench_simulate [bench_wrap $path $netlist tt 3.3 27]]
    return [bench_figure $output ratio_err_pct]
}

proc mimarray_test::case {name} {
    variable cases
    return [file join $cases $name]
}

tcltest::customMatch within within_tolerance

tcltest::test mimarray-bench-1.1 "capacitors in the ratio of their counts read 0 %" -body {
    mimarray_test::measure [mimarray_test::case mim_ratio_exact.spice]
} -match within -result {0 0.001}

tcltest::test mimarray-bench-1.2 "the larger capacitor first, 1.02 % high, reads 1.02 %" -body {
    mimarray_test::measure [mimarray_test::case mim_ratio_first.spice]
} -match within -result {1.02 0.002}

tcltest::test mimarray-bench-1.3 "the larger capacitor last, 1.02 % high, reads 1.02 %" -body {
    mimarray_test::measure [mimarray_test::case mim_ratio_last.spice] {1 1 2 4 8}
} -match within -result {1.02 0.002}

tcltest::test mimarray-bench-1.4 "the larger capacitor 1.02 % low reads 1.02 %" -body {
    mimarray_test::measure [mimarray_test::case mim_ratio_low.spice]
} -match within -result {1.02 0.002}

tcltest::test mimarray-bench-1.5 "1.02 % is past the limit of 1 %" -body {
    expr {[mimarray_test::measure [mimarray_test::case mim_ratio_first.spice]] > 1.0}
} -result 1

tcltest::test mimarray-bench-2.1 "a missing cell netlist fails the run" -body {
    mimarray_test::measure ""
} -returnCodes error -match glob -result {ngspice *}

tcltest::test mimarray-bench-3.1 "a value of nan is refused" -body {
    bench_figure "ratio_err_pct = nan\n" ratio_err_pct
} -returnCodes error -result {ratio_err_pct is not a number: nan}

tcltest::test mimarray-bench-3.2 "a figure with trailing text is refused" -body {
    bench_figure "ratio_err_pct = 0.16 %\n" ratio_err_pct
} -returnCodes error -result {no ratio_err_pct line in the output}

# hand comparison: the largest capacitor of the measured cell, drawn and extracted by Magic,
# against the area capacitance of the kit's model with its width correction
proc mimarray_test::kit_value {name} {
    set path [file join [pdk_root] sky130A libs.tech combined continuous parameters_cap_nom.spice]
    set in [open $path]
    set text [read $in]
    close $in
    set pattern [string map [list NAME $name] {\.param\s+NAME\s*=\s*\{([-+0-9.eE]+)\+}]
    if {![regexp $pattern $text -> value]} {
        error "no $name in $path"
    }
    return $value
}

# the cell under the testbench's name, drawn with the given parameters and extracted by Magic
proc mimarray_test::extracted {{parameters {w 5 l 5 counts {8 4 2 1 1} ring 1}} {name extract}} {
    variable work
    variable cell
    extract_primitive [file join $work $name] mimarray $cell $parameters
}

tcltest::test mimarray-hand-1 "the largest capacitor after extraction agrees with the kit within 10 %" -body {
    set ca [mimarray_test::kit_value sw_cap_mim_ca]
    set dw [expr {[mimarray_test::kit_value sw_cap_mim_dw] * 1e6}]
    set expected [expr {8 * $ca * (5 + $dw) * (5 + $dw) * 1e15}]
    set output [bench_simulate [bench_wrap $mimarray_test::deck [mimarray_test::extracted] tt 3.3 27]]
    set measured [bench_figure $output c_big_ff]
    list [format %.1f $expected] [expr {abs($measured / $expected - 1) <= 0.10}]
} -result {424.4 1}

# Listed in tests/known-misses.txt: routing capacitance that is not in proportion to the
# counts puts 1 um units at about 1.3 %.
tcltest::test mimarray-small-1 "units of 1 um hold the ratio of counts 8 4 2 1 1 within 1 %" -body {
    set netlist [mimarray_test::extracted {w 1 l 1 counts {8 4 2 1 1} ring 1} small]
    set value [bench_figure [bench_simulate [bench_wrap $mimarray_test::deck $netlist tt 3.3 27]] ratio_err_pct]
    expr {$value <= 1.0 ? "met" : "not met: $value %"}
} -result met

tcltest::cleanupTests
