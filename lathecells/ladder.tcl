namespace eval lathecells {}

proc lathecells::ladder_defaults {} {
    return {width 0.35 length 10 units 4 taps 2 dummies 1}
}

proc lathecells::ladder_convert {parameters} {
    convert_keys $parameters {w width width width l length length length nx units units units taps taps dummies dummies}
}

proc lathecells::ladder_dialog {parameters} {
    magic::add_selectlist width "Width (um)" $rules::xres_widths $parameters
    magic::add_entry length "Unit length (um)" $parameters
    magic::add_entry units "Units" $parameters
    magic::add_entry taps "Tap positions (units from T0)" $parameters
    magic::add_entry dummies "Dummies per end" $parameters
}

proc lathecells::ladder_check {parameters} {
    set width [dict get $parameters width]
    if {![string is double -strict $width]} {
        error "ladder: width '$width' is not a number"
    }
    set known {}
    foreach allowed $rules::xres_widths {
        if {abs($width - $allowed) < 1e-9} {
            set known $allowed
        }
    }
    if {$known eq {}} {
        error "ladder: width $width is not one of [join $rules::xres_widths {, }] um"
    }
    dict set parameters width $known

    set parameters [check_lengths ladder $parameters [list length $rules::xres_l_min $rules::xres_l_max]]
    set parameters [check_integers ladder $parameters [list units $rules::ladder_units_min $rules::ladder_units_max \
        dummies 0 $rules::ladder_dummies_max]]

    set taps [dict get $parameters taps]
    set units [dict get $parameters units]
    if {![string is list $taps]} {
        error "ladder: taps '$taps' is not a list of integers"
    }
    set last 0
    set checked {}
    foreach tap $taps {
        if {![regexp {^-?[0-9]+$} $tap]} {
            error "ladder: taps '$taps' is not a list of integers"
        }
        set tap [scan $tap %d]
        if {$tap <= 0 || $tap >= $units} {
            error "ladder: tap $tap is not inside the ladder of $units units (1 to [expr {$units - 1}])"
        }
        if {$tap <= $last} {
            error "ladder: taps '$taps' are not strictly increasing"
        }
        set last $tap
        lappend checked $tap
    }
    dict set parameters taps $checked
    return $parameters
}

# unit positions of the ports T0 ... Tn
proc lathecells::ladder_positions {parameters} {
    return [concat 0 [dict get $parameters taps] [dict get $parameters units]]
}

proc lathecells::ladder_draw {parameters} {
    bbox_reset
    dict with parameters {}
    set head $rules::xpc_extend
    set body [expr {$length - 2 * $rules::xres_marker_over_xpc}]
    set pitch [expr {$width + $rules::xres_space}]
    set count [expr {$units + 2 * $dummies}]
    set ends [dict create bottom [list [expr {-$head}] 0.0] top [list $body [expr {$body + $head}]]]
    set inset $rules::m1_over_mcon_dir

    # units and dummies, each with a contacted head at both ends
    # Metal1 goes down before the contacts, since paint over a contact can take its cut away.
    for {set i 0} {$i < $count} {incr i} {
        set x1 [expr {$i * $pitch}]
        set x2 [expr {$x1 + $width}]
        dict for {end span} $ends {
            lassign $span y1 y2
            rect metal1 $x1 $y1 $x2 $y2
        }
        rect uhrpoly $x1 0 $x2 $body
        dict for {end span} $ends {
            lassign $span y1 y2
            rect xpc $x1 $y1 $x2 $y2
            rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        }
    }

    # series joints, alternating bottom and top
    for {set position 1} {$position < $units} {incr position} {
        set end [expr {$position % 2 ? "top" : "bottom"}]
        lassign [dict get $ends $end] y1 y2
        set x1 [expr {($dummies + $position - 1) * $pitch}]
        rect metal1 $x1 $y1 [expr {$x1 + $pitch + $width}] $y2
    }

    # port labels on the joints and the two end heads
    set port 0
    foreach position [ladder_positions $parameters] {
        set first [expr {$dummies + max($position - 1, 0)}]
        set last [expr {$dummies + min($position, $units - 1)}]
        set end [expr {$position % 2 ? "top" : "bottom"}]
        lassign [dict get $ends $end] y1 y2
        set x1 [expr {$first * $pitch}]
        set x2 [expr {$last * $pitch + $width}]
        port_label T$port metal1 $x1 $y1 $x2 $y2
        incr port
    }

    # p-tap ring, which is also the substrate terminal of every unit
    lassign [bbox] bx1 by1 bx2 by2
    set margin [expr {max($rules::ring_margin, $rules::xres_to_diff)}]
    set inner [list [expr {$bx1 - $margin}] [expr {$by1 - $margin}] [expr {$bx2 + $margin}] [expr {$by2 + $margin}]]
    guard_around ptap {*}$inner $rules::tap_w_min B

    # dummies have both heads on the ring
    if {$dummies > 0} {
        lassign $inner ix1 iy1 ix2 iy2
        set span [expr {($dummies - 1) * $pitch + $width}]
        set right [expr {($count - $dummies) * $pitch}]
        dict for {end range} $ends {
            lassign $range y1 y2
            rect metal1 $ix1 $y1 $span $y2
            rect metal1 $right $y1 $ix2 $y2
        }
    }
}

proc lathecells::ladder_netlist {parameters cell} {
    dict with parameters {}
    set model $rules::xres_model\_[string map {. p} [format %.2f $width]]
    set positions [ladder_positions $parameters]
    set ports {}
    set nodes [dict create]
    set index 0
    foreach position $positions {
        lappend ports T$index
        dict set nodes $position T$index
        incr index
    }
    lappend ports B

    set lines {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set ends {}
        foreach position [list $unit [expr {$unit + 1}]] {
            if {[dict exists $nodes $position]} {
                lappend ends [dict get $nodes $position]
            } else {
                lappend ends n$position
            }
        }
        lappend lines [device_line XR[expr {$unit + 1}] [concat $ends B] $model [dict create l $length]]
    }
    # dummies have both ends and the substrate on the ring
    for {set i 1} {$i <= 2 * $dummies} {incr i} {
        lappend lines [device_line XD$i {B B B} $model [dict create l $length]]
    }
    return [subckt $cell $ports $lines]
}
