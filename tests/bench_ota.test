package require tcltest

namespace eval bench_ota {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ac [file join $root benches ota_ac.spice]
    variable noise [file join $root benches ota_noise.spice]
    variable post [file join $root benches ota_noise.tcl]
    variable model [file join $root tests cases ota_twopole.spice]
    variable cases [file join $root tests cases ota]
    variable work [file join $root build tests bench_ota]
    variable runs
    array set runs {}
}
source [file join $bench_ota::root tests helpers.tcl]
tcltest::customMatch within within_tolerance

proc bench_ota::case {name} {
    variable cases
    return [file join $cases $name]
}

# a target and a band of 2 %, or of the given fraction
proc bench_ota::band {target {fraction 0.02}} {
    return [list $target [expr {abs($target) * $fraction}]]
}

proc bench_ota::inside {target value {fraction 0.02}} {
    return [within_tolerance [band $target $fraction] $value]
}

# output of the ac testbench, or of a variant of it, on a model, run once
proc bench_ota::ac_output {deck cell} {
    variable runs
    set key [list ac $deck $cell]
    if {![info exists runs($key)]} {
        set runs($key) [lindex [bench_run [file join $bench_ota::work [file rootname [file tail $deck]]-[file rootname [file tail $cell]]] \
            [bench_model_deck $deck $cell]] 1]
    }
    return $runs($key)
}

proc bench_ota::ac_figure {deck cell name} {
    set output [ac_output $deck $cell]
    bench_check_log $output
    return [bench_figure $output $name]
}

# the values that the measures print for BOOST high and then BOOST low
proc bench_ota::modes {deck cell name} {
    set values {}
    foreach line [split [ac_output $deck $cell] \n] {
        if {[regexp "^${name}\\s+=\\s+(\\S+)$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# exit code and output of the post script on the spectra in a folder
proc bench_ota::post {folder} {
    variable post
    set status [catch {exec tclsh $post $folder 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "the post script did not run: $output"
    }
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

# output of the noise testbench and its post script on a model, run once
proc bench_ota::noise_output {cell} {
    variable noise
    variable runs
    set key [list noise $cell]
    if {![info exists runs($key)]} {
        lassign [bench_run [file join $bench_ota::work noise-[file rootname [file tail $cell]]] [bench_model_deck $noise $cell]] folder output
        bench_check_log $output
        lassign [post $folder] code result
        if {$code} {
            error "the post script exited with $code: $result"
        }
        set runs($key) $result
    }
    return $runs($key)
}

# density, negative share and corner that the post script reports for one mode
proc bench_ota::noise_mode {cell mode} {
    if {![regexp "boost $mode: (\\S+) nV/rtHz at 100 kHz, negative contributions (\\S+) %\[^,\]*, 1/f corner (\\S+) kHz" \
            [noise_output $cell] -> density share corner]} {
        error "no line of BOOST $mode"
    }
    return [list $density $share $corner]
}

# a run folder holding the given spectra of both modes, from tests/cases/ota, and the files of
# the common-mode error of both operating points as the noise testbench writes them, with the
# given text after "cm_op_mv = "; an empty name or text leaves the file out
proc bench_ota::spectra {name high low {cm {0.001 0.001}}} {
    variable work
    set folder [file join $work spectra-$name]
    file delete -force $folder
    file mkdir $folder
    foreach mode {high low} file [list $high $low] text $cm {
        if {$file ne ""} {
            file copy [case $file] [file join $folder noise_boost_$mode.raw]
        }
        if {$text ne ""} {
            set handle [open [file join $folder cm_op_$mode.txt] w]
            puts $handle "cm_op_mv = $text"
            close $handle
        }
    }
    return $folder
}

# the two-pole model with parameters of its .param lines set to other values
proc bench_ota::variant {parameters} {
    variable model
    variable work
    set name twopole
    foreach {parameter value} $parameters {
        append name -$parameter$value
    }
    return [bench_model_variant $model $parameters $work $name]
}

# the testbench text with each line of a pair replaced by the other, where each must match one line
proc bench_ota::substitute {text pairs} {
    set lines [split $text \n]
    foreach {from to} $pairs {
        set matches [lsearch -all -exact $lines $from]
        if {[llength $matches] != 1} {
            error "the testbench has [llength $matches] lines '$from', not one"
        }
        lset lines [lindex $matches 0] $to
    }
    return [join $lines \n]
}

# deliberate test bugs of the ac testbench: the line that each plants and the line it replaces
array set bench_ota::bugs {
    two_pi {{let gbw_mhz = unity / 1e6} {let gbw_mhz = 2 * pi * unity / 1e6}}
    injection_at_output {{Iprobep 0 inn dc 0 ac 0} {Iprobep 0 outp dc 0 ac 0}
        {Iproben 0 inp dc 0 ac 0} {Iproben 0 outn dc 0 ac 0}}
    negative_return_ratio {{  let loop = d / (1 - d)} {  let loop = d / (d - 1)}}
    probe_current_sign {{  let i1 = {$voltage_run}.i(vprobep) - {$voltage_run}.i(vproben)}
        {  let i1 = {$voltage_run}.i(vproben) - {$voltage_run}.i(vprobep)}
        {  let i2 = i(vprobep) - i(vproben)} {  let i2 = i(vproben) - i(vprobep)}}
}

# a copy of the ac testbench with one deliberate test bug planted, in the work folder
proc bench_ota::plant {name} {
    variable ac
    variable bugs
    variable work
    set handle [open $ac]
    set text [read $handle]
    close $handle
    set text [substitute $text $bugs($name)]
    file mkdir $work
    set path [file join $work ac_$name.spice]
    set handle [open $path w]
    puts -nonewline $handle "deliberate test bug $name: [string range $text [string first \n $text] end]"
    close $handle
    return $path
}

# the ac testbench on the two-pole model, hand figures in tests/cases/ota_twopole.spice

tcltest::test bench_ota-1.1 {the gain of both modes is the hand gain} -body {
    lassign [bench_ota::modes $bench_ota::ac $bench_ota::model gain_10hz_db] high low
    list [bench_ota::inside 61.584 $high] [bench_ota::inside 57.501 $low]
} -result {1 1}

tcltest::test bench_ota-1.2 {the unity frequency of both modes is the hand frequency} -body {
    lassign [bench_ota::modes $bench_ota::ac $bench_ota::model unity_hz] high low
    list [bench_ota::inside 11.657e6 $high] [bench_ota::inside 7.646e6 $low]
} -result {1 1}

tcltest::test bench_ota-1.3 {the phase margin of both modes is the hand margin} -body {
    lassign [bench_ota::modes $bench_ota::ac $bench_ota::model phase_unity_deg] high low
    list [bench_ota::inside 66.329 [expr {180 + $high}]] [bench_ota::inside 73.999 [expr {180 + $low}]]
} -result {1 1}

tcltest::test bench_ota-1.4 {gain_db is the gain of BOOST low, the worse mode} -body {
    bench_ota::ac_figure $bench_ota::ac $bench_ota::model gain_db
} -match within -result [bench_ota::band 57.501]

tcltest::test bench_ota-1.5 {gbw_mhz is the unity frequency of BOOST low, the worse mode} -body {
    bench_ota::ac_figure $bench_ota::ac $bench_ota::model gbw_mhz
} -match within -result [bench_ota::band 7.646]

tcltest::test bench_ota-1.6 {pm_deg is the margin of BOOST high, the worse mode} -body {
    bench_ota::ac_figure $bench_ota::ac $bench_ota::model pm_deg
} -match within -result [bench_ota::band 66.329]

tcltest::test bench_ota-1.7 {with the modes exchanged, gain_db is that of BOOST high} -body {
    bench_ota::ac_figure $bench_ota::ac [bench_ota::case twopole_boost_high_worse.spice] gain_db
} -match within -result [bench_ota::band 57.501]

tcltest::test bench_ota-1.8 {with the modes exchanged, gbw_mhz is that of BOOST high} -body {
    bench_ota::ac_figure $bench_ota::ac [bench_ota::case twopole_boost_high_worse.spice] gbw_mhz
} -match within -result [bench_ota::band 7.646]

tcltest::test bench_ota-1.9 {with the modes exchanged, pm_deg is that of BOOST low} -body {
    bench_ota::ac_figure $bench_ota::ac [bench_ota::case twopole_boost_high_worse.spice] pm_deg
} -match within -result [bench_ota::band 66.329]

# a missing crossing in one mode

tcltest::test bench_ota-2.1 {a mode without a unity crossing prints no gbw_mhz} -body {
    bench_figure [bench_ota::ac_output $bench_ota::ac [bench_ota::case twopole_no_crossing.spice]] gbw_mhz
} -returnCodes error -result {no gbw_mhz line in the output}

tcltest::test bench_ota-2.2 {a mode without a unity crossing prints no pm_deg} -body {
    bench_figure [bench_ota::ac_output $bench_ota::ac [bench_ota::case twopole_no_crossing.spice]] pm_deg
} -returnCodes error -result {no pm_deg line in the output}

tcltest::test bench_ota-2.3 {a mode without a unity crossing still prints its gain as the worse} -body {
    bench_figure [bench_ota::ac_output $bench_ota::ac [bench_ota::case twopole_no_crossing.spice]] gain_db
} -match within -result [bench_ota::band -2.499]

tcltest::test bench_ota-2.4 {the failed measure is an ngspice error, which voids the run} -body {
    bench_check_log [bench_ota::ac_output $bench_ota::ac [bench_ota::case twopole_no_crossing.spice]]
} -returnCodes error -match glob -result {ngspice reported an error: Error: measure*unity_hz*}

tcltest::test bench_ota-2.5 {a gbw_mhz of nan is refused} -body {
    set output [bench_ota::ac_output $bench_ota::ac $bench_ota::model]
    bench_figure [regsub {gbw_mhz = \S+} $output {gbw_mhz = nan}] gbw_mhz
} -returnCodes error -result {gbw_mhz is not a number: nan}

tcltest::test bench_ota-2.6 {a missing pm_deg line is refused} -body {
    set output [bench_ota::ac_output $bench_ota::ac $bench_ota::model]
    bench_figure [regsub {pm_deg = \S+\n} $output {}] pm_deg
} -returnCodes error -result {no pm_deg line in the output}

# deliberate test bugs in the probe, each planted by a substitution in a copy of the ac testbench

tcltest::test bench_ota-3.1 {gbw read in rad/s leaves the band} -body {
    bench_ota::inside 7.646 [bench_ota::ac_figure [bench_ota::plant two_pi] $bench_ota::model gbw_mhz]
} -result 0

tcltest::test bench_ota-3.2 {probe currents injected at the outputs put the gain out of the band} -body {
    bench_ota::inside 57.501 [bench_figure [bench_ota::ac_output [bench_ota::plant injection_at_output] \
        $bench_ota::model] gain_db]
} -result 0

tcltest::test bench_ota-3.3 {the negative return ratio as loop gain puts pm out of the band} -body {
    bench_ota::inside 66.329 [bench_ota::ac_figure [bench_ota::plant negative_return_ratio] \
        $bench_ota::model pm_deg]
} -result 0

tcltest::test bench_ota-3.4 {probe currents of the wrong sign put the gain out of the band} -body {
    bench_ota::inside 57.501 [bench_figure [bench_ota::ac_output [bench_ota::plant probe_current_sign] \
        $bench_ota::model] gain_db]
} -result 0

tcltest::test bench_ota-3.5 {a substitution that matches no line of the testbench is refused} -body {
    bench_ota::substitute "title\nline" {{no such line} {other}}
} -returnCodes error -result {the testbench has 0 lines 'no such line', not one}

# the dc servo reaches the block's vctrl

proc bench_ota::common_mode {cell} {
    variable ac
    set text [bench_model_deck $ac $cell]
    set control [join {.control "set num_threads=1" op "let error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))"
        {echo "error_mv = $&error_mv"} .endc} \n]
    set text [string replace $text [string first .control $text] [expr {[string first .endc $text] + 4}] $control]
    set output [lindex [bench_run [file join $bench_ota::work common-[file rootname [file tail $cell]]] $text] 1]
    bench_check_log $output
    return [bench_figure $output error_mv]
}

tcltest::test bench_ota-4.1 {the servo holds the output common mode of the model at VCM} -body {
    bench_ota::common_mode $bench_ota::model
} -match within -result {0 0.01}

tcltest::test bench_ota-4.2 {a model whose control net is not vctrl leaves its outputs off VCM} -body {
    set handle [open $bench_ota::model]
    set text [string map {vctrl control} [read $handle]]
    close $handle
    file mkdir $bench_ota::work
    set path [file join $bench_ota::work twopole_renamed.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    expr {abs([bench_ota::common_mode $path]) > 100}
} -result 1

# the common-mode error of the servo at the operating point, on the two-pole model whose vctrl
# leaks a set current; hand figures in tests/cases/ota_twopole.spice

foreach {index parameters value} {
    1 {} 0.00115
    2 {ileak_high 15n ileak_low 15n} 0.16595
    3 {ileak_high -15n ileak_low -15n} -0.16298
    4 {ileak_high 15n ileak_low -10n} 0.16595
    5 {ileak_high -10n ileak_low 15n} 0.16595
    6 {ileak_high 10n ileak_low -15n} -0.16298
    7 {ileak_high -15n ileak_low 10n} -0.16298
} {
    tcltest::test bench_ota-4.[expr {$index + 2}] "cm_op_mv of the ac testbench is the hand figure $value mV with leakage {$parameters}" -body {
        bench_ota::ac_figure $bench_ota::ac [bench_ota::variant $parameters] cm_op_mv
    } -match within -result [bench_ota::band $value 0.05]
}

foreach {index parameters value printed} {
    10 {kcm 1e-3 v0 0.9 ileak_high 78.2n ileak_low 78.2n} 4.8893 1
    11 {kcm 1e-3 v0 0.9 ileak_high 79.1n ileak_low 79.1n} 5.1089 0
    12 {kcm 1e-3 v0 0.9 ileak_high -78.4n ileak_low -78.4n} -4.8941 1
    13 {kcm 1e-3 v0 0.9 ileak_high -79.3n ileak_low -79.3n} -5.1139 0
} {
    tcltest::test bench_ota-4.$index "an error of $value mV at the operating point [expr {$printed ? {prints} : {prints none of}}] the ac figures" -body {
        set output [bench_ota::ac_output $bench_ota::ac [bench_ota::variant $parameters]]
        bench_check_log $output
        set printed {}
        foreach figure {gain_db gbw_mhz pm_deg} {
            lappend printed [expr {![catch {bench_figure $output $figure}]}]
        }
        list [within_tolerance [bench_ota::band $value 0.01] [bench_figure $output cm_op_mv]] [lsort -unique $printed]
    } -result [list 1 $printed]
}

tcltest::test bench_ota-4.14 {a missing cm_op_mv line of the ac testbench is refused} -body {
    set output [bench_ota::ac_output $bench_ota::ac $bench_ota::model]
    bench_figure [regsub {cm_op_mv = \S+\n} $output {}] cm_op_mv
} -returnCodes error -result {no cm_op_mv line in the output}

tcltest::test bench_ota-4.15 {a cm_op_mv of nan from the ac testbench is refused} -body {
    set output [bench_ota::ac_output $bench_ota::ac $bench_ota::model]
    bench_figure [regsub {cm_op_mv = \S+} $output {cm_op_mv = nan}] cm_op_mv
} -returnCodes error -result {cm_op_mv is not a number: nan}

tcltest::test bench_ota-4.16 {the noise testbench writes the hand error of the operating point for its script} -body {
    bench_figure [bench_ota::noise_output [bench_ota::variant {ileak_high -15n ileak_low 10n}]] cm_op_mv
} -match within -result [bench_ota::band -0.16298 0.05]

tcltest::test bench_ota-4.17 {an error past the bound in the noise testbench prints no figure} -body {
    set output [bench_ota::noise_output [bench_ota::variant {kcm 1e-3 v0 0.9 ileak_high 79.1n ileak_low 79.1n}]]
    list [within_tolerance {5.1089 0.05} [bench_figure $output cm_op_mv]] [regexp -all {vn100k_nv|fc_khz} $output] \
        [regexp {5.10\d* mV from VCM at the operating point, more than 5 mV, so no figure is printed} $output]
} -result {1 0 1}

# the noise testbench and its post script on the two-pole model

tcltest::test bench_ota-5.1 {both modes read the hand density at 100 kHz} -body {
    lassign [bench_ota::noise_mode $bench_ota::model high] high
    lassign [bench_ota::noise_mode $bench_ota::model low] low
    list [bench_ota::inside 12.914 $high 0.05] [bench_ota::inside 15.928 $low 0.05]
} -result {1 1}

tcltest::test bench_ota-5.2 {both modes read the hand 1/f corner} -body {
    lassign [bench_ota::noise_mode $bench_ota::model high] - - high
    lassign [bench_ota::noise_mode $bench_ota::model low] - - low
    list [bench_ota::inside 0.6033 $high] [bench_ota::inside 2.0361 $low]
} -result {1 1}

tcltest::test bench_ota-5.3 {vn100k_nv is the density of BOOST low, the worse mode} -body {
    bench_figure [bench_ota::noise_output $bench_ota::model] vn100k_nv
} -match within -result [bench_ota::band 15.928 0.05]

tcltest::test bench_ota-5.4 {fc_khz is the corner of BOOST low, the worse mode} -body {
    bench_figure [bench_ota::noise_output $bench_ota::model] fc_khz
} -match within -result [bench_ota::band 2.0361]

tcltest::test bench_ota-5.5 {with the modes exchanged, vn100k_nv is the density of BOOST high} -body {
    bench_figure [bench_ota::noise_output [bench_ota::case twopole_boost_high_worse.spice]] vn100k_nv
} -match within -result [bench_ota::band 15.928 0.05]

tcltest::test bench_ota-5.6 {with the modes exchanged, fc_khz is the corner of BOOST high} -body {
    bench_figure [bench_ota::noise_output [bench_ota::case twopole_boost_high_worse.spice]] fc_khz
} -match within -result [bench_ota::band 2.0361]

tcltest::test bench_ota-5.7 {the plain model has no negative contribution} -body {
    lassign [bench_ota::noise_mode $bench_ota::model high] - high
    lassign [bench_ota::noise_mode $bench_ota::model low] - low
    list $high $low
} -result {0 0}

tcltest::test bench_ota-5.8 {a fully-on nfet_g5v0d10v5 in the signal path prints vn100k_nv = 0} -body {
    bench_figure [bench_ota::noise_output [bench_ota::case twopole_switch.spice]] vn100k_nv
} -result 0.0

# the post script on handmade spectra

proc bench_ota::post_figure {name high low figure} {
    lassign [post [spectra $name $high $low]] code output
    if {$code} {
        error "the post script exited with $code: $output"
    }
    return [bench_figure $output $figure]
}

tcltest::test bench_ota-6.1 {the louder spectrum in BOOST high is the worse} -body {
    bench_ota::post_figure loud-high spectrum_loud.spectrum spectrum_clean.spectrum vn100k_nv
} -match within -result {20 0.001}

tcltest::test bench_ota-6.2 {the louder spectrum in BOOST low is the worse} -body {
    bench_ota::post_figure loud-low spectrum_clean.spectrum spectrum_loud.spectrum vn100k_nv
} -match within -result {20 0.001}

tcltest::test bench_ota-6.3 {negative contributions of 0.99 % pass the guard} -body {
    bench_ota::post_figure under spectrum_negative_under.spectrum spectrum_clean.spectrum vn100k_nv
} -match within -result {10 0.001}

tcltest::test bench_ota-6.4 {negative contributions of 1.01 % print vn100k_nv = 0} -body {
    bench_ota::post_figure over spectrum_clean.spectrum spectrum_negative_over.spectrum vn100k_nv
} -result 0.0

tcltest::test bench_ota-6.5 {a flat spectrum prints no fc_khz} -body {
    bench_ota::post_figure flat spectrum_clean.spectrum spectrum_clean.spectrum fc_khz
} -returnCodes error -result {no fc_khz line in the output}

foreach {index file message} {
    6 spectrum_nan.spectrum {has 'nan' in onoise_r1_thermal at point 1}
    7 spectrum_truncated.spectrum {holds 29 numbers, not 3 points of 9 vectors}
    8 spectrum_integrated.spectrum {holds the plot 'Integrated Noise - V^2 or A^2', not a noise spectrum}
    9 spectrum_no_spot.spectrum {the spectrum has no point at 1e5 Hz}
    10 spectrum_unbalanced.spectrum {the generator contributions sum to 1e-16, not to the output noise 1.2e-16}
} {
    tcltest::test bench_ota-6.$index "[file rootname $file] in BOOST low fails without a figure" -body {
        lassign [bench_ota::post [bench_ota::spectra $index spectrum_clean.spectrum $file]] code output
        list $code [regexp {=} $output] [string match "*$message*" $output]
    } -result {1 0 1}
}

tcltest::test bench_ota-6.11 {a missing spectrum of BOOST low fails without a figure} -body {
    lassign [bench_ota::post [bench_ota::spectra missing spectrum_clean.spectrum ""]] code output
    list $code [regexp {=} $output] [string match "*no spectrum*noise_boost_low.raw*" $output]
} -result {1 0 1}

foreach {index cm printed value} {
    13 {4.99 -1} 1 4.99
    14 {-1 4.99} 1 4.99
    15 {5.01 -1} 0 5.01
    16 {-1 -5.01} 0 -5.01
    17 {-5.01 4.99} 0 -5.01
} {
    tcltest::test bench_ota-6.$index "the post script with errors of {$cm} mV prints cm_op_mv $value and [expr {$printed ? {its figures} : {no figure}}]" -body {
        lassign [bench_ota::post [bench_ota::spectra cm-$index spectrum_clean.spectrum spectrum_loud.spectrum $cm]] code output
        list $code [bench_figure $output cm_op_mv] [regexp -all {vn100k_nv =} $output]
    } -result [list 0 $value $printed]
}

foreach {index cm message} {
    18 {0.001 ""} {no operating point*cm_op_low.txt}
    19 {nan 0.001} {*cm_op_high.txt holds 'cm_op_mv = nan', not one line cm_op_mv = NUMBER}
    20 {0.001 "0.5 mV"} {*cm_op_low.txt holds 'cm_op_mv = 0.5 mV', not one line cm_op_mv = NUMBER}
} {
    tcltest::test bench_ota-6.$index "a missing or garbled error of the operating point fails without a figure" -body {
        lassign [bench_ota::post [bench_ota::spectra cm-$index spectrum_clean.spectrum spectrum_clean.spectrum $cm]] code output
        list $code [regexp {=} [regsub -all {cm_op_mv = } $output {}]] [string match "*$message*" $output]
    } -result {1 0 1}
}

tcltest::test bench_ota-6.12 {the post script without a folder fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        set status [catch {exec tclsh $bench_ota::post 2>@1} output]
    } finally {
        array set ::env $saved
    }
    list $status [lindex [split $output \n] 0]
} -result {1 {usage: tclsh benches/ota_noise.tcl FOLDER, or with SIGNOFF_DIR set}}

tcltest::cleanupTests
