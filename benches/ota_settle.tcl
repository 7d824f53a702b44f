source [file join [file dirname [file dirname [file normalize [info script]]]] checks text.tcl]

namespace eval settle {
    variable accuracy 8192
}

# tstart, tamp, tclk and ideal from the one line the deck writes
proc settle::read_setup {path} {
    set text [string trim [text::slurp $path]]
    set pattern {^tstart = (\S+), tamp = (\S+), tclk = (\S+), ideal = (\S+)$}
    if {![regexp $pattern $text -> tstart tamp tclk ideal]} {
        error "$path holds '$text', not the timing of the phase"
    }
    foreach value [list $tstart $tamp $tclk $ideal] {
        if {![text::number $value]} {
            error "$path holds '$value' where a number belongs"
        }
    }
    if {$tamp <= 0 || $tclk <= 0 || $tstart < 0} {
        error "$path gives a phase of $tamp s and a period of $tclk s"
    }
    set tamp [expr {double($tamp)}]
    set tclk [expr {double($tclk)}]
    set periods [expr {$tamp / $tclk}]
    if {abs($periods - round($periods)) > 1e-6 * $periods || round($periods) < 4} {
        error "the phase of $tamp s is not a whole number of at least 4 clock periods of $tclk s"
    }
    return [dict create tstart [expr {double($tstart)}] tamp [expr {double($tamp)}] \
        tclk [expr {double($tclk)}] ideal [expr {double($ideal)}]]
}

# times and values of the differential output, as wrdata writes them
proc settle::read_wave {path} {
    set times {}
    set values {}
    set previous -Inf
    set index 0
    foreach line [split [text::slurp $path] \n] {
        incr index
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![text::number [lindex $fields 0]] || ![text::number [lindex $fields 1]]} {
            error "$path line $index is '$line', not a time and a value"
        }
        lassign $fields time value
        if {$time < $previous} {
            error "$path line $index goes back in time"
        }
        set previous $time
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] < 2} {
        error "$path holds [llength $times] points"
    }
    return [list $times $values]
}

# the output at time, interpolated between the points around it
proc settle::at {times values time} {
    set count [llength $times]
    set slack [expr {1e-9 * ([lindex $times end] - [lindex $times 0])}]
    if {$time < [lindex $times 0] - $slack || $time > [lindex $times end] + $slack} {
        error "no output at $time s, outside [lindex $times 0] s to [lindex $times end] s"
    }
    set time [expr {min(max($time, [lindex $times 0]), [lindex $times end])}]
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# The final value is the output of the last clock period at the same phase of the clock, so
# that the kicks that the CMFB gives the output at every clock edge, which repeat each period,
# are not taken for settling. The band is 1/8192 of the step from the start of the phase to its
# end. The output has settled when it stays in the band over the second half of the phase, and
# tsettle runs to its last entry into the band, interpolated between points.
proc settle::figures {setup times values} {
    variable accuracy
    dict with setup {}
    set stop [expr {$tstart + $tamp}]
    set last [expr {$stop - $tclk}]
    set initial [at $times $values $tstart]
    set final [at $times $values $stop]
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "the output did not move"
    }
    set band [expr {abs($step) / $accuracy}]

    set late 0.0
    set points {}
    foreach time $times value $values {
        if {$time < $tstart || $time > $stop} {
            continue
        }
        set phase [expr {fmod($time - $tstart, $tclk)}]
        set error [expr {abs($value - [at $times $values [expr {min($last + $phase, $stop)}]])}]
        if {$time >= $tstart + $tamp / 2} {
            set late [expr {max($late, $error)}]
        }
        lappend points $time $error
    }
    set outside -1
    for {set index [expr {[llength $points] - 2}]} {$index >= 0} {incr index -2} {
        if {[lindex $points [expr {$index + 1}]] > $band} {
            set outside $index
            break
        }
    }
    if {$outside < 0} {
        error "the output never left the band of $band V"
    }
    set result [dict create step $step band $band late $late final $final \
        static [expr {1000 * ($final - $ideal)}]]
    if {$late < $band && $outside + 2 < [llength $points]} {
        lassign [lrange $points $outside [expr {$outside + 3}]] t0 e0 t1 e1
        set entry [expr {$t0 + ($e0 - $band) * ($t1 - $t0) / ($e0 - $e1)}]
        dict set result tsettle [expr {1e9 * ($entry - $tstart)}]
    }
    return $result
}

proc settle::main {folder} {
    set setup [read_setup [file join $folder settle_setup.txt]]
    lassign [read_wave [file join $folder settle_vod.txt]] times values
    set result [figures $setup $times $values]
    puts [format "step %.6g V, band %.4g V, largest error %.4g V over the second half of the phase" \
        [dict get $result step] [dict get $result band] [dict get $result late]]
    if {[dict exists $result tsettle]} {
        puts "tsettle_ns = [format %.6g [dict get $result tsettle]]"
        puts "static_err_mv = [format %.6g [dict get $result static]]"
    } else {
        puts "not settled: the output leaves the band in the second half of the [format %.4g [dict get $setup tamp]] s phase"
    }
}

text::post ota_settle settle::main $argv
