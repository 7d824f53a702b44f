package require tcltest

namespace eval bench_dp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches prim_dp.spice]
    variable cases [file join $root tests cases]
    variable models [file join \
        [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech combined sky130.lib.spice]
}

# wrapper deck
# The header goes after the deck's title line, as signoff places it.
proc bench_dp::wrap {cell process vdd temp} {
    variable deck
    variable models
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle

    set header [list ".lib $models $process" ".param vdd=$vdd" ".temp $temp"]
    if {$cell ne ""} {
        lappend header ".include [file normalize $cell]"
    }
    return [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
}

proc bench_dp::check_log {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\y|simulation\(s\) aborted|simulation interrupted} $line]} {
            error "ngspice reported an error: [string trim $line]"
        }
    }
}

proc bench_dp::figure {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no $name line in the output"
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name is not a number: $value"
    }
    return [expr {double($value)}]
}

proc bench_dp::simulate {text} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base bench_dp_[pid]_[clock microseconds]]
    file mkdir $folder
    set here [pwd]
    try {
        cd $folder
        set handle [open deck.spice w]
        puts $handle $text
        close $handle
        set status [catch {exec ngspice -b deck.spice 2>@1} output options]
    } finally {
        cd $here
        file delete -force $folder
    }

    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice did not run: $output"
        }
        error "ngspice exited with status [lindex $code 2]: [string range $output 0 400]"
    }
    check_log $output
    return $output
}

proc bench_dp::measure {cell {process tt} {vdd 3.3} {temp 27}} {
    set output [simulate [wrap $cell $process $vdd $temp]]
    return [figure $output vos_sys_uv]
}

proc bench_dp::case {name} {
    variable cases
    return [file join $cases $name]
}

# expected is a target and a tolerance
proc bench_dp::within {expected actual} {
    lassign $expected target tolerance
    return [expr {[string is double -strict $actual]
        && abs($actual - $target) <= $tolerance}]
}
tcltest::customMatch within bench_dp::within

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
    bench_dp::figure "vos_sys_uv = nan\n" vos_sys_uv
} -returnCodes error -result {vos_sys_uv is not a number: nan}

tcltest::test bench_dp-3.2 {a missing figure line is refused} -body {
    bench_dp::figure "Circuit: wrapper\nNo. of Data Rows : 1\n" vos_sys_uv
} -returnCodes error -result {no vos_sys_uv line in the output}

tcltest::test bench_dp-3.3 {a figure printed twice is refused} -body {
    bench_dp::figure "vos_sys_uv = 12\nvos_sys_uv = 13\n" vos_sys_uv
} -returnCodes error -result {vos_sys_uv printed 2 times}

tcltest::test bench_dp-3.4 {a figure with trailing text is refused} -body {
    bench_dp::figure "vos_sys_uv = 12 uV\n" vos_sys_uv
} -returnCodes error -result {no vos_sys_uv line in the output}

tcltest::test bench_dp-3.5 {an ngspice error message is refused} -body {
    bench_dp::check_log "vos_sys_uv = 12\nError: no such vector v(ga)\n"
} -returnCodes error -result {ngspice reported an error: Error: no such vector v(ga)}

tcltest::test bench_dp-3.6 {a plain figure is read} -body {
    bench_dp::figure "Circuit: wrapper\nvos_sys_uv = 1.25e+03\n" vos_sys_uv
} -result 1250.0

tcltest::cleanupTests
