package require tcltest

namespace eval bench_clocked {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable slew [file join $root benches ota_slew.spice]
    variable quiescent [file join $root benches ota_quiescent.spice]
    variable pd [file join $root benches ota_pd.spice]
    variable netlist [file join $root netlist ota_classab.spice]
    variable cases [file join $root tests cases ota]
    variable work [file join $root build tests bench_clocked]
    variable runs
    array set runs {}
}
source [file join $bench_clocked::root tests helpers.tcl]
tcltest::customMatch within within_tolerance

# a target and a band of 2 %, or of the given fraction
proc bench_clocked::band {target {fraction 0.02}} {
    return [list $target [expr {abs($target) * $fraction}]]
}

# output of a testbench on a model in tests/cases/ota, run once, with parameters of the model's
# .param line set to other values
proc bench_clocked::output {deck model {parameters {}}} {
    variable cases
    variable work
    variable runs
    set key [list $deck $model $parameters]
    if {![info exists runs($key)]} {
        set name [file rootname [file tail $deck]]-[file rootname $model]
        foreach {parameter value} $parameters {
            append name -$parameter$value
        }
        set folder [file join $work $name]
        set path [file join $cases $model]
        if {[llength $parameters]} {
            set path [bench_model_variant $path $parameters $work $name]
        }
        set runs($key) [lindex [bench_run $folder [bench_model_deck $deck $path]] 1]
    }
    return $runs($key)
}

proc bench_clocked::figure {deck model name {parameters {}}} {
    set output [output $deck $model $parameters]
    bench_check_log $output
    return [bench_figure $output $name]
}

# the windows in which both modes settled
proc bench_clocked::windows {model parameters} {
    variable quiescent
    return [regexp -all -inline {settled in window \d+} [output $quiescent $model $parameters]]
}

# the slew testbench on models whose rates are set by hand, in tests/cases/ota

foreach {model figures} {
    slew_rise_slower.spice {sr_vus 12 sr_static_vus 5 boost_x 2.4 cm_dev_mv 150 ipeak_ua 36}
    slew_fall_slower.spice {sr_vus 12 sr_static_vus 5 boost_x 2.4 cm_dev_mv 150 ipeak_ua 36}
    slew_static_faster.spice {sr_vus 5 sr_static_vus 12 boost_x 0.41667 cm_dev_mv 150 ipeak_ua 36}
} {
    set index 0
    foreach {name value} $figures {
        incr index
        tcltest::test bench_clocked-slew-[file rootname $model]-$index "$name of [file rootname $model] is $value" -body {
            bench_clocked::figure $bench_clocked::slew $model $name
        } -match within -result [bench_clocked::band $value]
    }
}

foreach name {sr_vus sr_static_vus boost_x} {
    tcltest::test bench_clocked-slew-short-$name "a model that never reaches 80 % of the step prints no $name" -body {
        bench_figure [bench_clocked::output $bench_clocked::slew slew_short_of_80.spice] $name
    } -returnCodes error -result "no $name line in the output"
}

tcltest::test bench_clocked-slew-short-void {the failed measure of the 80 % point voids the run} -body {
    bench_check_log [bench_clocked::output $bench_clocked::slew slew_short_of_80.spice]
} -returnCodes error -match glob -result {ngspice reported an error: Error: measure*t_up_80*}

tcltest::test bench_clocked-slew-reaches-81 {a closed loop that reaches 81 % of the step prints sr_vus} -body {
    string is double -strict [bench_clocked::figure $bench_clocked::slew slew_short_of_80.spice sr_vus {rleak 426k}]
} -result 1

tcltest::test bench_clocked-slew-reaches-79 {a closed loop that reaches 79 % of the step prints no sr_vus} -body {
    bench_figure [bench_clocked::output $bench_clocked::slew slew_short_of_80.spice {rleak 376k}] sr_vus
} -returnCodes error -result {no sr_vus line in the output}

tcltest::test bench_clocked-slew-garbled {an sr_vus of nan is refused} -body {
    set output [bench_clocked::output $bench_clocked::slew slew_rise_slower.spice]
    bench_figure [regsub {sr_vus = \S+} $output {sr_vus = nan}] sr_vus
} -returnCodes error -result {sr_vus is not a number: nan}

tcltest::test bench_clocked-slew-missing {a missing boost_x line is refused} -body {
    set output [bench_clocked::output $bench_clocked::slew slew_rise_slower.spice]
    bench_figure [regsub {boost_x = \S+\n} $output {}] boost_x
} -returnCodes error -result {no boost_x line in the output}

# the common-mode error of the slew testbench's servo before the step, on a model whose vctrl
# leaks a set current; hand figures in tests/cases/ota/slew_leaky_vctrl.spice

foreach {index parameters value} {
    1 {} 0.0009
    2 {ileak_high 15n ileak_low 15n} 0.16563
    3 {ileak_high -15n ileak_low -15n} -0.16330
    4 {ileak_high 15n ileak_low -10n} 0.16563
    5 {ileak_high -10n ileak_low 15n} 0.16563
    6 {ileak_high 10n ileak_low -15n} -0.16330
    7 {ileak_high -15n ileak_low 10n} -0.16330
} {
    tcltest::test bench_clocked-servo-$index "cm_start_mv is the hand figure $value mV with leakage {$parameters}" -body {
        bench_clocked::figure $bench_clocked::slew slew_leaky_vctrl.spice cm_start_mv $parameters
    } -match within -result [bench_clocked::band $value 0.05]
}

tcltest::test bench_clocked-servo-10na {10 nA of leakage of either sign moves the error by under 1 mV} -body {
    set high [bench_clocked::figure $bench_clocked::slew slew_leaky_vctrl.spice cm_start_mv {ileak_high 10n ileak_low 10n}]
    set low [bench_clocked::figure $bench_clocked::slew slew_leaky_vctrl.spice cm_start_mv {ileak_high -10n ileak_low -10n}]
    list [expr {abs($high) < 1}] [expr {abs($low) < 1}] [expr {$high > 0}] [expr {$low < 0}]
} -result {1 1 1 1}

foreach {name parameters value printed} {
    under {kcm 1e-3 ileak_high 78.2n ileak_low 78.2n} 4.8893 1
    past {kcm 1e-3 ileak_high 79.1n ileak_low 79.1n} 5.1089 0
    under-negative {kcm 1e-3 ileak_high -78.4n ileak_low -78.4n} -4.8941 1
    past-negative {kcm 1e-3 ileak_high -79.3n ileak_low -79.3n} -5.1139 0
} {
    tcltest::test bench_clocked-servo-bound-$name "an error of $value mV before the step [expr {$printed ? {prints} : {prints none of}}] the figures" -body {
        set output [bench_clocked::output $bench_clocked::slew slew_leaky_vctrl.spice $parameters]
        bench_check_log $output
        set printed {}
        foreach figure {sr_vus sr_static_vus boost_x cm_dev_mv ipeak_ua} {
            lappend printed [expr {![catch {bench_figure $output $figure}]}]
        }
        list [within_tolerance [bench_clocked::band $value 0.01] [bench_figure $output cm_start_mv]] [lsort -unique $printed]
    } -result [list 1 $printed]
}

tcltest::test bench_clocked-servo-says {an error past the bound says why no figure is printed} -body {
    regexp {the output common mode is 5.10\d* mV from VCM before the step, more than 5 mV, so no figure is printed} \
        [bench_clocked::output $bench_clocked::slew slew_leaky_vctrl.spice {kcm 1e-3 ileak_high 79.1n ileak_low 79.1n}]
} -result 1

tcltest::test bench_clocked-servo-missing {a missing cm_start_mv line is refused} -body {
    set output [bench_clocked::output $bench_clocked::slew slew_leaky_vctrl.spice]
    bench_figure [regsub {cm_start_mv = \S+\n} $output {}] cm_start_mv
} -returnCodes error -result {no cm_start_mv line in the output}

tcltest::test bench_clocked-servo-garbled {a cm_start_mv of nan is refused} -body {
    set output [bench_clocked::output $bench_clocked::slew slew_leaky_vctrl.spice]
    bench_figure [regsub {cm_start_mv = \S+} $output {cm_start_mv = nan}] cm_start_mv
} -returnCodes error -result {cm_start_mv is not a number: nan}

# the power-down testbench on a model with a wake set by hand, hand figures in
# tests/cases/ota/pd_model.spice

foreach {index parameters name value} {
    1 {} twake_us 4.5
    2 {} ileak_na 50
    3 {ileak_high 20n ileak_low 50n tau_high 1u tau_low 2u} twake_us 4.5
    4 {ileak_high 20n ileak_low 50n tau_high 1u tau_low 2u} ileak_na 50
    5 {cm0 0.5} twake_us 7.0
} {
    tcltest::test bench_clocked-pd-$index "$name of the model with {$parameters} is $value" -body {
        bench_clocked::figure $bench_clocked::pd pd_model.spice $name $parameters
    } -match within -result [bench_clocked::band $value 0.005]
}

tcltest::test bench_clocked-pd-never {a wake that has not ended within the run prints no twake_us and says so} -body {
    set output [bench_clocked::output $bench_clocked::pd pd_model.spice {tau_high 100u}]
    list [catch {bench_figure $output twake_us}] [regexp {boost 1: .*not awake within 80 periods} $output]
} -result {1 1}

tcltest::test bench_clocked-pd-garbled {a twake_us of nan is refused} -body {
    set output [bench_clocked::output $bench_clocked::pd pd_model.spice]
    bench_figure [regsub {twake_us = \S+} $output {twake_us = nan}] twake_us
} -returnCodes error -result {twake_us is not a number: nan}

tcltest::test bench_clocked-pd-missing {a missing ileak_na line is refused} -body {
    set output [bench_clocked::output $bench_clocked::pd pd_model.spice]
    bench_figure [regsub {ileak_na = \S+\n} $output {}] ileak_na
} -returnCodes error -result {no ileak_na line in the output}

# the quiescent testbench on models with a known supply current and common mode

foreach {model figures} {
    quiescent_high_worse.spice {iq_ua 26 vocm_err_mv 30}
    quiescent_low_worse.spice {iq_ua 26 vocm_err_mv 30}
    quiescent_slow_current.spice {iq_ua 25.961}
    quiescent_slow_cm.spice {iq_ua 26 vocm_err_mv 0.463}
} {
    foreach {name value} $figures {
        tcltest::test bench_clocked-quiescent-[file rootname $model]-$name "$name of [file rootname $model] is $value" -body {
            bench_clocked::figure $bench_clocked::quiescent $model $name
        } -match within -result [bench_clocked::band $value 0.005]
    }
}

tcltest::test bench_clocked-quiescent-early-mean {a current that rises slowly is not read at its early mean of 20.19 uA} -body {
    expr {[bench_clocked::figure $bench_clocked::quiescent quiescent_slow_current.spice iq_ua] > 25.8}
} -result 1

tcltest::test bench_clocked-quiescent-slow-cm-window {a slowly settling common mode is read in window 5, not in window 2} -body {
    regexp -all {settled in window 5 of} [bench_clocked::output $bench_clocked::quiescent quiescent_slow_cm.spice]
} -result 2

foreach name {iq_ua vocm_err_mv} {
    tcltest::test bench_clocked-quiescent-unsettled-$name "a run that has not settled in its count of periods prints no $name" -body {
        bench_figure [bench_clocked::output $bench_clocked::quiescent quiescent_never_settles.spice] $name
    } -returnCodes error -result "no $name line in the output"
}

tcltest::test bench_clocked-quiescent-unsettled-says {the unsettled run says so for both modes} -body {
    regexp -all {boost [01]: not settled in 10 windows of 10 periods} \
        [bench_clocked::output $bench_clocked::quiescent quiescent_never_settles.spice]
} -result 2

foreach name {iq_ua vocm_err_mv} {
    tcltest::test bench_clocked-quiescent-clamped-$name "outputs 2 V apart print no $name" -body {
        bench_figure [bench_clocked::output $bench_clocked::quiescent quiescent_clamped.spice] $name
    } -returnCodes error -result "no $name line in the output"
}

tcltest::test bench_clocked-quiescent-clamped-says {the clamped run says so for both modes} -body {
    regexp -all {boost [01]: outputs 2 V apart in window 2, more than 0.2 V} \
        [bench_clocked::output $bench_clocked::quiescent quiescent_clamped.spice]
} -result 2

# each limit of the settling rule, just inside and just past, on the model quiescent_limits
foreach {index parameters result} {
    1 {dcurrent 0.124u} {{settled in window 2} {settled in window 2}}
    2 {dcurrent 0.132u} {{settled in window 3} {settled in window 3}}
    3 {dcm 0.98m} {{settled in window 2} {settled in window 2}}
    4 {dcm 1.02m} {{settled in window 3} {settled in window 3}}
    5 {tramp 40u} {{settled in window 10} {settled in window 10}}
    6 {tramp 45u} {}
} {
    tcltest::test bench_clocked-quiescent-limit-$index "with $parameters the modes settle in [llength $result] windows" -body {
        bench_clocked::windows quiescent_limits.spice $parameters
    } -result $result
}

tcltest::test bench_clocked-quiescent-limit-7 {outputs 0.198 V apart print iq_ua} -body {
    bench_clocked::figure $bench_clocked::quiescent quiescent_limits.spice iq_ua {vod 0.198}
} -match within -result [bench_clocked::band 26 0.005]

tcltest::test bench_clocked-quiescent-limit-8 {outputs 0.202 V apart print no iq_ua} -body {
    bench_figure [bench_clocked::output $bench_clocked::quiescent quiescent_limits.spice {vod 0.202}] iq_ua
} -returnCodes error -result {no iq_ua line in the output}

tcltest::test bench_clocked-quiescent-limit-9 {a step of the current just past 0.5 % is read in the third window} -body {
    bench_clocked::figure $bench_clocked::quiescent quiescent_limits.spice iq_ua {dcurrent 0.132u}
} -match within -result [bench_clocked::band 26.132 0.001]

tcltest::test bench_clocked-quiescent-garbled {an iq_ua of nan is refused} -body {
    set output [bench_clocked::output $bench_clocked::quiescent quiescent_high_worse.spice]
    bench_figure [regsub {iq_ua = \S+} $output {iq_ua = nan}] iq_ua
} -returnCodes error -result {iq_ua is not a number: nan}

tcltest::test bench_clocked-quiescent-missing {a missing vocm_err_mv line is refused} -body {
    set output [bench_clocked::output $bench_clocked::quiescent quiescent_high_worse.spice]
    bench_figure [regsub {vocm_err_mv = \S+\n} $output {}] vocm_err_mv
} -returnCodes error -result {no vocm_err_mv line in the output}

# the quiescent current of the schematic at tt against the branch currents of an operating point

# The operating point holds PHI1 high and PHI2 and PD low, and a servo on vctrl puts the output
# common mode at VCM, since vctrl has no dc path of its own. The branches from VDD are the two
# tail devices, the diode of the PMOS bias and the 1 uA into IBIAS. The tail feeds the pair and
# the cascode bias, and the switches and logic gates carry no dc current.
proc bench_clocked::branches {} {
    variable quiescent
    variable netlist
    set handle [open $quiescent]
    set text [read $handle]
    close $handle
    set start [string first \n $text]
    set end [string first "\n.control" $text]
    set circuit [string range $text $start $end]
    set circuit [regsub -line {^Vpd .*$} $circuit {Vpd pd 0 0}]
    set circuit [regsub -line {^Vphi1 .*$} $circuit "Vphi1 phi1 0 {vdd}"]
    set circuit [regsub -line {^Vphi2 .*$} $circuit {Vphi2 phi2 0 0}]
    # the tail, the tail diode's stack and the stack that feeds vpp, each stack read at its
    # device on the diode's side
    set devices {
        xtail.xm9 pfet_g5v0d10v5 xtail.xm10 pfet_g5v0d10v5 xbias.xmp0h pfet_g5v0d10v5
        xbias.xmppd pfet_g5v0d10v5
    }
    set prints {}
    foreach {path model} $devices {
        lappend prints "print @m.xdut.$path.msky130_fd_pr__$model\[id\]"
    }
    set deck [join [list \
        "operating point of ota_classab for the quiescent current" \
        ".lib [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice] tt" \
        ".param vdd=3.3" ".temp 27" ".include $netlist" \
        $circuit \
        "Bservo cm_error 0 v = 1e6 * ((v(outp) + v(outn)) / 2 - v(vcm))" \
        "Rservo cm_error xdut.vctrl 1T" \
        ".control" "set num_threads=1" "op" {*}$prints ".endc" ".end"] \n]
    set output [bench_simulate $deck]
    set total 1e-6
    foreach {path model} $devices {
        set name "@m.xdut.$path.msky130_fd_pr__$model\[id\]"
        if {![regexp -line "^\\s*[string map {. \\. \[ \\\[ \] \\\]} $name]\\s*=\\s*(\\S+)\\s*$" $output -> value]} {
            error "no $name in the output"
        }
        set total [expr {$total + abs($value)}]
    }
    return [expr {$total * 1e6}]
}

# The clocked figure carries the current of the clock gates as well, which the operating point
# leaves out.
tcltest::test bench_clocked-quiescent-op {iq_ua of the schematic at tt is within 2 % of the branch currents of .op} -body {
    set folder [file join $bench_clocked::work quiescent-schematic-tt]
    set output [lindex [bench_run $folder [bench_wrap $bench_clocked::quiescent $bench_clocked::netlist tt 3.3 27]] 1]
    set iq [bench_figure $output iq_ua]
    set branches [bench_clocked::branches]
    expr {abs($iq / $branches - 1) <= 0.02 ? "within" : "iq_ua $iq against $branches uA"}
} -result within

# the log check passes the pauses that the quiescent testbench asks for, and nothing else

tcltest::test bench_clocked-log-pause {an interruption right after a requested pause is no error} -body {
    bench_check_log "1 : condition met: stop  when time > 1.2e-05\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
} -result {}

tcltest::test bench_clocked-log-interrupted {an interruption with no pause before it is an error} -body {
    bench_check_log "Doing analysis at TEMP = 27.000000\n\ntran simulation interrupted\n"
} -returnCodes error -result {ngspice reported an error: tran simulation interrupted}

tcltest::test bench_clocked-log-second {a second interruption after the pause's own is an error} -body {
    bench_check_log "doAnalyses: pause requested\n\nsimulation interrupted\nsimulation interrupted\n"
} -returnCodes error -result {ngspice reported an error: simulation interrupted}

tcltest::test bench_clocked-pdk-root {a testbench is not placed without PDK_ROOT} -body {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    try {
        bench_wrap $bench_clocked::quiescent $bench_clocked::netlist tt 3.3 27
    } finally {
        array set ::env $saved
    }
} -returnCodes error -result {PDK_ROOT is not set; run the tests through make, which sets it}

tcltest::cleanupTests
