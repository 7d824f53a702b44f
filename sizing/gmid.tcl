set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing lookup.tcl]

namespace eval gmid {
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable processes {tt ss ff}
    variable temps {-40 27 125}
    variable lengths {0.5 1 2 4}
    variable vsb_values {0 0.8 1.6}
    variable vds_values {0.3 1.0}
    variable vgs_first 0.20
    variable vgs_step 0.05
    variable vgs_count 41
    variable width 10
    variable frequency 100e3
    variable generator "tclsh sizing/gmid.tcl"
}

proc gmid::vgs_values {} {
    variable vgs_first
    variable vgs_step
    variable vgs_count
    set values {}
    for {set index 0} {$index < $vgs_count} {incr index} {
        lappend values [format %.2f [expr {$vgs_first + $index * $vgs_step}]]
    }
    return $values
}

# four significant digits, with a short exponent
proc gmid::number {value} {
    set text [format %.4g $value]
    regsub {e\+?(-?)0*([0-9])} $text {e\1\2} text
    return $text
}

proc gmid::models {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; run through make, which sets it"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

proc gmid::slice_name {device process temp l} {
    return ${device}_${process}_${temp}_$l
}

# sweep deck of one slice
# The pfet has its source at the top, so its voltages are negative and the body is above the source.
proc gmid::deck {device process temp l} {
    variable vsb_values
    variable vds_values
    variable width
    variable frequency
    set sign [expr {[string match pfet* $device] ? -1 : 1}]
    set instance m.xm1.msky130_fd_pr__$device
    set lines [list "gm/ID sweep of sky130_fd_pr__$device, $process, $temp C, l $l um" \
        ".lib [models] $process" ".temp $temp" ".options seed=1" "" \
        "vd d 0 dc 0" "vg g 0 dc 0 ac 1" "vs s 0 0" "vb b 0 0" \
        "* drain current as a voltage, for the noise analysis" "hout out 0 vd 1" \
        "xm1 d g s b sky130_fd_pr__$device w=$width l=$l nf=1" "" \
        ".control" "set num_threads=1" "set sqrnoise"]
    foreach vsb $vsb_values {
        lappend lines "alter vb dc = [expr {-$sign * $vsb}]"
        foreach vds $vds_values {
            lappend lines "alter vd dc = [expr {$sign * $vds}]"
            foreach vgs [vgs_values] {
                lappend lines "alter vg dc = [expr {$sign * $vgs}]" "op"
                set values {}
                foreach name {id gm gds vth cgg cgso cgdo cdd capbd} {
                    lappend lines "let $name = @$instance\[$name\]"
                    lappend values "\$&$name"
                }
                lappend lines "echo \"op $vsb $vds $vgs [join $values { }]\"" \
                    "noise v(out) vg lin 1 $frequency $frequency 1" \
                    "let flicker = onoise.$instance.1overf" \
                    "let white = onoise_spectrum - flicker" \
                    "echo \"noise $vsb $vds $vgs \$&white \$&flicker\"" \
                    "destroy all"
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# table rows of one slice from the ngspice output
proc gmid::rows {device process temp l output} {
    variable vsb_values
    variable vds_values
    variable width
    set name [slice_name $device $process $temp $l]
    foreach line [split $output \n] {
        if {[regexp -nocase {\yerror\y|aborted|singular|timestep too small} $line]} {
            error "$name: ngspice reported: [string trim $line]"
        }
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {$kind ni {op noise}} {
            continue
        }
        set key [lrange $words 1 3]
        set values [lrange $words 4 end]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$name: not a number in: $line"
            }
        }
        if {($kind eq "op" && [llength $values] != 9) || ($kind eq "noise" && [llength $values] != 2)} {
            error "$name: short line: $line"
        }
        if {[info exists points($kind,$key)]} {
            error "$name: point $key printed twice"
        }
        set points($kind,$key) $values
    }
    set rows {}
    foreach vsb $vsb_values {
        foreach vds $vds_values {
            foreach vgs [vgs_values] {
                set key [list $vsb $vds $vgs]
                foreach kind {op noise} {
                    if {![info exists points($kind,$key)]} {
                        error "$name: no $kind row at vsb $vsb vds $vds vgs $vgs"
                    }
                }
                lassign $points(op,$key) id gm gds vth cgg cgso cgdo cdd capbd
                lassign $points(noise,$key) white flicker
                set id [expr {abs($id)}]
                set gm [expr {abs($gm)}]
                # the gate and drain capacitances as an ac run sees them, overlap and junction included
                set gate [expr {abs($cgg) + abs($cgso) + abs($cgdo)}]
                set drain [expr {abs($cdd) + abs($cgdo) + abs($capbd)}]
                set row [list $process $temp $l $vgs $vds $vsb]
                foreach value [list [expr {$id / $width}] [expr {$gm / $id}] [expr {$gm / abs($gds)}] \
                                   [expr {$gm / (2 * acos(-1) * $gate)}] [expr {$gate / $width}] \
                                   [expr {$drain / $width}] [expr {abs($vth)}] $white $flicker] {
                    lappend row [number $value]
                }
                lappend rows [join $row \t]
            }
        }
    }
    return $rows
}

proc gmid::processors {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# every slice in its own folder, at most nproc ngspice runs at once; the rows of each slice
proc gmid::run {slices work} {
    variable running
    variable outputs
    variable failures
    variable seconds
    set running 0
    file mkdir $work
    set failures {}
    array unset outputs
    array unset seconds
    set limit [processors]
    set queue $slices
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $limit} {
            set queue [lassign $queue slice]
            start $slice $work
        }
        if {$running} {
            vwait ::gmid::running
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set result {}
    set times [open [file join $work times.txt] w]
    foreach slice $slices {
        set folder [file join $work [slice_name {*}$slice]]
        set handle [open [file join $folder ngspice.out] w]
        puts -nonewline $handle $outputs($slice)
        close $handle
        puts $times [format "%s %.1f" [slice_name {*}$slice] $seconds($slice)]
        dict set result $slice [rows {*}$slice $outputs($slice)]
    }
    close $times
    return $result
}

proc gmid::start {slice work} {
    variable running
    variable outputs
    variable failures
    variable started
    set folder [file join $work [slice_name {*}$slice]]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.spice] w]
    puts -nonewline $handle [deck {*}$slice]
    close $handle

    # the child inherits the working folder at the open
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b deck.spice < /dev/null 2>@1] r} channel]
    cd $here
    if {$status} {
        lappend failures "[slice_name {*}$slice]: ngspice did not start: $channel"
        return
    }
    set outputs($slice) ""
    set started($slice) [clock milliseconds]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list gmid::collect $slice $channel]
    incr running
}

proc gmid::collect {slice channel} {
    variable running
    variable outputs
    variable failures
    variable started
    variable seconds
    append outputs($slice) [read $channel]
    if {![eof $channel]} {
        return
    }
    set seconds($slice) [expr {([clock milliseconds] - $started($slice)) / 1000.0}]
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            lappend failures "[slice_name {*}$slice]: ngspice exited with status [lindex $code 2]"
        } else {
            lappend failures "[slice_name {*}$slice]: $message"
        }
    }
    incr running -1
}

proc gmid::write_table {path rows} {
    variable generator
    variable columns
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# generated by $generator, do not edit"
    puts $handle [join $columns \t]
    foreach row $rows {
        puts $handle $row
    }
    close $handle
}

proc gmid::usage {} {
    return "usage: tclsh sizing/gmid.tcl ?--work FOLDER?\n\
       tclsh sizing/gmid.tcl --slice DEVICE PROCESS TEMP L --out FILE ?--work FOLDER?"
}

proc gmid::main {arguments} {
    variable devices
    variable processes
    variable temps
    variable lengths
    global root
    set work [file join $root build gmid]
    set slice {}
    set out ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --slice {
                if {[llength $arguments] < 4} {
                    error [usage]
                }
                set slice [lrange $arguments 0 3]
                set arguments [lrange $arguments 4 end]
            }
            --out {
                set arguments [lassign $arguments out]
            }
            --work {
                set arguments [lassign $arguments work]
            }
            default {
                error "unknown argument $option\n[usage]"
            }
        }
    }
    set work [file normalize $work]

    # one slice
    if {[llength $slice]} {
        lassign $slice device process temp l
        foreach {name value grid} [list device $device $devices process $process $processes \
                                       temp $temp $temps l $l $lengths] {
            if {$value ni $grid} {
                error "$name $value is not one of [join $grid {, }]"
            }
        }
        if {$out eq ""} {
            error "--slice needs --out FILE\n[usage]"
        }
        set result [run [list $slice] $work]
        write_table $out [dict get $result $slice]
        puts "gmid: [llength [dict get $result $slice]] rows of [slice_name {*}$slice] in $out"
        return
    }
    if {$out ne ""} {
        error "--out belongs to --slice\n[usage]"
    }

    # both tables
    set start [clock milliseconds]
    set slices {}
    foreach device $devices {
        foreach process $processes {
            foreach temp $temps {
                foreach l $lengths {
                    lappend slices [list $device $process $temp $l]
                }
            }
        }
    }
    set result [run $slices $work]
    foreach device $devices {
        set rows {}
        foreach slice $slices {
            if {[lindex $slice 0] eq $device} {
                lappend rows {*}[dict get $result $slice]
            }
        }
        set path [file join $root sizing tables $device.tsv]
        write_table $path $rows
        # the reader holds the grid complete
        load $path
        puts "gmid: [llength $rows] rows in $path, [file size $path] bytes"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "gmid: %d decks in %.1f s on %d processors" [llength $slices] $seconds [processors]]
}

if {[catch {gmid::main $argv} message]} {
    puts stderr "gmid: $message"
    exit 1
}
