package require tcltest

namespace eval pd_state_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root checks pd_state.tcl]
    variable cases [file join $root tests cases pd]
    variable work [file join $root build tests pd_state]
    variable runs
    array set runs {}
}
source [file join $pd_state_test::root tests helpers.tcl]

# exit code and output of the check on a netlist at the given corners, run once
proc pd_state_test::run {netlist corners {bound ""}} {
    variable script
    variable work
    variable runs
    set key [list $netlist $corners $bound]
    if {![info exists runs($key)]} {
        set arguments [list --netlist $netlist --work [file join $work [file rootname [file tail $netlist]]-[join $corners -]$bound]]
        foreach corner $corners {
            lappend arguments --corner $corner
        }
        if {$bound ne ""} {
            lappend arguments --bound $bound
        }
        pdk_root
        set status [catch {exec tclsh $script {*}$arguments 2>@1} output options]
        if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "the check did not run: $output"
        }
        set output [regsub {\nchild process exited abnormally$} $output {}]
        set runs($key) [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
    }
    return $runs($key)
}

proc pd_state_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# the models in tests/cases/pd

tcltest::test pd_state-1.1 {a node on 1 MOhm to a rail is driven and a load under the bound passes} -body {
    lassign [pd_state_test::run [pd_state_test::case driven.spice] tt] code output
    list $code [regexp {power-down state: pass} $output]
} -result {0 1}

tcltest::test pd_state-1.2 {a node between two reverse-biased diodes alone floats} -body {
    lassign [pd_state_test::run [pd_state_test::case floating.spice] tt] code output
    list $code [regexp {tt: xdut.hold floats, it moves by \S+ V in the gmin run} $output] [regexp {state: fail} $output]
} -result {1 1 1}

tcltest::test pd_state-1.3 {a load of 0.95 nA fails a bound of 0.9 nA, just past it} -body {
    lassign [pd_state_test::run [pd_state_test::case driven.spice] tt 0.9e-9] code output
    list $code [regexp {tt: r.xdut.rload carries 9.5e-10 A, more than 0.9e-9 A} $output]
} -result {1 1}

tcltest::test pd_state-1.4 {the same load passes a bound of 1 nA, just above it} -body {
    lassign [pd_state_test::run [pd_state_test::case driven.spice] tt 1e-9] code output
    list $code [regexp {power-down state: pass} $output]
} -result {0 1}

tcltest::test pd_state-1.5 {a missing netlist fails} -body {
    lassign [pd_state_test::run [pd_state_test::case nothere.spice] tt] code output
    list $code [string match {pd_state: no netlist */nothere.spice} $output]
} -result {1 1}

tcltest::test pd_state-1.6 {an unknown corner fails} -body {
    lassign [pd_state_test::run [pd_state_test::case driven.spice] nocorner] code output
    list $code $output
} -result {1 {pd_state: there is no corner nocorner}}

tcltest::test pd_state-1.7 {a wide PMOS fully on with no current to carry reads under 0.1 nA} -body {
    lassign [pd_state_test::run [pd_state_test::case on_switch.spice] ss_hot 1e-10] code output
    list $code [regexp {power-down state: pass} $output]
} -result {0 1}

# the parser on output written by hand

source $pd_state_test::script

tcltest::test pd_state-2.1 {a node that reads no number is refused} -body {
    pd_state::parse "xdut.hold = nan\n@r.xdut.rload\[i\] = 1e-12\n"
} -returnCodes error -result {the node xdut.hold reads 'nan'}

tcltest::test pd_state-2.2 {a device current that reads no number is refused} -body {
    pd_state::parse "xdut.hold = 1.0\n@m.xdut.m1\[id\] = (  )\n"
} -returnCodes error -result {the current of m.xdut.m1 reads '(  )'}

tcltest::test pd_state-2.3 {output without device currents is refused} -body {
    pd_state::parse "xdut.hold = 1.0\nvdd#branch = -1e-12\n"
} -returnCodes error -result {the operating point printed 1 nodes and 0 device currents}

tcltest::test pd_state-2.4 {the largest of unequal currents is found when it comes first} -body {
    pd_state::largest [dict create m.a -2e-9 m.b 1e-9 vdd#branch -3e-9]
} -result {m.a -2e-9}

tcltest::test pd_state-2.5 {the largest of unequal currents is found when it comes last} -body {
    pd_state::largest [dict create vdd#branch -3e-9 m.b 1e-9 m.a -2e-9]
} -result {m.a -2e-9}

# the schematic at every corner

tcltest::test pd_state-3.1 {the power-down state of the schematic passes at every corner} -body {
    lassign [pd_state_test::run [file join $pd_state_test::root netlist ota_classab.spice] \
        {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}] code output
    list $code [regexp -all {floats} $output] [regexp -all {more than} $output]
} -result {0 0 0}

tcltest::cleanupTests
