namespace eval lathecells {}

proc lathecells::mirror_defaults {} {
    return {device n w 2 l 1 cascode_w 2 cascode_l 1 ratio {1 1} dummies 1 ring 1}
}

proc lathecells::mirror_convert {parameters} {
    convert_keys $parameters {device device w w l l cascode_w cascode_w cascode_l cascode_l ratio ratio dummies dummies ring ring}
}

proc lathecells::mirror_dialog {parameters} {
    magic::add_selectlist device "Device" {n p} $parameters
    magic::add_entry w "Mirror finger width (um)" $parameters
    magic::add_entry l "Mirror length (um)" $parameters
    magic::add_entry cascode_w "Cascode finger width (um)" $parameters
    magic::add_entry cascode_l "Cascode length (um)" $parameters
    magic::add_entry ratio "Units of the input and of each output" $parameters
    magic::add_entry dummies "Dummy units per end" $parameters
    magic::add_checkbox ring "Guard ring" $parameters
}

proc lathecells::mirror_check {parameters} {
    set device [dict get $parameters device]
    if {$device ni {n p}} {
        error "mirror: device '$device' is not n or p"
    }
    set parameters [check_lengths mirror $parameters [list w $rules::w_min $rules::w_max l $rules::l_min $rules::l_max \
        cascode_w $rules::w_min $rules::w_max cascode_l $rules::l_min $rules::l_max]]
    set ratio [dict get $parameters ratio]
    if {[catch {llength $ratio} size] || $size < 2 || $size > 9} {
        error "mirror: ratio '$ratio' is not a list of an input and one to eight outputs"
    }
    set units {}
    foreach entry $ratio {
        if {![regexp {^[0-9]+$} $entry] || [scan $entry %d] < 1 || [scan $entry %d] > 16} {
            error "mirror: ratio entry '$entry' is not an integer from 1 to 16"
        }
        lappend units [scan $entry %d]
    }
    if {[tcl::mathop::+ {*}$units] > 64} {
        error "mirror: ratio $ratio has more than 64 units"
    }
    dict set parameters ratio $units
    set parameters [check_integers mirror $parameters {dummies 0 4 ring 0 1}]
    return $parameters
}

# branch of each unit along the row, 0 for the input, with D for a dummy
# Units fill symmetric places from the centre outwards, so a branch with an even count has its
# centroid on the centre. One odd branch, the input where it is odd, takes the centre place of
# an odd row, and the other odd branches share the innermost places in pairs.
proc lathecells::mirror_pattern {parameters} {
    set ratio [dict get $parameters ratio]
    set total [tcl::mathop::+ {*}$ratio]
    set row [lrepeat $total {}]
    set places {}
    for {set i [expr {$total / 2 - 1}]} {$i >= 0} {incr i -1} {
        lappend places [list $i [expr {$total - 1 - $i}]]
    }
    set singles {}
    set pairs {}
    set branch 0
    foreach units $ratio {
        if {$units % 2} {
            lappend singles $branch
        }
        lappend pairs [expr {$units / 2}]
        incr branch
    }
    if {$total % 2} {
        lset row [expr {$total / 2}] [lindex $singles 0]
        set singles [lrange $singles 1 end]
    }
    foreach {first second} $singles {
        set places [lassign $places place]
        lset row [lindex $place 0] $first
        lset row [lindex $place 1] $second
    }

    # the pairs, one branch after another
    while {[llength $places]} {
        for {set branch 0} {$branch < [llength $pairs]} {incr branch} {
            if {[lindex $pairs $branch] > 0} {
                set places [lassign $places place]
                lset row [lindex $place 0] $branch
                lset row [lindex $place 1] $branch
                lset pairs $branch [expr {[lindex $pairs $branch] - 1}]
            }
        }
    }
    set ends [lrepeat [dict get $parameters dummies] D]
    return [concat $ends $row $ends]
}

proc lathecells::mirror_ports {parameters} {
    set ports {IN}
    for {set branch 1} {$branch < [llength [dict get $parameters ratio]]} {incr branch} {
        lappend ports OUT$branch
    }
    return [concat $ports {VC S B}]
}

# vertical levels; the mirror row starts at 0 and the cascode row at cascode
proc lathecells::mirror_levels {parameters} {
    dict with parameters {}
    set gap [dict get $rules::polyc_to_diff $device]
    set half [expr {$rules::polyc_w / 2.0}]
    set clear [expr {$rules::tap_row_clear + $rules::bar_w / 2.0}]
    set gate [expr {-$gap - $half}]
    set lower [expr {$w + $gap + $half}]
    set strip [expr {$lower + $clear}]
    set upper [expr {$strip + $rules::tap_w_min + $clear}]
    set cascode [expr {$upper + $half + $gap}]
    set vc [expr {$cascode + $cascode_w + $gap + $half}]
    set levels [dict create S [expr {$gate - $rules::level_pitch}] IN_GATE $gate LOWER $lower \
                    STRIP $strip UPPER $upper CASCODE $cascode VC $vc]
    set branch 0
    foreach net [lrange [mirror_ports $parameters] 0 end-3] {
        dict set levels $net [expr {$vc + [incr branch] * $rules::level_pitch}]
    }
    return $levels
}

# diffusion, two gates and three contacted columns of one unit; returns the column centres
proc lathecells::mirror_island {device x base width length} {
    set space [expr {2 * $rules::diffc_to_gate + $rules::diffc_w}]
    set top [expr {$base + $width}]
    rect [dict get $rules::diff_type $device] $x $base [expr {$x + 3 * $space + 2 * $length}] $top
    set centres {}
    for {set k 0} {$k < 3} {incr k} {
        set cx1 [expr {$x + $k * ($space + $length) + $rules::diffc_to_gate}]
        set cx2 [expr {$cx1 + $rules::diffc_w}]
        set cy1 [expr {$base + $rules::diff_over_diffc}]
        set cy2 [expr {$top - $rules::diff_over_diffc}]
        rect [dict get $rules::diffc_type $device] $cx1 $cy1 $cx2 $cy2
        rect locali $cx1 [expr {$cy1 - $rules::li_over_contact_dir}] $cx2 [expr {$cy2 + $rules::li_over_contact_dir}]
        rect mcon $cx1 $cy1 $cx2 $cy2
        lappend centres [expr {($cx1 + $cx2) / 2.0}]
    }
    for {set k 0} {$k < 2} {incr k} {
        set x1 [expr {$x + $k * ($space + $length) + $space}]
        rect [dict get $rules::gate_type $device] $x1 $base [expr {$x1 + $length}] $top
    }
    return $centres
}

# poly of both gates of a unit from the far end cap to a contact bar at level y
proc lathecells::mirror_gates {x base width length y} {
    set space [expr {2 * $rules::diffc_to_gate + $rules::diffc_w}]
    set top [expr {$base + $width}]
    set edge [expr {$rules::polyc_w / 2.0 + $rules::poly_over_polyc}]
    for {set k 0} {$k < 2} {incr k} {
        set x1 [expr {$x + $k * ($space + $length) + $space}]
        set x2 [expr {$x1 + $length}]
        if {$y > $top} {
            rect poly $x1 [expr {$base - $rules::poly_endcap}] $x2 $base
            rect poly $x1 $top $x2 [expr {$y + $edge}]
        } else {
            rect poly $x1 [expr {$y - $edge}] $x2 $base
            rect poly $x1 $top $x2 [expr {$top + $rules::poly_endcap}]
        }
    }
}

proc lathecells::mirror_draw {parameters} {
    bbox_reset
    dict with parameters {}
    set pattern [mirror_pattern $parameters]
    set levels [mirror_levels $parameters]
    set ports [mirror_ports $parameters]
    set space [expr {2 * $rules::diffc_to_gate + $rules::diffc_w}]
    set lower_width [expr {3 * $space + 2 * $l}]
    set upper_width [expr {3 * $space + 2 * $cascode_l}]
    set pitch [expr {max($lower_width, $upper_width) + $rules::island_gap}]
    set right [expr {[llength $pattern] * $pitch - $rules::island_gap}]
    set cascode [dict get $levels CASCODE]
    set top [expr {$cascode + $cascode_w}]
    set strip [expr {$rules::via1_w / 2.0}]
    set reach [expr {$strip + $rules::m_over_via1_dir}]
    set bar [expr {$rules::bar_w / 2.0}]

    # port columns on metal3, right of the rows
    set columns [dict create]
    set x [expr {$right + $rules::ring_margin + $rules::column_w / 2.0}]
    foreach net [concat S IN VC [lrange $ports 1 end-3]] {
        dict set columns $net $x
        set x [expr {$x + $rules::column_pitch}]
    }

    # units, each a mirror island under a cascode island on one centre line
    set first {}
    set last {}
    set index 0
    foreach branch $pattern {
        set centre [expr {$index * $pitch + ($pitch - $rules::island_gap) / 2.0}]
        set lx [expr {$centre - $lower_width / 2.0}]
        set ux [expr {$centre - $upper_width / 2.0}]
        lassign [mirror_island $device $lx 0.0 $w $l] s1 xm s2
        lassign [mirror_island $device $ux $cascode $cascode_w $cascode_l] o1 xc o2
        if {$branch eq "D"} {
            # a dummy has gates and diffusion on the tap strip between the rows
            mirror_gates $lx 0.0 $w $l [dict get $levels LOWER]
            mirror_gates $ux $cascode $cascode_w $cascode_l [dict get $levels UPPER]
            gate_bar [expr {$lx + $space}] [expr {$lx + $lower_width - $space}] [dict get $levels LOWER] 1
            gate_bar [expr {$ux + $space}] [expr {$ux + $upper_width - $space}] [dict get $levels UPPER] 1
            rect metal1 $lx 0.0 [expr {$lx + $lower_width}] [dict get $levels STRIP]
            rect metal1 $ux [expr {[dict get $levels STRIP] + $rules::tap_w_min}] \
                [expr {$ux + $upper_width}] $top
        } else {
            mirror_gates $lx 0.0 $w $l [dict get $levels IN_GATE]
            mirror_gates $ux $cascode $cascode_w $cascode_l [dict get $levels VC]
            if {$first eq {}} {
                set first [list [expr {$lx + $space}] [expr {$ux + $space}]]
            }
            set last [list [expr {$lx + $lower_width - $space}] [expr {$ux + $upper_width - $space}]]

            # sources down to the S bar
            foreach xs [list $s1 $s2] {
                rect metal1 [expr {$xs - $strip}] [expr {[dict get $levels S] - $bar}] [expr {$xs + $strip}] $w
            }

            # mirror drain to cascode source, over the tap strip on metal2
            set y1 [dict get $levels LOWER]
            set y2 [dict get $levels UPPER]
            rect metal1 [expr {$xm - $strip}] 0.0 [expr {$xm + $strip}] [expr {$y1 + $reach}]
            square via1 $xm $y1 $rules::via1_w
            rect metal2 [expr {$xm - $strip}] [expr {$y1 - $reach}] [expr {$xm + $strip}] [expr {$y2 + $reach}]
            square via1 $xm $y2 $rules::via1_w
            rect metal1 [expr {$xm - $strip}] [expr {$y2 - $reach}] [expr {$xm + $strip}] $top

            # cascode drains up to the bar of their branch
            set net [lindex $ports $branch]
            set y [dict get $levels $net]
            foreach xo [list $o1 $o2] {
                rect metal1 [expr {$xo - $strip}] $cascode [expr {$xo + $strip}] [expr {$y + $reach}]
                square via1 $xo $y $rules::via1_w
            }
        }
        incr index
    }

    # gate bars, the IN gates to the IN column and the cascode gates to VC
    set y [dict get $levels IN_GATE]
    gate_bar [lindex $first 0] [lindex $last 0] $y
    rect locali [lindex $last 0] [expr {$y - $rules::polyc_w / 2.0}] [dict get $columns IN] [expr {$y + $rules::polyc_w / 2.0}]
    stack_to_m3 li [dict get $columns IN] $y
    set y [dict get $levels VC]
    gate_bar [lindex $first 1] [lindex $last 1] $y
    rect locali [lindex $last 1] [expr {$y - $rules::polyc_w / 2.0}] [dict get $columns VC] [expr {$y + $rules::polyc_w / 2.0}]
    stack_to_m3 li [dict get $columns VC] $y

    # bars to the port columns
    set y [dict get $levels S]
    rect metal1 0 [expr {$y - $bar}] [dict get $columns S] [expr {$y + $bar}]
    stack_to_m3 m1 [dict get $columns S] $y
    foreach net [lrange $ports 0 end-3] {
        set y [dict get $levels $net]
        rect metal2 [expr {-$rules::m_over_via1_dir}] [expr {$y - $strip}] [dict get $columns $net] [expr {$y + $strip}]
        stack_to_m3 m2 [dict get $columns $net] $y
    }
    dict for {net x} $columns {
        set ys [list [dict get $levels $net]]
        if {$net eq "IN"} {
            lappend ys [dict get $levels IN_GATE]
        }
        port_column $net $x $ys
    }

    # tap strip between the rows, reaching the ring's inner edge, and the body
    lassign [bbox] x1 y1 x2 y2
    set y [dict get $levels STRIP]
    set reach [expr {$ring ? $rules::ring_margin : 0.0}]
    tap_strip [dict get {n p p n} $device] [expr {$x1 - $reach}] $y [expr {$x2 + $reach}] [expr {$y + $rules::tap_w_min}]
    body_around $device $ring $x1 $y1 $x2 $y2
}

proc lathecells::mirror_netlist {parameters cell} {
    dict with parameters {}
    set model [dict get $rules::device_model $device]
    set ports [mirror_ports $parameters]
    set lower [dict create w $w l $l]
    set upper [dict create w $cascode_w l $cascode_l]
    set lines {}
    set unit 0
    set dummy 0
    foreach branch [mirror_pattern $parameters] {
        if {$branch eq "D"} {
            # every terminal of a dummy is on the tap strip between the rows
            foreach size [list $lower $lower $upper $upper] {
                lappend lines [device_line XD[incr dummy] {B B B B} $model $size]
            }
            continue
        }
        incr unit
        set drain [lindex $ports $branch]
        foreach finger {a b} {
            lappend lines [device_line XM$unit$finger [list X$unit IN S B] $model $lower]
        }
        foreach finger {a b} {
            lappend lines [device_line XC$unit$finger [list $drain VC X$unit B] $model $upper]
        }
    }
    return [subckt $cell $ports $lines]
}
