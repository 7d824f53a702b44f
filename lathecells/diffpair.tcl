namespace eval lathecells {}

proc lathecells::diffpair_defaults {} {
    return {device n w 1 l 0.5 fingers 2 rows 1 dummies 1 ring 1}
}

proc lathecells::diffpair_convert {parameters} {
    convert_keys $parameters {device device w w l l nf fingers fingers fingers rows rows dummies dummies ring ring}
}

proc lathecells::diffpair_dialog {parameters} {
    magic::add_selectlist device "Device" {n p} $parameters
    magic::add_entry w "Finger width (um)" $parameters
    magic::add_entry l "Length (um)" $parameters
    magic::add_entry fingers "Fingers per side (even)" $parameters
    magic::add_selectlist rows "Rows" {1 2} $parameters
    magic::add_entry dummies "Dummies per end" $parameters
    magic::add_selectlist ring "Guard ring" {0 1 dnw} $parameters
}

proc lathecells::diffpair_check {parameters} {
    set device [dict get $parameters device]
    if {$device ni {n p}} {
        error "diffpair: device '$device' is not n or p"
    }
    set parameters [check_lengths diffpair $parameters [list w $rules::w_min $rules::w_max l $rules::l_min $rules::l_max]]
    set parameters [check_integers diffpair $parameters {fingers 2 16 rows 1 2 dummies 0 4}]
    set ring [dict get $parameters ring]
    if {$ring ni {0 1 dnw}} {
        error "diffpair: ring '$ring' is not 0, 1 or dnw"
    }
    if {$ring eq "dnw" && $device ne "n"} {
        error "diffpair: ring dnw needs device n, because it isolates the p-well of an nfet pair"
    }
    if {[dict get $parameters fingers] % 2} {
        error "diffpair: fingers [dict get $parameters fingers] is odd"
    }
    return $parameters
}

# gate order of each row, A and B, with D for a dummy
proc lathecells::diffpair_pattern {parameters} {
    dict with parameters {}
    if {$rows == 1} {
        set count [expr {2 * $fingers}]
    } else {
        set count $fingers
    }
    set pattern {}
    for {set row 0} {$row < $rows} {incr row} {
        set line [lrepeat $dummies D]
        for {set i 0} {$i < $count} {incr i} {
            set side_a [expr {(($i + 1) / 2) % 2 == 0}]
            if {$row % 2} {
                set side_a [expr {!$side_a}]
            }
            lappend line [expr {$side_a ? "A" : "B"}]
        }
        lappend line {*}[lrepeat $dummies D]
        lappend pattern $line
    }
    return $pattern
}

# net of each diffusion column of a row
proc lathecells::diffpair_columns {line} {
    set count [llength $line]
    set real [lsearch -all -not -exact $line D]
    set first [lindex $real 0]
    set last [lindex $real end]
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        set j [expr {min(max($k, $first), $last + 1) - $first}]
        if {$j % 2} {
            lappend nets S
        } elseif {$j == 0} {
            lappend nets D[lindex $line $first]
        } else {
            set left [lindex $line [expr {$first + $j - 1}]]
            set right [lindex $line [expr {min($first + $j, $last)}]]
            if {$left ne $right} {
                error "diffpair: fingers $left and $right share a drain"
            }
            lappend nets D$left
        }
    }
    return $nets
}

# vertical levels of a row whose diffusion starts at base
proc lathecells::diffpair_levels {parameters base} {
    set w [dict get $parameters w]
    set gap [dict get $rules::polyc_to_diff [dict get $parameters device]]
    set half [expr {$rules::polyc_w / 2.0}]
    set pitch $rules::level_pitch
    set gb [expr {$base - $gap - $half}]
    set ga [expr {$base + $w + $gap + $half}]
    return [dict create S [expr {$gb - $pitch}] GB $gb GA $ga \
                DB [expr {$ga + $pitch}] DA [expr {$ga + 2 * $pitch}]]
}

proc lathecells::diffpair_row {parameters line base columns} {
    dict with parameters {}
    set gate [dict get $rules::gate_type $device]
    set diff [dict get $rules::diff_type $device]
    set diffc [dict get $rules::diffc_type $device]
    set levels [diffpair_levels $parameters $base]
    set half [expr {$rules::polyc_w / 2.0}]
    set bar [expr {$rules::bar_w / 2.0}]
    set space [expr {2 * $rules::diffc_to_gate + $rules::diffc_w}]
    set pitch [expr {$l + $space}]
    set count [llength $line]
    set top [expr {$base + $w}]
    set right [expr {$count * $pitch + $space}]

    # diffusion and gates
    rect $diff 0 $base $right $top
    set reach {A {} B {}}
    set runs {}
    for {set i 0} {$i < $count} {incr i} {
        set x1 [expr {$i * $pitch + $space}]
        set x2 [expr {$x1 + $l}]
        rect $gate $x1 $base $x2 $top
        set kind [lindex $line $i]
        set y [dict get $levels [dict get {A GA B GB D S} $kind]]
        if {$kind eq "A"} {
            rect poly $x1 [expr {$base - $rules::poly_endcap}] $x2 $base
            rect poly $x1 $top $x2 [expr {$y + $half + $rules::poly_over_polyc}]
        } else {
            rect poly $x1 $top $x2 [expr {$top + $rules::poly_endcap}]
            rect poly $x1 [expr {$y - $half - $rules::poly_over_polyc}] $x2 $base
        }
        if {$kind ne "D"} {
            dict lappend reach $kind $x1
        }
        if {[llength $runs] && [lindex $runs end 0] eq $kind} {
            lset runs end 2 $x2
        } else {
            lappend runs [list $kind $x1 $x2]
        }
    }

    # one gate contact for each run of neighbouring fingers on one level, dummies tied to S
    foreach run $runs {
        lassign $run kind x1 x2
        gate_bar $x1 $x2 [dict get $levels [dict get {A GA B GB D S} $kind]] [expr {$kind eq "D"}]
    }

    # gate strips on local interconnect
    foreach side {A B} {
        if {[dict get $reach $side] eq {}} {
            continue
        }
        set y [dict get $levels G$side]
        set xc [dict get $columns G$side]
        rect locali [tcl::mathfunc::min {*}[dict get $reach $side]] [expr {$y - $half}] \
            $xc [expr {$y + $half}]
        stack_to_m3 li $xc $y
    }

    # diffusion contacts and their metal1
    set strip [expr {$rules::via1_w / 2.0}]
    set nets [diffpair_columns $line]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$k * $pitch}]
        set cx1 [expr {$x + $rules::diffc_to_gate}]
        set cx2 [expr {$cx1 + $rules::diffc_w}]
        set xm [expr {($cx1 + $cx2) / 2.0}]
        set cy1 [expr {$base + $rules::diff_over_diffc}]
        set cy2 [expr {$top - $rules::diff_over_diffc}]
        rect $diffc $cx1 $cy1 $cx2 $cy2
        rect locali $cx1 [expr {$cy1 - $rules::li_over_contact_dir}] $cx2 [expr {$cy2 + $rules::li_over_contact_dir}]
        rect mcon $cx1 $cy1 $cx2 $cy2
        set mx1 [expr {$xm - $strip}]
        set mx2 [expr {$xm + $strip}]
        switch -- [lindex $nets $k] {
            S {
                rect metal1 $mx1 [expr {[dict get $levels S] - $bar}] $mx2 $top
            }
            DA {
                rect metal1 $mx1 $base $mx2 [expr {[dict get $levels DA] + $bar}]
            }
            DB {
                set y [dict get $levels DB]
                rect metal1 $mx1 $base $mx2 [expr {$y + $strip + $rules::m_over_via1_dir}]
                square via1 $xm $y $rules::via1_w
            }
        }
    }

    # bars to the port columns
    set y [dict get $levels S]
    rect metal1 0 [expr {$y - $bar}] [dict get $columns S] [expr {$y + $bar}]
    stack_to_m3 m1 [dict get $columns S] $y
    set y [dict get $levels DA]
    rect metal1 0 [expr {$y - $bar}] [dict get $columns DA] [expr {$y + $bar}]
    stack_to_m3 m1 [dict get $columns DA] $y
    set y [dict get $levels DB]
    rect metal2 [expr {-$rules::m_over_via1_dir}] [expr {$y - $strip}] [dict get $columns DB] [expr {$y + $strip}]
    stack_to_m3 m2 [dict get $columns DB] $y
    return $levels
}

proc lathecells::diffpair_draw {parameters} {
    bbox_reset
    dict with parameters {}
    set pattern [diffpair_pattern $parameters]
    set space [expr {2 * $rules::diffc_to_gate + $rules::diffc_w}]
    set count [llength [lindex $pattern 0]]
    set right [expr {$count * ($l + $space) + $space}]

    # port columns on metal3, right of the rows
    set columns [dict create]
    set x [expr {$right + $rules::ring_margin + $rules::column_w / 2.0}]
    foreach net {S GB GA DB DA} {
        dict set columns $net $x
        set x [expr {$x + $rules::column_pitch}]
    }

    # rows with a tap strip between them, so that no diffusion is far from a tap
    set base 0.0
    set spans [dict create]
    set strips {}
    set clear [expr {$rules::tap_row_clear + $rules::bar_w / 2.0}]
    set bottom [dict get [diffpair_levels $parameters 0.0] S]
    foreach line $pattern {
        set levels [diffpair_row $parameters $line $base $columns]
        dict for {net y} $levels {
            dict lappend spans $net $y
        }
        set strip [expr {[dict get $levels DA] + $clear}]
        lappend strips $strip
        set base [expr {$strip + $rules::tap_w_min + $clear - $bottom}]
    }
    set strips [lrange $strips 0 end-1]

    foreach net {DA DB GA GB S} {
        port_column $net [dict get $columns $net] [dict get $spans $net]
    }

    # body, with the strips between rows reaching the ring's inner edge, where they join it
    lassign [bbox] x1 y1 x2 y2
    set reach [expr {$ring eq "0" ? 0.0 : $rules::ring_margin}]
    foreach strip $strips {
        tap_strip [dict get {n p p n} $device] [expr {$x1 - $reach}] $strip [expr {$x2 + $reach}] \
            [expr {$strip + $rules::tap_w_min}]
    }
    body_around $device $ring $x1 $y1 $x2 $y2
}

proc lathecells::diffpair_netlist {parameters cell} {
    dict with parameters {}
    set model [dict get $rules::device_model $device]
    set lines {}
    foreach side {A B} {
        for {set i 1} {$i <= $fingers} {incr i} {
            lappend lines [device_line X$side$i [list D$side G$side S B] $model [dict create w $w l $l]]
        }
    }
    # dummies share the drain at their end of the row, with the gate on S
    set index 0
    foreach line [diffpair_pattern $parameters] {
        set columns [diffpair_columns $line]
        foreach drain [list [lindex $columns 0] [lindex $columns end]] {
            for {set i 0} {$i < $dummies} {incr i} {
                lappend lines [device_line XD[incr index] [list $drain S $drain B] $model [dict create w $w l $l]]
            }
        }
    }
    set ports {DA DB GA GB S B}
    if {$ring eq "dnw"} {
        lappend ports NW
    }
    return [subckt $cell $ports $lines]
}
