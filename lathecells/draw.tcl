namespace eval lathecells {
    variable outdir build/mag
    variable extent {}
    namespace export make
}

proc lathecells::on_grid {value} {
    set units [expr {double($value) * $rules::scale}]
    expr {abs($units - round($units)) < 1e-6}
}

proc lathecells::internal {value} {
    expr {int(round(double($value) * $rules::scale))}
}

proc lathecells::rect {layer x1 y1 x2 y2} {
    set box [list [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
                  [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]]
    box values {*}$box
    paint $layer
    bbox_add $x1 $y1 $x2 $y2
}

proc lathecells::port_label {name layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name c $layer
    port make
}

# extent of everything drawn since bbox_reset
proc lathecells::bbox_reset {} {
    variable extent {}
}

proc lathecells::bbox_add {x1 y1 x2 y2} {
    variable extent
    set box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    if {$extent ne {}} {
        lassign $extent a b c d
        lassign $box e f g h
        set box [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
    }
    set extent $box
}

proc lathecells::bbox {} {
    variable extent
    return $extent
}

# square centred on x y
proc lathecells::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# from the layer named by start up to metal3
proc lathecells::stack_to_m3 {start x y} {
    set pad $rules::pad_w
    set levels {li m1 m2}
    set first [lsearch $levels $start]
    if {$first < 0} {
        error "stack_to_m3: unknown start layer $start"
    }
    # pads first, since paint over a contact can take its cut away
    if {$first <= 1} {
        square metal1 $x $y $pad
    }
    square metal2 $x $y $pad
    if {$first <= 0} {
        square mcon $x $y $rules::mcon_w
    }
    if {$first <= 1} {
        square via1 $x $y $rules::via1_w
    }
    square via2 $x $y $rules::via2_w
}

# tap strip with contacts, local interconnect and metal1 over its length
proc lathecells::tap_strip {tap x1 y1 x2 y2 {inset {}}} {
    if {$inset eq {}} {
        set inset $rules::tapc_to_corner
    }
    set tapdiff [dict get {p mvpsubdiff n mvnsubdiff} $tap]
    set tapc [dict get {p mvpsubdiffcont n mvnsubdiffcont} $tap]
    rect $tapdiff $x1 $y1 $x2 $y2
    set across [expr {($rules::tap_w_min - $rules::diffc_w) / 2.0}]
    if {($x2 - $x1) >= ($y2 - $y1)} {
        set cx1 [expr {$x1 + $inset}]
        set cx2 [expr {$x2 - $inset}]
        set cy1 [expr {$y1 + $across}]
        set cy2 [expr {$y2 - $across}]
        set lx1 [expr {$cx1 - $rules::li_over_contact_dir}]
        set lx2 [expr {$cx2 + $rules::li_over_contact_dir}]
        set ly1 $cy1
        set ly2 $cy2
    } else {
        set cx1 [expr {$x1 + $across}]
        set cx2 [expr {$x2 - $across}]
        set cy1 [expr {$y1 + $inset}]
        set cy2 [expr {$y2 - $inset}]
        set lx1 $cx1
        set lx2 $cx2
        set ly1 [expr {$cy1 - $rules::li_over_contact_dir}]
        set ly2 [expr {$cy2 + $rules::li_over_contact_dir}]
    }
    set least [internal $rules::diffc_w]
    if {[internal [expr {$cx2 - $cx1}]] >= $least && [internal [expr {$cy2 - $cy1}]] >= $least} {
        rect $tapc $cx1 $cy1 $cx2 $cy2
        rect locali $lx1 $ly1 $lx2 $ly2
        rect mcon $cx1 $cy1 $cx2 $cy2
    }
    rect metal1 $x1 $y1 $x2 $y2
}

# one poly bar with one contact and local interconnect along a run of gates, tied to the
# metal1 above with tie set
# Separate contacts on neighbouring gates can leave NPC gaps under 0.27 um (npc.2).
proc lathecells::gate_bar {x1 x2 y {tie 0}} {
    set half [expr {$rules::polyc_w / 2.0}]
    set edge [expr {$half + $rules::poly_over_polyc}]
    rect poly $x1 [expr {$y - $edge}] $x2 [expr {$y + $edge}]
    set c1 [expr {$x1 + $rules::poly_over_polyc_dir}]
    set c2 [expr {$x2 - $rules::poly_over_polyc_dir}]
    rect polycont $c1 [expr {$y - $half}] $c2 [expr {$y + $half}]
    rect locali $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    if {$tie} {
        rect mcon $c1 [expr {$y - $half}] $c2 [expr {$y + $half}]
    }
}

# metal3 port column at x over the levels ys, labelled with the net
proc lathecells::port_column {net x ys} {
    set half [expr {$rules::column_w / 2.0}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $rules::column_reach}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $rules::column_reach}]
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    port_label $net metal3 $x $y1 $x $y2
}

# body of the devices in the box: a ring of their tap (1), a deep n-well ring (dnw),
# or a tap strip under and over the box (0), labelled B
proc lathecells::body_around {device ring x1 y1 x2 y2} {
    set margin $rules::ring_margin
    switch -- $ring {
        1 {
            guard_around [dict get {n ptap p ntap} $device] [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                [expr {$x2 + $margin}] [expr {$y2 + $margin}] $rules::tap_w_min B
        }
        dnw {
            guard_around dnw [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                [expr {$x2 + $margin}] [expr {$y2 + $margin}] $rules::tap_w_min {NW B}
        }
        0 {
            # a strip on each side keeps every diffusion of a wide row within latch-up reach of a tap
            set tap [dict get {n p p n} $device]
            set top [expr {$y1 - $margin}]
            set bottom [expr {$top - $rules::tap_w_min}]
            tap_strip $tap $x1 $bottom $x2 $top
            port_label B metal1 $x1 $bottom $x2 $top
            set low [expr {$y2 + $margin}]
            set high [expr {$low + $rules::tap_w_min}]
            tap_strip $tap $x1 $low $x2 $high
            if {$device eq "p"} {
                set e $rules::nwell_over_mv
                rect nwell [expr {$x1 - $e}] [expr {$bottom - $e}] [expr {$x2 + $e}] [expr {$high + $e}]
            }
        }
    }
}

# parameters of Magic's dialog under the names of the primitive, from pairs of names
proc lathecells::convert_keys {parameters names} {
    set result [dict create]
    foreach {from to} $names {
        if {[dict exists $parameters $from]} {
            dict set result $to [dict get $parameters $from]
        }
    }
    return $result
}

# each key of limits a length in um on the grid, from low to high
proc lathecells::check_lengths {name parameters limits} {
    foreach {key low high} $limits {
        set value [dict get $parameters $key]
        if {![string is double -strict $value]} {
            error "$name: $key '$value' is not a number"
        }
        if {![on_grid $value]} {
            error "$name: $key $value is off the $rules::grid um grid"
        }
        if {$value < $low || $value > $high} {
            error "$name: $key $value is outside $low to $high um"
        }
    }
    return $parameters
}

# each key of limits a whole number from low to high, read as decimal so that 010 is ten
proc lathecells::check_integers {name parameters limits} {
    foreach {key low high} $limits {
        set value [dict get $parameters $key]
        if {![regexp {^[-+]?[0-9]+$} $value]} {
            error "$name: $key '$value' is not an integer"
        }
        scan $value %d value
        if {$value < $low || $value > $high} {
            error "$name: $key $value is outside $low to $high"
        }
        dict set parameters $key $value
    }
    return $parameters
}

# place one primitive into a new cell and save it
proc lathecells::make {name cell params} {
    variable outdir
    set known [${name}_defaults]
    foreach key [dict keys $params] {
        if {![dict exists $known $key]} {
            error "$name: unknown parameter '$key'"
        }
    }
    set params [${name}_check [dict merge $known $params]]

    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "$name: cell $cell exists already"
    }
    cellname create $cell
    load $cell -silent
    set savedunits [units]
    units internal
    bbox_reset
    ${name}_draw $params
    property library lathecells
    property gencell $name
    property parameters $params
    units {*}$savedunits

    file mkdir $outdir
    save [file join $outdir $cell.mag]
    return $cell
}
