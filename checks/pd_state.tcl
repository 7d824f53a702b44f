# tclsh checks/pd_state.tcl [--corner NAME ...] [--netlist PATH] [--bound AMPERES] [--move VOLTS]
# The power-down state of ota_classab in .op at each corner: no device or resistor carries more
# than the bound, and no node floats.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing size_ota.tcl]
source [file join $root checks spice.tcl]
source [file join $root checks text.tcl]

namespace eval pd_state {
    variable root $::root
    variable variants {plain gmin low high}
}

# A device fully on with no current to carry (the input pair in power-down: about 0.1 S) reads
# its conductance times the error of its node voltages, which reached 93 nA at ss_cold with
# ngspice's defaults (reltol 1e-3, vntol 1 uV); with reltol 1e-6 and vntol 0.1 nV the device of
# tests/cases/pd/on_switch.spice reads 4.8 pA in place of 3.5 nA at ss_hot.
# The deck holds PD high with the clocks in one phase, BOOST high, the inputs at VCM and IBIAS
# left to the block, as the bias generator of the interface stops with PD. The variant finds
# the operating point again with gmin a thousand times smaller or from nodesets at each rail.
proc pd_state::deck {netlist process temp vdd variant nodes} {
    set lines [list "power-down state of ota_classab, $variant" \
        ".lib [spice::models] $process" \
        ".include $netlist" \
        ".temp $temp" \
        "Vdd vdd 0 $vdd" \
        "Vcm vcm 0 1.2" \
        "Vpd pd 0 $vdd" \
        "Vphi1 phi1 0 $vdd" \
        "Vphi2 phi2 0 0" \
        "Vboost boost 0 $vdd" \
        "Vinp inp vcm 0" \
        "Vinn inn vcm 0" \
        "Xdut vdd 0 inp inn outp outn vcm ibias phi1 phi2 boost pd ota_classab" \
        ".options savecurrents reltol=1e-6 vntol=1e-10"]
    switch -- $variant {
        plain {}
        gmin {lappend lines ".options gmin=1e-15"}
        low - high {
            set level [expr {$variant eq "low" ? 0 : $vdd}]
            foreach node $nodes {
                lappend lines ".nodeset v($node)=$level"
            }
        }
        default {error "no variant $variant"}
    }
    lappend lines ".control" "set num_threads=1" "op" "print all" ".endc" ".end"
    return "[join $lines \n]\n"
}

# the node voltages and device currents that print all gave, as two dicts
proc pd_state::parse {output} {
    set nodes [dict create]
    set currents [dict create]
    set printed 0
    foreach line [split $output \n] {
        set line [string trim $line]
        if {![regexp {^(\S+) = (.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {[regexp {^@(\S+)\[(id|i)\]$} $name -> device]} {
            if {[string index $device 0] eq "c"} {
                continue
            }
            if {![text::number $value]} {
                error "the current of $device reads '$value'"
            }
            dict set currents $device $value
            incr printed
        } elseif {[string index $name 0] eq "@"} {
            continue
        } elseif {[string match *#branch $name]} {
            if {![text::number $value]} {
                error "the branch current $name reads '$value'"
            }
            dict set currents $name $value
        } else {
            if {![text::number $value]} {
                error "the node $name reads '$value'"
            }
            dict set nodes $name $value
        }
    }
    if {[dict size $nodes] == 0 || $printed == 0} {
        error "the operating point printed [dict size $nodes] nodes and $printed device currents"
    }
    return [list $nodes $currents]
}

# the device of the largest current, and that current, leaving out the sources' branches
proc pd_state::largest {currents} {
    set largest [list "" 0.0]
    dict for {device current} $currents {
        if {![string match *#branch $device] && abs($current) > abs([lindex $largest 1])} {
            set largest [list $device $current]
        }
    }
    return $largest
}

# the findings at one corner, as a dict with the largest device current, the supply current,
# the largest move of a node and the lists of conducting devices and floating nodes
proc pd_state::check {netlist corner folder bound move} {
    variable variants
    dict with corner {}
    set results [dict create]
    set settable {}
    foreach variant $variants {
        set output [spice::run [file join $folder $variant] [deck $netlist $process $temp $vdd $variant $settable]]
        dict set results $variant [parse $output]
        if {$variant eq "plain"} {
            set settable [lsearch -all -inline -not -glob [dict keys [lindex [dict get $results plain] 0]] *#*]
        }
    }
    lassign [dict get $results plain] nodes currents

    set largest [largest $currents]
    set conducting {}
    dict for {device current} $currents {
        if {![string match *#branch $device] && abs($current) > $bound} {
            lappend conducting $device $current
        }
    }

    set floating {}
    set moved [list "" 0.0 ""]
    dict for {node value} $nodes {
        foreach variant [lrange $variants 1 end] {
            set other [lindex [dict get $results $variant] 0]
            if {![dict exists $other $node]} {
                error "the node $node is missing from the $variant run"
            }
            set shift [expr {[dict get $other $node] - $value}]
            if {abs($shift) > abs([lindex $moved 1])} {
                set moved [list $node $shift $variant]
            }
            if {abs($shift) > $move} {
                lappend floating $node $variant $shift
            }
        }
    }
    if {![dict exists $currents vdd#branch]} {
        error "the operating point printed no supply current"
    }
    return [dict create largest $largest supply [expr {-[dict get $currents vdd#branch]}] moved $moved \
        conducting $conducting floating $floating]
}

proc pd_state::main {arguments} {
    variable root
    set options [dict create --netlist [file join $root netlist ota_classab.spice] --bound 10e-9 --move 0.01 \
        --work [file join $root build pd_state]]
    set corners {}
    foreach {key value} $arguments {
        if {$key eq "--corner"} {
            lappend corners $value
        } elseif {[dict exists $options $key]} {
            dict set options $key $value
        } else {
            error "unknown option $key"
        }
    }
    set table [sizing::read_corners [file join $root signoff ota.limits.toml]]
    if {![llength $corners]} {
        set corners [lmap entry $table {dict get $entry name}]
    }
    if {![file readable [dict get $options --netlist]]} {
        error "no netlist [dict get $options --netlist]"
    }
    set failed 0
    foreach name $corners {
        if {[catch {sizing::corner $table $name} corner]} {
            error "there is no corner $name"
        }
        set result [check [file normalize [dict get $options --netlist]] $corner [file join [dict get $options --work] $name] \
            [dict get $options --bound] [dict get $options --move]]
        lassign [dict get $result largest] device current
        lassign [dict get $result moved] node shift variant
        puts [format "%s: supply %.3g A, largest device current %.3g A in %s, largest move %.3g V at %s (%s)" \
            $name [dict get $result supply] $current $device $shift $node $variant]
        foreach {device current} [dict get $result conducting] {
            puts "$name: $device carries [format %.3g $current] A, more than [dict get $options --bound] A"
            set failed 1
        }
        foreach {node variant shift} [dict get $result floating] {
            puts "$name: $node floats, it moves by [format %.3g $shift] V in the $variant run"
            set failed 1
        }
    }
    puts [expr {$failed ? "power-down state: fail" : "power-down state: pass"}]
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pd_state::main $argv} failed]} {
        puts stderr "pd_state: $failed"
        exit 1
    }
    exit $failed
}
