package require tcltest

namespace eval bench_dp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches prim_dp.spice]
    variable cases [file join $root tests cases]
}
source [file join $bench_dp::root tests helpers.tcl]

proc bench_dp::measure {cell {process tt} {vdd 3.3} {temp 27}} {
    variable deck
    set output [bench_simulate [bench_wrap $deck $cell $process $vdd $temp]]
    return [bench_figure $output vos_sys_uv]
}

proc bench_dp::case {name} {
    variable cases
    return [file join $cases $name]
}

tcltest::customMatch within within_tolerance

tcltest::test bench_dp-1.1 {a 1 mV source on gate A reads 1000 uV} -body {
    bench_dp::measure [bench_dp::case dp_offset_gate_a.spice]
} -match within -result {1000 20}

tcltest::test bench_dp-1.2 {a 1 mV source on gate B reads 1000 uV} -body {
    bench_dp::measure [bench_dp::case dp_offset_gate_b.spice]
} -match within -result {1000 20}

tcltest::test bench_dp-1.3 {a symmetric pair reads below 5 uV} -body {
    bench_dp::measure [bench_dp::case dp_symmetric.spice]
} -match within -result {0 5}

tcltest::test bench_dp-2.1 {a missing cell netlist fails the run} -body {
    bench_dp::measure ""
} -returnCodes error -match glob -result {ngspice *}

tcltest::test bench_dp-3.1 {a value of nan is refused} -body {
    bench_figure "vos_sys_uv = nan\n" vos_sys_uv
} -returnCodes error -result {vos_sys_uv is not a number: nan}

tcltest::test bench_dp-3.2 {a missing figure line is refused} -body {
    bench_figure "Circuit: wrapper\nNo. of Data Rows : 1\n" vos_sys_uv
} -returnCodes error -result {no vos_sys_uv line in the output}

tcltest::test bench_dp-3.3 {a figure printed twice is refused} -body {
    bench_figure "vos_sys_uv = 12\nvos_sys_uv = 13\n" vos_sys_uv
} -returnCodes error -result {vos_sys_uv printed 2 times}

tcltest::test bench_dp-3.4 {a figure with trailing text is refused} -body {
    bench_figure "vos_sys_uv = 12 uV\n" vos_sys_uv
} -returnCodes error -result {no vos_sys_uv line in the output}

tcltest::test bench_dp-3.5 {an ngspice error message is refused} -body {
    bench_check_log "vos_sys_uv = 12\nError: no such vector v(ga)\n"
} -returnCodes error -result {ngspice reported an error: Error: no such vector v(ga)}

tcltest::test bench_dp-3.6 {a plain figure is read} -body {
    bench_figure "Circuit: wrapper\nvos_sys_uv = 1.25e+03\n" vos_sys_uv
} -result 1250.0

tcltest::cleanupTests
