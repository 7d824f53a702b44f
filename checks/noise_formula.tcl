set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing size_ota.tcl]
source [file join $root checks spice.tcl]

namespace eval noise_formula {
    variable root $::root
    # devices of the signal path whose channel noise reaches the output undegenerated, each with
    # the name of its instance inside ota_classab; the cascodes and the tail are left out
    variable devices {
        M1 xcore.xm1 pfet_g5v0d10v5 M2 xcore.xm2 pfet_g5v0d10v5
        M7 xcore.xm7 nfet_g5v0d10v5 M8 xcore.xm8 nfet_g5v0d10v5
        M13 xcore.xm13 nfet_g5v0d10v5 M14 xcore.xm14 nfet_g5v0d10v5
    }
    # the coupled bottom sources: the device, its coupling capacitor and its bias resistor, as
    # named in the sizing table; above fp = 1 / (2 pi R (C + Cgg)) the gate follows its input
    variable coupled {
        M13 xcore.xm13 C13 R13
        M14 xcore.xm14 C14 R14
    }
    # MIM capacitance per area
    variable mim_density 2.0e-15
    # every device whose 1/f noise the white part of .noise leaves out
    variable flicker_devices {
        xcore.xm1 pfet_g5v0d10v5 xcore.xm2 pfet_g5v0d10v5 xcore.xm3 pfet_g5v0d10v5 xcore.xm4 pfet_g5v0d10v5
        xcore.xm5 nfet_g5v0d10v5 xcore.xm6 nfet_g5v0d10v5 xcore.xm7 nfet_g5v0d10v5 xcore.xm8 nfet_g5v0d10v5
        xcore.xm13 nfet_g5v0d10v5 xcore.xm14 nfet_g5v0d10v5
        xtail.xm9 pfet_g5v0d10v5 xtail.xm10 pfet_g5v0d10v5
    }
    variable frequency 100e3
    variable limit 0.20
    variable boltzmann 1.380649e-23
}

# the deck: the circuit of the noise testbench, both clocks low and BOOST high, with the
# schematic netlist and a control block that prints the devices' operating points
proc noise_formula::deck {netlist process temp vdd} {
    variable root
    variable devices
    variable flicker_devices
    variable frequency
    set handle [open [file join $root benches ota_noise.spice]]
    set bench [read $handle]
    close $handle
    set start [string first \n $bench]
    set end [string first "\n.control" $bench]
    if {$start < 0 || $end < 0} {
        error "benches/ota_noise.spice has no title line or no .control block"
    }
    set prints {}
    foreach path {xcore.xm1 xcore.xm2} {
        lappend prints "print @m.xdut.$path.msky130_fd_pr__pfet_g5v0d10v5\[gm\]"
    }
    foreach {name path model} $devices {
        foreach value {gm id vds vbs cgg} {
            lappend prints "print @m.xdut.$path.msky130_fd_pr__$model\[$value\]"
        }
    }
    variable coupled
    foreach {name path capacitor resistor} $coupled {
        foreach value {gm cgg} {
            lappend prints "print @m.xdut.$path.msky130_fd_pr__nfet_g5v0d10v5\[$value\]"
        }
    }
    set flicker {}
    foreach {path model} $flicker_devices {
        lappend flicker "onoise.m.xdut.$path.msky130_fd_pr__$model.1overf"
    }
    return [join [list \
        "noise formula check of ota_classab" \
        ".lib [spice::models] $process" \
        ".include $netlist" \
        ".temp $temp" \
        ".param vdd=$vdd" \
        [string range $bench $start $end] \
        ".control" \
        "set num_threads=1" \
        "op" \
        {*}[lsort -unique $prints] \
        "set sqrnoise" \
        "noise v(outp,outn) vin lin 1 $frequency $frequency 1" \
        "setplot noise1" \
        "let gain = onoise_spectrum / inoise_spectrum" \
        "let flicker = [join $flicker { + }]" \
        "print inoise_spectrum" \
        "print gain" \
        "print flicker" \
        ".endc" \
        ".end"] \n]\n
}

# the value printed for a vector, which must appear exactly once
proc noise_formula::value {output name} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+=\s+(\S+)$} [string trim $line] -> key number] && [string equal -nocase $key $name]} {
            lappend found $number
        }
    }
    if {[llength $found] != 1} {
        error "ngspice printed $name [llength $found] times"
    }
    set number [lindex $found 0]
    if {![string is double -strict $number] || [regexp -nocase {nan|inf} $number]} {
        error "ngspice printed $name = $number"
    }
    return $number
}

# excess noise factor of a device, the long-channel 2/3 of the hand formula, or sid_white /
# (4 k T gm) of the gm/ID table at the device's current density and voltages
proc noise_formula::gamma {source table corner l id w vds vsb} {
    variable boltzmann
    if {$source eq "textbook"} {
        return [expr {2.0 / 3.0}]
    }
    set entry [sizing::device $table $corner $l [expr {abs($vds)}] [expr {abs($vsb)}] [expr {abs($id)}] $w]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    return [expr {[dict get $entry sid_white] / (4 * $boltzmann * $kelvin * [dict get $entry gm])}]
}

# widths, lengths and counts of the devices from the sizing table
proc noise_formula::sizes {} {
    variable root
    set handle [open [file join $root sizing ota_sizes.tsv]]
    set text [read $handle]
    close $handle
    set sizes {}
    foreach line [split $text \n] {
        set fields [split $line \t]
        if {[llength $fields] >= 5 && [string is double -strict [lindex $fields 2]]} {
            dict set sizes [lindex $fields 0] [lrange $fields 2 4]
        }
    }
    return $sizes
}

# The body of the kit's res_xhigh_po is a resistor whose value depends on its own voltage, which
# ngspice turns into a behavioural source without thermal noise, so .noise leaves out the noise of
# every such resistor. For a .noise that counts it, each one is replaced by a linear resistor of
# the kit's body and head values at the corner (models_resistors.spice, sky130_fd_pr__res_xhigh_po,
# at zero voltage), whose thermal noise ngspice does give.
proc noise_formula::linear_resistors {netlist path} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set lines {}
    set replaced 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^X(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_0p35\s+L=(\S+)\s+mult=1\s+m=1\s*$} $line -> name a b l]} {
            set weff "(0.35 - 0.056 + 2 * sw_polycd)"
            set body "sw_sky130_fd_pr__res_xhigh_po_rs * ($l - 0.0592) / ($weff - 0.0672 * 0.34)"
            set head "188.2 / ($weff - 0.0672 * 0.34 + 1.41) * sw_poly_head_res"
            lappend lines "R$name $a $b r={$body + 2 * $head} tc1={-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6"
            incr replaced
        } elseif {[regexp -nocase {sky130_fd_pr__res_xhigh_po} $line]} {
            error "a res_xhigh_po line that the check cannot read: $line"
        } else {
            lappend lines $line
        }
    }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $replaced
}

proc noise_formula::check {name netlist folder source {resistors linear}} {
    variable devices
    variable boltzmann
    variable root
    set corners [sizing::read_corners [file join $root signoff ota.limits.toml]]
    if {[catch {sizing::corner $corners $name} corner]} {
        error "there is no corner $name"
    }
    if {![file readable $netlist]} {
        error "netlist $netlist is missing"
    }
    set netlist [file normalize $netlist]
    if {$resistors eq "linear"} {
        # beside the run's folder, which spice::run empties
        file mkdir [file dirname $folder]
        set copy "$folder-linear.spice"
        set replaced [linear_resistors $netlist $copy]
        puts "$replaced res_xhigh_po replaced by linear resistors for .noise"
        set netlist $copy
    }
    dict with corner {}
    set output [spice::run $folder [deck $netlist $process $temp $vdd]]
    set tables [dict create \
        nfet_g5v0d10v5 [gmid::load [file join $root sizing tables nfet_g5v0d10v5.tsv]] \
        pfet_g5v0d10v5 [gmid::load [file join $root sizing tables pfet_g5v0d10v5.tsv]]]
    set sizes [sizes]
    set kelvin [expr {$temp + 273.15}]

    # each device's thermal drain current noise from its own gm
    set total 0.0
    foreach {name path model} $devices {
        set instance "@m.xdut.$path.msky130_fd_pr__$model"
        set gm [value $output "$instance\[gm\]"]
        set id [value $output "$instance\[id\]"]
        set vds [value $output "$instance\[vds\]"]
        set vbs [value $output "$instance\[vbs\]"]
        lassign [dict get $sizes $name] w l
        set factor [gamma $source [dict get $tables $model] $corner $l $id $w $vds $vbs]
        set total [expr {$total + 4 * $boltzmann * $kelvin * $factor * $gm}]
        puts [format "%s gm %.4g S, id %.4g A, gamma %.3f" $name $gm $id $factor]
    }

    # each coupled bottom source adds its bias resistor's noise through the RC divider of its
    # gate, 4 k T R / (1 + (f / fp)^2) at the gate, and its share of the signal, gm H with
    # H = C / (C + Cgg) j (f / fp) / (1 + j f / fp), to the pair's gm
    variable coupled
    variable mim_density
    variable frequency
    set gm1 [expr {([value $output {@m.xdut.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]}] \
        + [value $output {@m.xdut.xcore.xm2.msky130_fd_pr__pfet_g5v0d10v5[gm]}]) / 2.0}]
    set signal_re 0.0
    set signal_im 0.0
    foreach {name path capacitor resistor} $coupled {
        set instance "@m.xdut.$path.msky130_fd_pr__nfet_g5v0d10v5"
        set gm [value $output "$instance\[gm\]"]
        set cgg [expr {abs([value $output "$instance\[cgg\]"])}]
        if {![dict exists $sizes $capacitor] || ![dict exists $sizes $resistor]} {
            error "the sizing table has no $capacitor or $resistor"
        }
        lassign [dict get $sizes $capacitor] side - units
        lassign [dict get $sizes $resistor] width length
        set c [expr {$mim_density * $side * $side * $units}]
        set r [expr {[dict get $sizing::estimate xhigh_sheet] * $length / $width}]
        set fp [expr {1.0 / (2 * acos(-1) * $r * ($c + $cgg))}]
        set x [expr {$frequency / $fp}]
        set k [expr {$c / ($c + $cgg)}]
        set total [expr {$total + $gm * $gm * 4 * $boltzmann * $kelvin * $r / (1 + $x * $x)}]
        # H = k (j x) / (1 + j x) = k (x^2 + j x) / (1 + x^2)
        set signal_re [expr {$signal_re + $gm * $k * $x * $x / (1 + $x * $x) / 2.0}]
        set signal_im [expr {$signal_im + $gm * $k * $x / (1 + $x * $x) / 2.0}]
        puts [format "%s through %s of %.3g Ohm and %s of %.3g F: fp %.4g Hz, coupling %.3f" $name $resistor $r $capacitor $c $fp $k]
    }
    # referred to the differential input through the gm of each side, the pair's mean gm and the
    # mean of the coupled shares
    set gm_signal [expr {hypot($gm1 + $signal_re, $signal_im)}]
    set formula [expr {sqrt($total) / $gm_signal}]
    set gain [value $output gain]
    set flicker [value $output flicker]
    set simulated [expr {sqrt([value $output inoise_spectrum] - $flicker / $gain)}]
    set difference [expr {$formula / $simulated - 1}]
    return [list $formula $simulated $difference]
}

proc noise_formula::verdict {difference limit} {
    if {![string is double -strict $difference] || [regexp -nocase {nan|inf} $difference]} {
        error "the difference is not a number: $difference"
    }
    return [expr {abs($difference) <= $limit ? "PASS" : "FAIL"}]
}

proc noise_formula::main {arguments} {
    variable root
    variable limit
    set options [dict create --corner tt --netlist [file join $root netlist ota_classab.spice] --gamma textbook \
        --work [file join [pwd] build noise_formula] --resistors linear]
    foreach {key value} $arguments {
        if {![dict exists $options $key] || $value eq ""} {
            error "unknown option $key, the options are [dict keys $options]"
        }
        dict set options $key $value
    }
    if {[dict get $options --gamma] ni {table textbook}} {
        error "--gamma is table or textbook"
    }
    if {[dict get $options --resistors] ni {linear kit}} {
        error "--resistors is linear or kit"
    }
    lassign [check [dict get $options --corner] [dict get $options --netlist] \
        [file join [dict get $options --work] [dict get $options --corner]] [dict get $options --gamma] \
        [dict get $options --resistors]] formula simulated difference
    set verdict [verdict $difference $limit]
    puts [format "%s noise formula %s: white floor %.3f nV/rtHz from the gm of M1, M2, M7, M8, M13 and M14 with the %s excess factor and R13 and R14 through their RC dividers, %.3f nV/rtHz from .noise with %s resistors less its 1/f part, %+.1f %%" \
        $verdict [dict get $options --corner] [expr {$formula * 1e9}] [dict get $options --gamma] [expr {$simulated * 1e9}] \
        [dict get $options --resistors] [expr {$difference * 100}]]
    return [expr {$verdict eq "PASS"}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_formula::main $argv} passed]} {
        puts "FAIL noise formula: $passed"
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
