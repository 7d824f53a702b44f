package require tcltest

namespace eval bench_cm {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches prim_cm.spice]
    variable cell [file join $root netlist prim cm_n_w2_l2_cw2_cl1_m1x4x1.spice]
    variable work [file join $root build tests bench_cm]
}
source [file join $bench_cm::root tests helpers.tcl]
tcltest::customMatch within within_tolerance

proc bench_cm::measure {netlist {process tt} {vdd 3.3} {temp 27}} {
    variable deck
    bench_figure [bench_simulate [bench_wrap $deck $netlist $process $vdd $temp]] ratio_err_pct
}

# the mirror netlist with the mirror fingers of each output named in scales widened by its factor
proc bench_cm::widened {name scales} {
    variable cell
    variable work
    set handle [open $cell]
    set lines [split [read $handle] \n]
    close $handle
    set branch {}
    foreach line $lines {
        if {[regexp {^XC(\d+)a (\S+) } $line -> unit drain]} {
            dict set branch $unit $drain
        }
    }
    set result {}
    foreach line $lines {
        if {[regexp {^XM(\d+)[ab] } $line -> unit] && [dict exists $scales [dict get $branch $unit]]} {
            regexp { w=(\S+) } $line -> w
            set scaled [expr {$w * [dict get $scales [dict get $branch $unit]]}]
            set line [string map [list " w=$w " " w=$scaled "] $line]
        }
        lappend result $line
    }
    file mkdir $work
    set path [file join $work $name.spice]
    set handle [open $path w]
    puts -nonewline $handle [join $result \n]
    close $handle
    return $path
}

tcltest::test bench_cm-1.1 {the mirror as drawn reads under 0.2 %} -body {
    bench_cm::measure $bench_cm::cell
} -match within -result {0.1 0.1}

# A cascode holds each mirror drain where the input's is, so a 1 % wider output device gives
# about 1 % more current. The kit's narrow-width terms make 2 % read near 2.2 %.
tcltest::test bench_cm-1.2 {OUT1 1 % wider reads 1 %} -body {
    bench_cm::measure [bench_cm::widened out1 {OUT1 1.01}]
} -match within -result {1.0 0.15}

tcltest::test bench_cm-1.3 {OUT2 1 % narrower reads 1 %} -body {
    bench_cm::measure [bench_cm::widened out2 {OUT2 0.99}]
} -match within -result {1.0 0.15}

tcltest::test bench_cm-1.4 {the worse output is taken when it is OUT1} -body {
    bench_cm::measure [bench_cm::widened first {OUT1 1.02 OUT2 1.005}]
} -match within -result {2.0 0.3}

tcltest::test bench_cm-1.5 {the worse output is taken when it is OUT2} -body {
    bench_cm::measure [bench_cm::widened second {OUT1 1.005 OUT2 1.02}]
} -match within -result {2.0 0.3}

tcltest::test bench_cm-1.6 {an output 1.2 % wider reads past the 1 % limit} -body {
    expr {[bench_cm::measure [bench_cm::widened past {OUT1 1.012}]] > 1.0}
} -result 1

tcltest::test bench_cm-1.7 {the input device widened reads low on every output} -body {
    bench_cm::measure [bench_cm::widened input {IN 1.01}]
} -match within -result {1.0 0.15}

tcltest::test bench_cm-2.1 {a missing cell netlist fails the run} -body {
    bench_cm::measure ""
} -returnCodes error -match glob -result {ngspice *}

tcltest::test bench_cm-2.2 {a garbled cell netlist fails the run} -body {
    file mkdir $bench_cm::work
    set path [file join $bench_cm::work garbled.spice]
    set handle [open $path w]
    puts $handle ".subckt cm_n_w2_l2_cw2_cl1_m1x4x1 IN OUT1 OUT2 VC S B\nXM1a X1 IN S"
    close $handle
    bench_cm::measure $path
} -returnCodes error -match glob -result {ngspice *}

tcltest::cleanupTests
