package require tcltest

namespace eval bench_settle {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches ota_settle.spice]
    variable post [file join $root benches ota_settle.tcl]
    variable model [file join $root tests cases ota integrator_model.spice]
    variable offset [file join $root benches ota_offset.spice]
    variable work [file join $root build tests bench_settle]
    variable runs
    array set runs {}
}
source [file join $bench_settle::root tests helpers.tcl]
tcltest::customMatch within within_tolerance

# a target and a band of 2 %, or of the given fraction
proc bench_settle::band {target {fraction 0.02}} {
    return [list $target [expr {abs($target) * $fraction}]]
}

# exit code and output of the post script on a folder
proc bench_settle::post {folder} {
    variable post
    set status [catch {exec tclsh $post $folder 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "the post script did not run: $output"
    }
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

# output of the testbench and its post script on the model, with parameters of the testbench
# and of the model set to other values, run once
proc bench_settle::output {bench_parameters model_parameters} {
    variable deck
    variable model
    variable work
    variable runs
    set key [list $bench_parameters $model_parameters]
    if {![info exists runs($key)]} {
        set name settle
        foreach {parameter value} [concat $bench_parameters $model_parameters] {
            append name -$parameter$value
        }
        set bench [bench_model_variant $deck $bench_parameters $work $name-deck]
        set cell [bench_model_variant $model $model_parameters $work $name-model]
        lassign [bench_run [file join $work $name] [bench_model_deck $bench $cell]] folder output
        bench_check_log $output
        lassign [post $folder] code result
        if {$code} {
            error "the post script exited with $code: $result"
        }
        set runs($key) $result
    }
    return $runs($key)
}

proc bench_settle::figure {bench_parameters model_parameters name} {
    return [bench_figure [output $bench_parameters $model_parameters] $name]
}

# a run folder with a setup line and a waveform written by hand
proc bench_settle::folder {name setup wave} {
    variable work
    set folder [file join $work files-$name]
    file delete -force $folder
    file mkdir $folder
    foreach file {settle_setup.txt settle_vod.txt} text [list $setup $wave] {
        if {$text ne ""} {
            set handle [open [file join $folder $file] w]
            puts -nonewline $handle $text
            close $handle
        }
    }
    return $folder
}

# a one-pole step of tau = 40 ns from -0.6 V to 0.6 V starting at 1 us, in a phase of 4 us with
# a period of 0.5 us, as wrdata writes it
proc bench_settle::one_pole_wave {} {
    set lines {}
    for {set index 0} {$index <= 5000} {incr index} {
        set time [expr {$index * 1e-9}]
        set value [expr {$time < 1e-6 ? -0.6 : 0.6 - 1.2 * exp(-($time - 1e-6) / 40e-9)}]
        lappend lines [format " %.10e  %.10e " $time $value]
    }
    return "[join $lines \n]\n"
}

set bench_settle::setup "tstart = 1E-06, tamp = 4E-06, tclk = 5E-07, ideal = 0.6\n"

# the testbench on the integrator model, hand figures in tests/cases/ota/integrator_model.spice

tcltest::test bench_settle-1.1 {a one-pole loop of tau = 40 ns settles in tau ln(8192) and the edge} -body {
    bench_settle::figure {} {} tsettle_ns
} -match within -result [bench_settle::band 361.4]

tcltest::test bench_settle-1.2 {the one-pole loop is not read at the length of the phase} -body {
    expr {[bench_settle::figure {} {} tsettle_ns] < 1000}
} -result 1

tcltest::test bench_settle-1.3 {a loop of infinite gain has no static error} -body {
    bench_settle::figure {} {} static_err_mv
} -match within -result {0 0.01}

tcltest::test bench_settle-1.4 {a gain of 1000 leaves the hand static error 0.6 (A / (1 + A)) / (1 + 2 / A) - 0.6} -body {
    bench_settle::figure {} {gain 1000} static_err_mv
} -match within -result [bench_settle::band -1.796]

tcltest::test bench_settle-2.1 {a slow term of 0.2 % and 2.5 us within a phase of 5 us prints no figure} -body {
    bench_figure [bench_settle::output {tamp 5u} {gamma 9.98e-4}] tsettle_ns
} -returnCodes error -result {no tsettle_ns line in the output}

tcltest::test bench_settle-2.2 {the slow term within a phase of 5 us says that the output did not settle} -body {
    regexp {not settled: the output leaves the band in the second half of the 5e-06 s phase} \
        [bench_settle::output {tamp 5u} {gamma 9.98e-4}]
} -result 1

tcltest::test bench_settle-2.3 {the slow term within a phase of 40 us reads the figure of the model's equations} -body {
    bench_settle::figure {tamp 40u} {gamma 9.98e-4} tsettle_ns
} -match within -result [bench_settle::band 7071]

tcltest::test bench_settle-3.1 {a ringing loop of damping 0.3 counts its last entry into the band} -body {
    bench_settle::figure {} {tau2 111.1n} tsettle_ns
} -match within -result [bench_settle::band 2010]

tcltest::test bench_settle-3.2 {a sine of 1 mV at the input never settles and prints no figure} -body {
    bench_figure [bench_settle::output {} {hum 1m}] tsettle_ns
} -returnCodes error -result {no tsettle_ns line in the output}

tcltest::test bench_settle-3.3 {kicks that repeat every clock period are not taken for settling} -body {
    bench_settle::figure {} {kick 5m} tsettle_ns
} -match within -result [bench_settle::band 361.4]

tcltest::test bench_settle-3.4 {the kicks move the output by more than the band} -body {
    regexp {largest error (\S+) V} [bench_settle::output {} {kick 5m}] -> late
    set folder [file join $bench_settle::work settle-kick5m]
    set handle [open [file join $folder settle_vod.txt]]
    set spread [list Inf -Inf]
    foreach line [split [read $handle] \n] {
        lassign $line time value
        if {$line ne "" && $time > 40e-6} {
            set spread [list [expr {min([lindex $spread 0], $value)}] [expr {max([lindex $spread 1], $value)}]]
        }
    }
    close $handle
    expr {[lindex $spread 1] - [lindex $spread 0] > 10 * 1.2 / 8192}
} -result 1

# the post script on waveforms written by hand

tcltest::test bench_settle-4.1 {a one-pole waveform written by hand reads tau ln(8192)} -body {
    lassign [bench_settle::post [bench_settle::folder one-pole $bench_settle::setup [bench_settle::one_pole_wave]]] code output
    list $code [within_tolerance [bench_settle::band 360.4 0.005] [bench_figure $output tsettle_ns]]
} -result {0 1}

foreach {index setup wave message} [list \
    2 "" [bench_settle::one_pole_wave] {no file */settle_setup.txt} \
    3 $bench_settle::setup "" {no file */settle_vod.txt} \
    4 "tstart = 1E-06, tamp = 4E-06\n" [bench_settle::one_pole_wave] {*not the timing of the phase} \
    5 "tstart = 1E-06, tamp = 4E-06, tclk = 3E-07, ideal = 0.6\n" [bench_settle::one_pole_wave] \
        {the phase of 4e-6 s is not a whole number of at least 4 clock periods of 3e-7 s} \
    6 $bench_settle::setup [regsub {\n( 2\.0+e-09)\s+\S+} [bench_settle::one_pole_wave] "\n\\1  nan"] \
        {*line 3 is ' 2.0000000000e-09  nan*not a time and a value} \
    7 $bench_settle::setup [join [lrange [split [bench_settle::one_pole_wave] \n] 0 2999] \n] {no output at * s, outside 0.0 s to 2.999e-6 s} \
    8 $bench_settle::setup " 0 0\n 2e-9 0\n 1e-9 0\n" {*line 3 goes back in time} \
] {
    tcltest::test bench_settle-4.$index "a missing or garbled input fails without a figure" -body {
        lassign [bench_settle::post [bench_settle::folder $index $setup $wave]] code output
        list $code [regexp -line {^(tsettle_ns|static_err_mv) =} $output] [string match "*$message*" $output]
    } -result {1 0 1}
}

tcltest::test bench_settle-4.9 {the post script without a folder fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        set status [catch {exec tclsh $bench_settle::post 2>@1} output]
    } finally {
        array set ::env $saved
    }
    list $status [lindex [split $output \n] 0]
} -result {1 {usage: tclsh benches/ota_settle.tcl FOLDER, or with SIGNOFF_DIR set}}

# the offset testbench on the integrator model, hand figures in tests/cases/ota/integrator_model.spice

proc bench_settle::offset_output {parameters} {
    variable offset
    variable model
    variable work
    variable runs
    set key [list offset $parameters]
    if {![info exists runs($key)]} {
        set name offset
        foreach {parameter value} $parameters {
            append name -$parameter$value
        }
        set cell [bench_model_variant $model $parameters $work $name-model]
        set runs($key) [lindex [bench_run [file join $work $name] [bench_model_deck $offset $cell]] 1]
    }
    return $runs($key)
}

foreach {index parameters value} {
    1 {vos_high 2m vos_low -1m} 2.000
    2 {vos_high -1m vos_low 2m} 2.000
    3 {vos_high -2m vos_low 1m} -2.000
    4 {vos_high 1m vos_low -2m} -2.000
    5 {vos_high 2m vos_low -1m gain 100} 1.980
} {
    tcltest::test bench_settle-5.$index "vos_mv with the offsets and gain {$parameters} is $value" -body {
        set output [bench_settle::offset_output $parameters]
        bench_check_log $output
        bench_figure $output vos_mv
    } -match within -result [bench_settle::band $value 0.005]
}

tcltest::test bench_settle-5.6 {an output that never settles prints no vos_mv and says so for both modes} -body {
    set output [bench_settle::offset_output {vos_high 2m hum 1m}]
    list [catch {bench_figure $output vos_mv}] [regexp -all {boost [01]: not settled in 10 windows of 10 periods} $output]
} -result {1 2}

tcltest::test bench_settle-5.7 {a missing vos_mv line is refused} -body {
    set output [bench_settle::offset_output {vos_high 2m vos_low -1m}]
    bench_figure [regsub {vos_mv = \S+\n} $output {}] vos_mv
} -returnCodes error -result {no vos_mv line in the output}

tcltest::test bench_settle-5.8 {a vos_mv of nan is refused} -body {
    set output [bench_settle::offset_output {vos_high 2m vos_low -1m}]
    bench_figure [regsub {vos_mv = \S+} $output {vos_mv = nan}] vos_mv
} -returnCodes error -result {vos_mv is not a number: nan}

tcltest::cleanupTests
