namespace eval lathecells {}

proc lathecells::stack_defaults {} {
    return {device n w 1 l 4 series 2 parallel 2 dummies 1 ring 1}
}

proc lathecells::stack_convert {parameters} {
    convert_keys $parameters {device device w w l l nf parallel series series parallel parallel dummies dummies ring ring}
}

proc lathecells::stack_dialog {parameters} {
    magic::add_selectlist device "Device" {n p} $parameters
    magic::add_entry w "Finger width (um)" $parameters
    magic::add_entry l "Length (um)" $parameters
    magic::add_entry series "Levels in series" $parameters
    magic::add_entry parallel "Fingers per level" $parameters
    magic::add_entry dummies "Dummy fingers per end" $parameters
    magic::add_checkbox ring "Guard ring" $parameters
}

proc lathecells::stack_check {parameters} {
    set device [dict get $parameters device]
    if {$device ni {n p}} {
        error "stack: device '$device' is not n or p"
    }
    set parameters [check_lengths stack $parameters [list w $rules::w_min $rules::w_max l $rules::l_min $rules::l_max]]
    set parameters [check_integers stack $parameters [list series 1 $rules::stack_series_max \
        parallel 1 $rules::stack_parallel_max dummies 0 $rules::stack_dummies_max ring 0 1]]
    return $parameters
}

# kind (D for a dummy, F for a finger) and left edge of each diffusion strip, and the x of the
# gate contacts, G right of the fingers and those of the dummies outside each end
proc lathecells::stack_columns {parameters} {
    dict with parameters {}
    set pitch [expr {$w + $rules::diff_space}]
    set clear [dict get $rules::polyc_to_diff $device]
    set contact [expr {$clear + $rules::polyc_w / 2.0}]
    # the G contacts sit between the fingers and the right dummies, so the dummies stand as far off at both ends
    set gap [expr {$clear + $rules::polyc_w + $rules::poly_over_polyc_dir + $rules::poly_space + $rules::poly_endcap}]
    set strips {}
    set x 0.0
    for {set i 0} {$i < $dummies} {incr i} {
        lappend strips D $x
        set x [expr {$x + $pitch}]
    }
    if {$dummies} {
        set x [expr {$x - $rules::diff_space + $gap}]
    }
    for {set i 0} {$i < $parallel} {incr i} {
        lappend strips F $x
        set x [expr {$x + $pitch}]
    }
    set right [expr {$x - $rules::diff_space}]
    set x [expr {$right + $gap}]
    for {set i 0} {$i < $dummies} {incr i} {
        lappend strips D $x
        set x [expr {$x + $pitch}]
    }
    set contacts [dict create G [expr {$right + $contact}]]
    if {$dummies} {
        dict set contacts left [expr {-$contact}]
        dict set contacts right [expr {$x - $rules::diff_space + $contact}]
    }
    return [list $strips $contacts]
}

# levels of each band of diffusion between tap strips
# A band is at most as tall as keeps its diffusion within latch-up reach of the taps above and
# below it. Only a ring around a narrow array reaches every diffusion from its sides instead.
proc lathecells::stack_bands {parameters} {
    dict with parameters {}
    set strips [lindex [stack_columns $parameters] 0]
    set width [expr {[lindex $strips end] + $w}]
    set outside [expr {[dict get $rules::polyc_to_diff $device] + $rules::polyc_w + $rules::poly_over_polyc_dir}]
    set reach [expr {$rules::tap_reach - $rules::ring_margin}]
    if {$ring && $width / 2.0 + $outside <= $reach} {
        return [list $series]
    }
    set row [expr {2 * $rules::diffc_to_gate + $rules::diffc_w}]
    set most [expr {max(1, int(floor((2 * $reach - $row) / ($l + $row) + 1e-9)))}]
    set count [expr {($series + $most - 1) / $most}]
    set bands {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bands [expr {$series / $count + ($i < $series % $count)}]
    }
    return $bands
}

# contact rows of each node, gate of each level, diffusion of each band and tap strips between
# the bands, from T0 at the top downwards
proc lathecells::stack_rows {parameters} {
    dict with parameters {}
    set row [expr {2 * $rules::diffc_to_gate + $rules::diffc_w}]
    set gap [dict get $rules::diff_to_tap $device]
    if {$device eq "n"} {
        # A p-tap cuts the tip implant of 5 V n-diffusion, and the pieces on either side of a tap
        # strip must still keep the implant's spacing.
        set implant [expr {($rules::hvntm_space + 2 * $rules::hvntm_over_diff - $rules::tap_w_min) / 2.0}]
        set gap [expr {max($gap, $implant)}]
    }
    set rows [dict create]
    set gates [dict create]
    set diffusion {}
    set taps {}
    set node 0
    set y 0.0
    foreach levels [stack_bands $parameters] {
        set top $y
        dict lappend rows $node [expr {$y - $row / 2.0}]
        set y [expr {$y - $row}]
        for {set i 0} {$i < $levels} {incr i} {
            incr node
            dict set gates $node [list [expr {$y - $l}] $y]
            set y [expr {$y - $l}]
            dict lappend rows $node [expr {$y - $row / 2.0}]
            set y [expr {$y - $row}]
        }
        lappend diffusion [list $y $top]
        if {$node < $series} {
            set y [expr {$y - $gap}]
            lappend taps [list [expr {$y - $rules::tap_w_min}] $y]
            set y [expr {$y - $rules::tap_w_min - $gap}]
        }
    }
    return [dict create rows $rows gates $gates diffusion $diffusion taps $taps]
}

# one poly contact with its local interconnect and mcon, in a gate from y1 to y2
# The centre is put on the grid, because a contact centred between grid points is drawn a step short.
proc lathecells::stack_gate_contact {x y1 y2} {
    set half [expr {$rules::polyc_w / 2.0}]
    set y [expr {round(($y1 + $y2) / 2.0 * $rules::scale) / double($rules::scale)}]
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect locali [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# poly of one level over the strips from x1 to x2, gates on the strips and poly between them
proc lathecells::stack_gate_run {device strips x1 x2 y1 y2} {
    set gate [dict get $rules::gate_type $device]
    set x $x1
    foreach {left right} $strips {
        rect poly $x $y1 $left $y2
        rect $gate $left $y1 $right $y2
        set x $right
    }
    rect poly $x $y1 $x2 $y2
}

proc lathecells::stack_draw {parameters} {
    bbox_reset
    dict with parameters {}
    lassign [stack_columns $parameters] strips contacts
    set places [stack_rows $parameters]
    set rows [dict get $places rows]
    set gates [dict get $places gates]
    set diff [dict get $rules::diff_type $device]
    set diffc [dict get $rules::diffc_type $device]
    set half [expr {$rules::diffc_w / 2.0}]
    set strap [expr {$half + $rules::m1_over_mcon}]
    set endcap $rules::poly_endcap
    set poly_end [expr {$rules::polyc_w / 2.0 + $rules::poly_over_polyc_dir}]
    set metal_end [expr {$rules::polyc_w / 2.0 + $rules::m1_over_mcon}]

    # the strips of each end and of the fingers
    set ends {left {} fingers {} right {}}
    set side left
    foreach {kind x} $strips {
        if {$kind eq "F"} {
            set side fingers
        } elseif {$side eq "fingers"} {
            set side right
        }
        dict lappend ends $side $x [expr {$x + $w}]
    }
    set fingers [dict get $ends fingers]
    set first [lindex $fingers 0]
    set last [lindex $fingers end]

    # diffusion of every strip in each band, with a contact across the strip in every row
    foreach {kind x} $strips {
        set x2 [expr {$x + $w}]
        foreach band [dict get $places diffusion] {
            lassign $band y1 y2
            rect $diff $x $y1 $x2 $y2
        }
        foreach node [dict keys $rows] {
            foreach y [dict get $rows $node] {
                set cx1 [expr {$x + $rules::diff_over_diffc}]
                set cx2 [expr {$x2 - $rules::diff_over_diffc}]
                rect $diffc $cx1 [expr {$y - $half}] $cx2 [expr {$y + $half}]
                rect locali [expr {$cx1 - $rules::li_over_contact_dir}] [expr {$y - $half}] \
                    [expr {$cx2 + $rules::li_over_contact_dir}] [expr {$y + $half}]
                rect mcon $cx1 [expr {$y - $half}] $cx2 [expr {$y + $half}]
            }
        }
    }

    # gates of each level, run to the G contact right of the fingers
    set xg [dict get $contacts G]
    dict for {level span} $gates {
        lassign $span y1 y2
        stack_gate_run $device $fingers [expr {$first - $endcap}] [expr {$xg + $poly_end}] $y1 $y2
        stack_gate_contact $xg $y1 $y2
    }

    # dummy gates are run to a contact outside their end and tied to B there, like their diffusion
    if {$dummies} {
        set left [dict get $ends left]
        set right [dict get $ends right]
        set xl [dict get $contacts left]
        set xr [dict get $contacts right]
        dict for {level span} $gates {
            lassign $span y1 y2
            stack_gate_run $device $left [expr {$xl - $poly_end}] [expr {[lindex $left end] + $endcap}] $y1 $y2
            stack_gate_run $device $right [expr {[lindex $right 0] - $endcap}] [expr {$xr + $poly_end}] $y1 $y2
            stack_gate_contact $xl $y1 $y2
            stack_gate_contact $xr $y1 $y2
        }
    }

    # metal1 strap of each node across the fingers, over both rows where a tap strip splits it
    set straps [dict create]
    dict for {node ys} $rows {
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $strap}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $strap}]
        rect metal1 $first $y1 $last $y2
        dict set straps $node [list $first $y1 $last $y2]
    }

    # G on a metal1 column over every gate contact
    set ys [concat {*}[dict values $gates]]
    set column [list [expr {$xg - $metal_end}] [tcl::mathfunc::min {*}$ys] \
                     [expr {$xg + $metal_end}] [tcl::mathfunc::max {*}$ys]]
    rect metal1 {*}$column

    dict for {node box} $straps {
        port_label T$node metal1 {*}$box
    }
    port_label G metal1 {*}$column

    # tap strips between the bands reach the ring's inner edge, where they join it
    lassign [bbox] x1 y1 x2 y2
    set reach [expr {$ring ? $rules::ring_margin : 0.0}]
    set tap [dict get {n p p n} $device]
    foreach span [dict get $places taps] {
        lassign $span ty1 ty2
        stack_tap_band $tap [expr {$x1 - $reach}] $ty1 [expr {$x2 + $reach}] $ty2
    }

    # the metal1 of each end's dummies runs to the ring or to the tap strips over and under the array
    if {$dummies} {
        set low [expr {$y1 - $rules::ring_margin}]
        set high [expr {$y2 + $rules::ring_margin}]
        rect metal1 [expr {$xl - $metal_end}] $low [lindex $left end] $high
        rect metal1 [lindex $right 0] $low [expr {$xr + $metal_end}] $high
    }
    body_around $device $ring $x1 $y1 $x2 $y2
}

# tap strip across the array with contacts and local interconnect, but no metal1, so that the
# node straps and the G column cross it
proc lathecells::stack_tap_band {tap x1 y1 x2 y2} {
    set tapdiff [dict get {p mvpsubdiff n mvnsubdiff} $tap]
    set tapc [dict get {p mvpsubdiffcont n mvnsubdiffcont} $tap]
    set across [expr {($rules::tap_w_min - $rules::diffc_w) / 2.0}]
    set cx1 [expr {$x1 + $rules::tapc_to_corner}]
    set cx2 [expr {$x2 - $rules::tapc_to_corner}]
    rect $tapdiff $x1 $y1 $x2 $y2
    rect $tapc $cx1 [expr {$y1 + $across}] $cx2 [expr {$y2 - $across}]
    rect locali [expr {$x1 - $across}] [expr {$y1 + $across}] [expr {$x2 + $across}] [expr {$y2 - $across}]
}

proc lathecells::stack_ports {parameters} {
    set ports {}
    for {set node 0} {$node <= [dict get $parameters series]} {incr node} {
        lappend ports T$node
    }
    return [concat $ports G B]
}

proc lathecells::stack_netlist {parameters cell} {
    dict with parameters {}
    set model [dict get $rules::device_model $device]
    set size [dict create w $w l $l]
    set lines {}
    for {set level 1} {$level <= $series} {incr level} {
        set upper T[expr {$level - 1}]
        for {set finger 1} {$finger <= $parallel} {incr finger} {
            lappend lines [device_line XS${level}F$finger [list $upper G T$level B] $model $size]
        }
    }
    # every terminal of a dummy is on B
    for {set i 1} {$i <= 2 * $dummies * $series} {incr i} {
        lappend lines [device_line XD$i {B B B B} $model $size]
    }
    return [subckt $cell [stack_ports $parameters] $lines]
}
