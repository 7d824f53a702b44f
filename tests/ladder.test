package require tcltest

namespace eval ladder_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests ladder]
    variable deck [file join $root benches prim_lad.spice]
    variable cases [file join $root tests cases]
    variable cell lad_w0p35_l50_u16_t9x10
    variable measured {width 0.35 length 50 units 16 taps {9 10}}
}
source [file join $ladder_test::root tests helpers.tcl]
lappend auto_path $ladder_test::root
package require lathecells

namespace eval ladder_test {
    parameter_cases $work ladder {width 0.35 length 10 units 4 taps 2 dummies 1} {
        {width 0.35} {width 0.69} {width 1.41} {width 2.85} {width 5.73} {width 0.350}
        {length 0.51} {length 100}
        {units 2 taps 1} {units 32 taps {1 31}}
        {taps {}} {taps {1 3}} {taps {1 2 3}}
        {dummies 0} {dummies 4}
        {width 5.73 length 100 units 32 taps {1 16 31} dummies 4}
    } {
        {width 0.345} {width 5.735} {width 0.5} {width 0p35} {width nokit}
        {length 0.505} {length 100.005} {length 10.0025} {length long}
        {units 1 taps {}} {units 33} {units 4.0} {units four}
        {taps 0} {taps 4} {taps 5} {taps {3 2}} {taps {2 2}} {taps {1 x}} {taps "\{2"} {taps 1.5}
        {dummies -1} {dummies 5} {dummies 1.5}
        {ring 1}
    }
}

proc ladder_test::parameters {changes} {
    lathecells::ladder_check [dict merge [lathecells::ladder_defaults] $changes]
}

proc ladder_test::lines {changes} {
    split [string trimright [lathecells::ladder_netlist [parameters $changes] lad] \n] \n
}

proc ladder_test::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ports and the sorted device words after the terminals, of the one subcircuit in text
proc ladder_test::devices {text} {
    set ports {}
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
            set ports [string trim $names]
        } elseif {[regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> a b sub rest]} {
            set ends [lsort [list $a $b]]
            lappend devices [list [expr {$ends eq {B B} ? "dummy" : "unit"}] $sub {*}$rest]
        }
    }
    return [list $ports [lsort $devices]]
}

# resistance of one unit from the kit's sheet resistance, squares and head resistance at tt
proc ladder_test::hand_unit {w l} {
    set folder [file join [pdk_root] sky130A libs.tech combined continuous]
    set nominal [read_text [file join $folder parameters_res_nom.spice]]
    set model [read_text [file join $folder models_resistors.spice]]
    regexp {sw_sky130_fd_pr__res_xhigh_po_rs = \{([0-9.]+)\+} $nominal -> sheet
    set start [string first ".subckt  sky130_fd_pr__res_xhigh_po " $model]
    set model [string range $model $start [string first ".ends" $model $start]]
    regexp {leff = \{l-([0-9.]+)\}} $model -> dl
    regexp {weff = \{w-([0-9.]+)\+} $model -> dw
    regexp {rhead0 = \{([0-9.]+)/\(weff-([0-9.]+)\*max\(([0-9.]+)-w,0\)\+([0-9.]+)\)\}} $model -> head crowd wide reach
    regexp {rbody0 = \{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-([0-9.]+)\*max\(([0-9.]+)-w,0\)\)\}} $model -> crowd_body wide_body
    set width [expr {$w - $dw - $crowd_body * max($wide_body - $w, 0)}]
    set squares [expr {($l - $dl) / $width}]
    set end [expr {$head / ($w - $dw - $crowd * max($wide - $w, 0) + $reach)}]
    return [expr {$sheet * $squares + 2 * $end}]
}

# largest tap error in percent of a ladder of 16 ideal units in kOhm, taps at 9 and 10
proc ladder_test::expected {values} {
    set total [expr {double([tcl::mathop::+ {*}$values])}]
    set worst 0.0
    foreach position {9 10} {
        set below [tcl::mathop::+ {*}[lrange $values 0 [expr {$position - 1}]]]
        set error [expr {abs($below / $total / ($position / 16.0) - 1) * 100}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

proc ladder_test::measure {netlist {process tt} {vdd 3.3} {temp 27}} {
    variable deck
    set output [bench_simulate [bench_wrap $deck $netlist $process $vdd $temp]]
    return [bench_figure $output ratio_err_pct]
}

proc ladder_test::case {name} {
    variable cases
    return [file join $cases $name]
}

tcltest::customMatch within within_tolerance

tcltest::test ladder-error-names-tap "a tap at the top end is refused by name" -body {
    set folder [file join $ladder_test::work named]
    place_primitive $folder ladder {width 0.35 length 10 units 4 taps 4 dummies 1}
    regexp {ladder: tap 4 is not inside the ladder of 4 units} [ladder_test::read_text [file join $folder magic.out]]
} -result 1

# magic::gencell is the path of Magic's parameter dialog
tcltest::test ladder-gencell "magic::gencell places the ladder with its parameters stored" -body {
    set folder [file join $ladder_test::work gencell]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder place.tcl]
    set out [open $script w]
    puts $out [list lappend auto_path $ladder_test::root]
    puts $out "package require lathecells"
    puts $out "load first -silent"
    puts $out "box 0 0 0 0"
    puts $out "magic::gencell lathecells::ladder divider width 0.69 length 5 units 6 taps {2 4} dummies 1"
    puts $out "set child \[cellname list children first\]"
    puts $out "set parameters \[cellname list property \$child parameters\]"
    puts $out "puts \"placed: \[cellname list property \$child gencell\] \[dict get \$parameters taps\]\""
    puts $out "exit 0"
    close $out
    set rc [pdk_root]/sky130A/libs.tech/magic/sky130A.magicrc
    set text [exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
    regexp -inline -line {^placed: .*$} $text
} -result {{placed: ladder 2 4}}

# netlist writer
tcltest::test ladder-netlist-1.1 "ports run T0, one for each tap, the top end, then B" -body {
    lindex [ladder_test::lines {units 16 taps {9 10}}] 0
} -result {.subckt lad T0 T1 T2 T3 B}

tcltest::test ladder-netlist-1.2 "one line for each unit and dummy, none with m=" -body {
    set lines [ladder_test::lines {units 16 taps {9 10} dummies 2}]
    list [llength [lsearch -all -regexp $lines {^XR}]] [llength [lsearch -all -regexp $lines {^XD}]] \
        [llength [lsearch -all -regexp $lines {\ym=}]]
} -result {16 4 0}

tcltest::test ladder-netlist-1.3 "the units form one chain from T0 to the top end" -body {
    set node T0
    foreach line [lsearch -all -inline -regexp [ladder_test::lines {units 16 taps {9 10}}] {^XR}] {
        if {[lindex $line 1] ne $node} {
            error "[lindex $line 0] starts at [lindex $line 1], not $node"
        }
        set node [lindex $line 2]
    }
    set node
} -result T3

tcltest::test ladder-netlist-1.4 "each tap sits after its unit count" -body {
    set lines [ladder_test::lines {units 16 taps {9 10}}]
    list [lrange [lindex $lines 9] 0 3] [lrange [lindex $lines 10] 0 3] [lrange [lindex $lines 16] 0 3]
} -result {{XR9 n8 T1 B} {XR10 T1 T2 B} {XR16 n15 T3 B}}

tcltest::test ladder-netlist-1.5 "a tap at the first and the last joint" -body {
    set lines [ladder_test::lines {units 4 taps {1 3}}]
    list [lrange [lindex $lines 1] 1 2] [lrange [lindex $lines 4] 1 2]
} -result {{T0 T1} {T2 T3}}

tcltest::test ladder-netlist-1.6 "dummies have both ends and the body on B" -body {
    lsort -unique [lmap line [lsearch -all -inline -regexp [ladder_test::lines {dummies 3}] {^XD}] {lrange $line 1 3}]
} -result {{B B B}}

tcltest::test ladder-netlist-1.7 "no dummy lines without dummies" -body {
    lsearch -all -regexp [ladder_test::lines {dummies 0}] {^XD}
} -result {}

tcltest::test ladder-netlist-1.8 "the kit's subcircuit of the width, with the unit length" -body {
    lmap width {0.35 0.69 1.41 2.85 5.73} {
        lrange [lindex [ladder_test::lines [list width $width length 12.5]] 1] 4 5
    }
} -result {{sky130_fd_pr__res_xhigh_po_0p35 l=12.5} {sky130_fd_pr__res_xhigh_po_0p69 l=12.5} {sky130_fd_pr__res_xhigh_po_1p41 l=12.5} {sky130_fd_pr__res_xhigh_po_2p85 l=12.5} {sky130_fd_pr__res_xhigh_po_5p73 l=12.5}}

tcltest::test ladder-netlist-1.9 "a width written as 0.350 names the 0p35 subcircuit" -body {
    lindex [lindex [ladder_test::lines {width 0.350}] 1] 4
} -result sky130_fd_pr__res_xhigh_po_0p35

# Magic's extraction of the bench cell, once for the tests below
set ladder_test::extracted [extract_primitive [file join $ladder_test::work extracted] ladder \
    $ladder_test::cell $ladder_test::measured]

tcltest::test ladder-extract-1.1 "Magic's extraction has the writer's ports, devices and sizes" -body {
    set written [lathecells::ladder_netlist [ladder_test::parameters $ladder_test::measured] $ladder_test::cell]
    set drawn [ladder_test::read_text $ladder_test::extracted]
    expr {[ladder_test::devices $written] eq [ladder_test::devices $drawn]}
} -result 1

# hand comparison with the kit's sheet resistance, squares and heads, at 25 C where the model has no temperature term
tcltest::test ladder-hand-1.1 "the extracted ladder is 16 units of the kit's resistance within 10 %" -body {
    set output [bench_simulate [bench_wrap [ladder_test::case lad_resistance.spice] $ladder_test::extracted tt 3.3 25]]
    set measured [bench_figure $output r_ohm]
    set hand [expr {16 * [ladder_test::hand_unit 0.35 50]}]
    expr {abs($measured / $hand - 1)}
} -match within -result {0 0.10}

tcltest::test ladder-hand-1.2 "the hand figure of one unit is about 369 kOhm" -body {
    ladder_test::hand_unit 0.35 50
} -match within -result {368600 500}

# testbench
tcltest::test ladder-bench-1.1 "equal ideal units read 0 %" -body {
    ladder_test::measure [ladder_test::case lad_ideal.spice]
} -match within -result {0 1e-6}

tcltest::test ladder-bench-1.2 "one unit 10.4 % high reads just past 0.5 %" -body {
    set value [ladder_test::measure [ladder_test::case lad_unit_past.spice]]
    list [expr {$value > 0.5}] [within_tolerance [list [ladder_test::expected [concat 110.4 [lrepeat 15 100]]] 1e-4] $value]
} -result {1 1}

tcltest::test ladder-bench-1.3 "the worse tap first is the one read" -body {
    ladder_test::measure [ladder_test::case lad_worst_first.spice]
} -match within -result [list [ladder_test::expected [concat 102 [lrepeat 15 100]]] 1e-4]

tcltest::test ladder-bench-1.4 "the worse tap last is the one read" -body {
    ladder_test::measure [ladder_test::case lad_worst_last.spice]
} -match within -result [list [ladder_test::expected [concat [lrepeat 9 100] 102 [lrepeat 5 100] 99]] 1e-4]

tcltest::test ladder-bench-1.5 "the two orders give unequal errors" -body {
    set first [ladder_test::expected [concat 102 [lrepeat 15 100]]]
    set last [ladder_test::expected [concat [lrepeat 9 100] 102 [lrepeat 5 100] 99]]
    expr {abs($first - $last) > 0.02}
} -result 1

tcltest::test ladder-bench-2.1 "a missing cell netlist fails the run" -body {
    ladder_test::measure ""
} -returnCodes error -match glob -result {ngspice *}

tcltest::test ladder-bench-3.1 "a value of nan is refused" -body {
    bench_figure "ratio_err_pct = nan\n" ratio_err_pct
} -returnCodes error -result {ratio_err_pct is not a number: nan}

tcltest::test ladder-bench-3.2 "a figure with its unit is refused" -body {
    bench_figure "ratio_err_pct = 0.04 %\n" ratio_err_pct
} -returnCodes error -result {no ratio_err_pct line in the output}

tcltest::test ladder-bench-3.3 "a figure printed twice is refused" -body {
    bench_figure "ratio_err_pct = 0.04\nratio_err_pct = 0.05\n" ratio_err_pct
} -returnCodes error -result {ratio_err_pct printed 2 times}

tcltest::test ladder-bench-3.4 "the extracted bench cell meets 0.5 % at tt" -body {
    ladder_test::measure $ladder_test::extracted
} -match within -result {0.25 0.25}

tcltest::cleanupTests
