# tclsh checks/placed_devices.tcl SCHEMATIC EXTRACTED
source [file join [file dirname [file normalize [info script]]] node_caps_lib.tcl]

namespace eval placed_devices {
    # widths, areas and lengths agree to this fraction
    variable tolerance 0.001
}

# total MOS width for each type and length, MIM area and resistor length for each model, with
# the dummies left out: a transistor whose drain and source are one net, a MIM whose plates are
# one net and a resistor whose ends are one net
# A diode's gate is on one end, and Magic may name either end the source, so the gate is not
# read. The CMFB's dummy switches MDA and MDB have drain and source on vctrl and are left out
# of both netlists alike.
proc placed_devices::totals {elements} {
    set totals [dict create]
    set dummies 0
    foreach element $elements {
        if {[dict get $element kind] eq "wire"} {
            continue
        }
        set count [dict get $element count]
        switch -- [dict get $element kind] {
            mos {
                lassign [dict get $element nodes] drain gate source
                if {$drain eq $source} {
                    incr dummies
                    continue
                }
                node_caps::add totals [format "%s l=%.3f" [dict get $element type] [dict get $element l]] \
                    [expr {$count * [dict get $element w]}]
            }
            mim {
                lassign [dict get $element nodes] top bottom
                if {$top eq $bottom} {
                    incr dummies
                    continue
                }
                node_caps::add totals mim [expr {$count * [dict get $element w] * [dict get $element l]}]
            }
            resistor {
                lassign [dict get $element nodes] one two
                if {$one eq $two} {
                    incr dummies
                    continue
                }
                node_caps::add totals [dict get $element model] [expr {$count * [dict get $element l]}]
            }
        }
    }
    return [list $totals $dummies]
}

# one line for each kind of device and whether the two netlists agree
proc placed_devices::compare {schematic extracted} {
    variable tolerance
    lassign [totals [dict get [node_caps::flatten $schematic] elements]] drawn drawn_dummies
    lassign [totals [dict get [node_caps::flatten $extracted] elements]] placed dummies
    set lines {}
    set failed 0
    foreach key [lsort -unique [concat [dict keys $drawn] [dict keys $placed]]] {
        set a [expr {[dict exists $drawn $key] ? [dict get $drawn $key] : 0.0}]
        set b [expr {[dict exists $placed $key] ? [dict get $placed $key] : 0.0}]
        set ok [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
        if {!$ok} {
            incr failed
        }
        lappend lines [format "%s %-30s schematic %12.3f placed %12.3f" [expr {$ok ? "agree" : "DIFFER"}] $key $a $b]
    }
    lappend lines "dummies left out: $drawn_dummies of the schematic, $dummies of the layout"
    return [list $failed $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/placed_devices.tcl SCHEMATIC EXTRACTED"
        exit 2
    }
    if {[catch {placed_devices::compare {*}$argv} result]} {
        puts "placed devices FAIL: $result"
        exit 1
    }
    lassign $result failed lines
    puts [join $lines \n]
    if {$failed} {
        puts "placed devices FAIL: $failed kinds of device differ"
        exit 1
    }
    puts "placed devices PASS: every kind of device agrees"
}
