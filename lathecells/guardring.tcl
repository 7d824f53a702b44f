namespace eval lathecells {}

proc lathecells::guardring_defaults {} {
    return {kind ptap width 4 height 4 ring 0.29}
}

proc lathecells::guardring_convert {parameters} {
    convert_keys $parameters {kind kind width width height height ring ring}
}

proc lathecells::guardring_dialog {parameters} {
    magic::add_selectlist kind "Ring kind" {ptap ntap dnw} $parameters
    magic::add_entry width "Inner width (um)" $parameters
    magic::add_entry height "Inner height (um)" $parameters
    magic::add_entry ring "Ring width (um)" $parameters
}

proc lathecells::guardring_check {parameters} {
    set kind [dict get $parameters kind]
    if {$kind ni {ptap ntap dnw}} {
        error "guardring: kind '$kind' is not one of ptap, ntap, dnw"
    }
    check_lengths guardring $parameters [list ring $rules::tap_w_min 5.0 \
        width $rules::ring_inner_min 500.0 height $rules::ring_inner_min 500.0]
}

# a closed tap ring outside the inner box; returns the outer box
proc lathecells::ring_around {tap x1 y1 x2 y2 ring} {
    set ox1 [expr {$x1 - $ring}]
    set oy1 [expr {$y1 - $ring}]
    set ox2 [expr {$x2 + $ring}]
    set oy2 [expr {$y2 + $ring}]
    set inset [expr {$ring + $rules::tapc_to_corner}]
    tap_strip $tap $ox1 $oy1 $ox2 $y1 $inset
    tap_strip $tap $ox1 $y2 $ox2 $oy2 $inset
    tap_strip $tap $ox1 $y1 $x1 $y2 $rules::tapc_to_corner
    tap_strip $tap $x2 $y1 $ox2 $y2 $rules::tapc_to_corner
    return [list $ox1 $oy1 $ox2 $oy2]
}

# the ring of the kind, its wells and its labels around an inner box
proc lathecells::guard_around {kind x1 y1 x2 y2 ring {names {}}} {
    switch -- $kind {
        ptap {
            set outer [ring_around p $x1 $y1 $x2 $y2 $ring]
            ring_label [lindex [concat $names R] 0] $outer $ring
        }
        ntap {
            set outer [ring_around n $x1 $y1 $x2 $y2 $ring]
            lassign $outer ox1 oy1 ox2 oy2
            set e $rules::nwell_over_mv
            rect nwell [expr {$ox1 - $e}] [expr {$oy1 - $e}] [expr {$ox2 + $e}] [expr {$oy2 + $e}]
            ring_label [lindex [concat $names R] 0] $outer $ring
        }
        dnw {
            # p-tap ring of the isolated p-well, then the n-tap ring in an n-well ring over the deep n-well edge
            set pw [ring_around p $x1 $y1 $x2 $y2 $ring]
            lassign $pw px1 py1 px2 py2
            set hole [expr {$rules::ptap_to_nwell + 0.17}]
            set ntap [expr {$rules::ntap_to_ptap + 0.1}]
            set edge [expr {max($ntap + $ring + $rules::nwell_over_mv - $rules::nwell_over_dnwell_out, \
                                $hole + $rules::nwell_over_dnwell_in)}]
            set well [expr {$edge + $rules::nwell_over_dnwell_out}]
            rect dnwell [expr {$px1 - $edge}] [expr {$py1 - $edge}] [expr {$px2 + $edge}] [expr {$py2 + $edge}]
            set nx1 [expr {$px1 - $well}]
            set ny1 [expr {$py1 - $well}]
            set nx2 [expr {$px2 + $well}]
            set ny2 [expr {$py2 + $well}]
            set hx1 [expr {$px1 - $hole}]
            set hy1 [expr {$py1 - $hole}]
            set hx2 [expr {$px2 + $hole}]
            set hy2 [expr {$py2 + $hole}]
            rect nwell $nx1 $ny1 $nx2 $hy1
            rect nwell $nx1 $hy2 $nx2 $ny2
            rect nwell $nx1 $hy1 $hx1 $hy2
            rect nwell $hx2 $hy1 $nx2 $hy2
            set nt [ring_around n [expr {$px1 - $ntap}] [expr {$py1 - $ntap}] \
                        [expr {$px2 + $ntap}] [expr {$py2 + $ntap}] $ring]
            ring_label [lindex [concat $names NW] 0] $nt $ring
            ring_label [lindex [concat [lrange $names 1 end] PW] 0] $pw $ring
            set outer [list $nx1 $ny1 $nx2 $ny2]
        }
    }
    return $outer
}

proc lathecells::ring_label {name outer ring} {
    lassign $outer ox1 oy1 ox2 oy2
    set xm [expr {($ox1 + $ox2) / 2.0}]
    port_label $name metal1 $xm [expr {$oy2 - $ring}] $xm $oy2
}

proc lathecells::guardring_draw {parameters} {
    bbox_reset
    dict with parameters {}
    guard_around $kind 0 0 $width $height $ring
}

proc lathecells::guardring_netlist {parameters cell} {
    if {[dict get $parameters kind] eq "dnw"} {
        set ports {NW PW}
    } else {
        set ports {R}
    }
    return [subckt $cell $ports {}]
}
