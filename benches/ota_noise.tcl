source [file join [file dirname [file dirname [file normalize [info script]]]] checks text.tcl]

namespace eval noise {
    variable spot 1e5
    variable floor_limit 1e6
    variable negative_limit 0.01
    variable modes {high low}
    variable cm_bound_mv 5
}

# the vectors of an ascii raw file of a noise spectrum, as a dict of name and values
proc noise::read_spectrum {path} {
    if {![file readable $path]} {
        error "no spectrum $path"
    }
    set text [text::slurp $path]

    set marker [string first "\nValues:\n" $text]
    if {$marker < 0} {
        error "$path has no values"
    }
    set header [split [string range $text 0 $marker] \n]
    set body [string range $text [expr {$marker + 9}] end]
    set variables -1
    set points -1
    set plot ""
    set names {}
    set listing 0
    foreach line $header {
        if {$listing} {
            if {[string trim $line] ne ""} {
                lappend names [lindex $line 1]
            }
            continue
        }
        regexp {^Plotname: (.*)$} $line -> plot
        regexp {^No\. Variables: (\d+)$} $line -> variables
        regexp {^No\. Points: (\d+)$} $line -> points
        if {$line eq "Variables:"} {
            set listing 1
        }
    }
    if {![string match "Noise Spectral Density*" $plot]} {
        error "$path holds the plot '$plot', not a noise spectrum"
    }
    if {$variables != [llength $names] || $points < 2 || [lindex $names 0] ne "frequency"} {
        error "$path lists [llength $names] vectors against $variables and $points points"
    }

    # each point is its index followed by one value of every vector
    set tokens [regexp -all -inline {\S+} $body]
    if {[llength $tokens] != $points * ($variables + 1)} {
        error "$path holds [llength $tokens] numbers, not $points points of $variables vectors"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens $position] ne $point} {
            error "$path has point [lindex $tokens $position] where $point belongs"
        }
        incr position
        foreach name $names {
            set value [lindex $tokens $position]
            if {![text::number $value]} {
                error "$path has '$value' in $name at point $point"
            }
            dict lappend columns $name [expr {double($value)}]
            incr position
        }
    }
    foreach name {inoise_spectrum onoise_spectrum} {
        if {![dict exists $columns $name]} {
            error "$path has no $name"
        }
    }
    return $columns
}

# the contributions of single noise generators
# ngspice lists each device's total and then its generators under longer names (onoise_r1 and
# onoise_r1_thermal, onoise.m.x1.m1 and onoise.m.x1.m1.id), so a name that begins another is a total.
proc noise::generators {columns} {
    set names [lsearch -all -inline -regexp [dict keys $columns] {^onoise[._]}]
    set names [lsearch -all -inline -exact -not $names onoise_spectrum]
    set totals [dict create]
    foreach name $names {
        foreach index [regexp -all -indices -inline {[._]} $name] {
            set prefix [string range $name 0 [expr {[lindex $index 0] - 1}]]
            if {$prefix ne "onoise" && [dict exists $columns $prefix]} {
                dict set totals $prefix 1
            }
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $totals $name]} {
            lappend result $name
        }
    }
    return $result
}

# the figures of one mode: density at the spot frequency, negative share and 1/f corner
proc noise::figures {columns} {
    variable spot
    variable floor_limit
    set frequency [dict get $columns frequency]
    set input [dict get $columns inoise_spectrum]

    set at -1
    foreach value $frequency {
        incr at
        if {abs($value - $spot) <= 1e-6 * $spot} {
            break
        }
    }
    if {abs([lindex $frequency $at] - $spot) > 1e-6 * $spot} {
        error "the spectrum has no point at $spot Hz"
    }

    # negative generator contributions against the total output noise power
    set total [lindex [dict get $columns onoise_spectrum] $at]
    set sum 0.0
    set magnitude 0.0
    set negative 0.0
    foreach name [generators $columns] {
        set value [lindex [dict get $columns $name] $at]
        set sum [expr {$sum + $value}]
        set magnitude [expr {$magnitude + abs($value)}]
        if {$value < 0} {
            set negative [expr {$negative - $value}]
        }
    }
    if {$magnitude == 0 || abs($sum - $total) > 1e-6 * $magnitude} {
        error "the generator contributions sum to $sum, not to the output noise $total"
    }
    set share [expr {$total > 0 ? $negative / $total : Inf}]
    set density [lindex $input $at]
    set nv [expr {$density > 0 ? sqrt($density) * 1e9 : 0.0}]

    # The white floor is the least input-referred power density up to 1 MHz. The corner is the
    # highest frequency below the floor's where the density is twice the floor, that is where the
    # 1/f part equals the floor, interpolated between points on logarithmic scales.
    set corner ""
    set least -1
    for {set index 0} {$index < [llength $frequency] && [lindex $frequency $index] <= $floor_limit} {incr index} {
        if {$least < 0 || [lindex $input $index] < [lindex $input $least]} {
            set least $index
        }
    }
    set floor [lindex $input $least]
    if {$floor > 0} {
        for {set index [expr {$least - 1}]} {$index >= 0} {incr index -1} {
            if {[lindex $input $index] >= 2 * $floor} {
                set f0 [lindex $frequency $index]
                set f1 [lindex $frequency [expr {$index + 1}]]
                set s0 [lindex $input $index]
                set s1 [lindex $input [expr {$index + 1}]]
                set corner [expr {exp(log($f0) + log(2 * $floor / $s0) * log($f1 / $f0) / log($s1 / $s0))}]
                break
            }
        }
    }
    return [dict create nv $nv share $share corner $corner]
}

# the common-mode error of one mode's operating point, in mV, from the file the deck writes
proc noise::read_cm {path} {
    if {![file readable $path]} {
        error "no operating point $path"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    if {![regexp {^cm_op_mv = (\S+)$} $text -> value] || ![text::number $value]} {
        error "$path holds '$text', not one line cm_op_mv = NUMBER"
    }
    return [expr {double($value)}]
}

proc noise::main {folder} {
    variable modes
    variable negative_limit
    variable cm_bound_mv

    # the common-mode error of both operating points, the larger with its sign
    set cm_op_mv 0.0
    foreach mode $modes {
        set value [read_cm [file join $folder cm_op_$mode.txt]]
        if {abs($value) > abs($cm_op_mv)} {
            set cm_op_mv $value
        }
    }
    set results [dict create]
    foreach mode $modes {
        dict set results $mode [figures [read_spectrum [file join $folder noise_boost_$mode.raw]]]
    }

    # figures read about another operating point than the block's are not printed
    puts "cm_op_mv = [format %.6g $cm_op_mv]"
    if {abs($cm_op_mv) > $cm_bound_mv} {
        puts "the output common mode is [format %.4g $cm_op_mv] mV from VCM at the operating point, more than $cm_bound_mv mV, so no figure is printed"
        return
    }

    set tripped 0
    set nv 0.0
    set corners {}
    foreach mode $modes {
        set result [dict get $results $mode]
        set corner [dict get $result corner]
        set share [dict get $result share]
        puts [format "boost %s: %.4g nV/rtHz at 100 kHz, negative contributions %s of the noise power, 1/f corner %s" \
            $mode [dict get $result nv] [expr {$share == Inf ? "above all" : [format "%.3g %%" [expr {100 * $share}]]}] \
            [expr {$corner eq "" ? "not found" : [format "%.4g kHz" [expr {$corner / 1e3}]]}]]
        if {$share > $negative_limit} {
            set tripped 1
        }
        set nv [expr {max($nv, [dict get $result nv])}]
        lappend corners $corner
    }

    # a tripped guard prints 0, which fails the noise row
    puts "vn100k_nv = [expr {$tripped ? 0 : [format %.6g $nv]}]"
    if {"" ni $corners} {
        puts "fc_khz = [format %.6g [expr {[tcl::mathfunc::max {*}$corners] / 1e3}]]"
    }
}

text::post ota_noise noise::main $argv
