namespace eval lathecells {}

proc lathecells::mimarray_defaults {} {
    return {w 4 l 4 counts {4 2 1 1} ring 1}
}

proc lathecells::mimarray_convert {parameters} {
    convert_keys $parameters {w w l l counts counts ring ring}
}

proc lathecells::mimarray_dialog {parameters} {
    magic::add_entry w "Unit width (um)" $parameters
    magic::add_entry l "Unit length (um)" $parameters
    magic::add_entry counts "Units of each capacitor" $parameters
    magic::add_checkbox ring "Dummy ring" $parameters
}

proc lathecells::mimarray_check {parameters} {
    set parameters [check_lengths mimarray $parameters \
        [list w $rules::capm_w_min $rules::mim_w_max l $rules::capm_w_min $rules::mim_w_max]]
    set counts [dict get $parameters counts]
    if {![string is list $counts] || [llength $counts] == 0} {
        error "mimarray: counts '$counts' is not a list of unit counts"
    }
    if {[llength $counts] > $rules::mim_caps_max} {
        error "mimarray: counts has [llength $counts] capacitors, more than $rules::mim_caps_max"
    }
    # counts are read as decimal, so that 010 is ten units and not an octal eight
    set values {}
    foreach count $counts {
        if {![regexp {^[-+]?[0-9]+$} $count]} {
            error "mimarray: count '$count' is not an integer"
        }
        scan $count %d count
        if {$count < 1 || $count > $rules::mim_count_max} {
            error "mimarray: count $count is outside 1 to $rules::mim_count_max"
        }
        lappend values $count
    }
    set total [tcl::mathop::+ {*}$values]
    if {$total > $rules::mim_total_max} {
        error "mimarray: counts add up to $total units, more than $rules::mim_total_max"
    }
    set parameters [check_integers mimarray $parameters {ring 0 1}]
    dict set parameters counts $values
    return $parameters
}

# rows and columns of the array, fewest slots first, then the squarer
# An odd total needs a centre slot for its odd capacitor, so both sides are odd then.
proc lathecells::mimarray_shape {total} {
    set best {}
    for {set rows 1} {$rows <= $rules::mim_side_max} {incr rows} {
        for {set cols 1} {$cols <= $rows} {incr cols} {
            set slots [expr {$rows * $cols}]
            if {$slots < $total || $rows > 3 * $cols} {
                continue
            }
            if {$total % 2 && !($rows % 2 && $cols % 2)} {
                continue
            }
            set key [list $slots [expr {$rows - $cols}] $rows $cols]
            if {$best eq {} || [lindex $key 0] < [lindex $best 0] ||
                ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1])} {
                set best $key
            }
        }
    }
    if {$best eq {}} {
        error "mimarray: no array of at most $rules::mim_side_max by $rules::mim_side_max holds $total units"
    }
    return [lrange $best 2 3]
}

# capacitor of each slot, rows from the bottom, 0 for a spare slot
proc lathecells::mimarray_grid {counts} {
    set total [tcl::mathop::+ {*}$counts]
    lassign [mimarray_shape $total] rows cols
    set grid [lrepeat $rows [lrepeat $cols 0]]

    # slots paired with their mirror through the centre, nearest pairs first
    set pairs {}
    set centre {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$cols - 1 - $c}]
            if {$r == $mr && $c == $mc} {
                set centre [list $r $c]
                continue
            }
            if {$r * $cols + $c > $mr * $cols + $mc} {
                continue
            }
            set dx [expr {2 * $c - ($cols - 1)}]
            set dy [expr {2 * $r - ($rows - 1)}]
            lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $r $c $mr $mc]
        }
    }
    set pairs [lsort -integer -index 0 $pairs]

    # odd capacitors, smallest first: one on the centre slot, the others two to a pair
    set odd {}
    set index 0
    foreach count $counts {
        incr index
        if {$count % 2} {
            lappend odd [list $count $index]
        }
    }
    set odd [lmap item [lsort -integer -index 0 $odd] {lindex $item 1}]
    if {$centre ne {} && [llength $odd]} {
        lset grid {*}$centre [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }
    set next 0
    while {[llength $odd]} {
        lassign [lindex $pairs $next] - r c mr mc
        incr next
        lset grid $r $c [lindex $odd 0]
        lset grid $mr $mc [expr {[llength $odd] > 1 ? [lindex $odd 1] : 0}]
        set odd [lrange $odd 2 end]
    }

    # the even part of each count in whole pairs, from the centre out
    # Each pair goes to the capacitor furthest behind its share, less one pair for each unit
    # of its own beside the two slots, so that the capacitors interleave.
    set halves [lmap count $counts {expr {$count / 2}}]
    set total [tcl::mathop::+ {*}$halves]
    set taken [lrepeat [llength $halves] 0]
    for {set step 1} {$step <= $total} {incr step} {
        lassign [lindex $pairs $next] - r c mr mc
        incr next
        set best 0
        set least {}
        set item 0
        foreach half $halves have $taken {
            incr item
            if {$have >= $half} {
                continue
            }
            set beside 0
            foreach {sr sc} [list $r $c $mr $mc] {
                foreach {dr dc} {1 0 -1 0 0 1 0 -1} {
                    if {[lindex $grid [expr {$sr + $dr}] [expr {$sc + $dc}]] eq $item} {
                        incr beside
                    }
                }
            }
            set cost [expr {$beside - double($half) * $step / $total + $have}]
            if {$least eq {} || $cost < $least - 1e-9 ||
                (abs($cost - $least) <= 1e-9 && $half > [lindex $halves [expr {$best - 1}]])} {
                set best $item
                set least $cost
            }
        }
        lset taken [expr {$best - 1}] [expr {[lindex $taken [expr {$best - 1}]] + 1}]
        lset grid $r $c $best
        lset grid $mr $mc $best
    }
    return $grid
}

# side to which each column's top plates leave (1 right, -1 left), and the gaps that hold channels
# Gap g lies right of column g. The pattern is its own mirror image, so the columns stay symmetric.
proc lathecells::mimarray_channels {cols} {
    if {$cols == 1} {
        return {1 0}
    }
    set exits [lrepeat $cols 0]
    set gaps {}
    set half [expr {$cols / 2}]
    for {set j 0} {$j < $half} {incr j} {
        set side [expr {$j % 2 ? -1 : 1}]
        lset exits $j $side
        lset exits [expr {$cols - 1 - $j}] [expr {-$side}]
        set gap [expr {$side > 0 ? $j : $j - 1}]
        lappend gaps $gap [expr {$cols - 2 - $gap}]
    }
    if {$cols % 2} {
        # the centre column leaves left; an even half needs a channel on each side of it
        lset exits $half -1
        if {$half % 2 == 0} {
            lappend gaps [expr {$half - 1}] $half
        }
    }
    return [list $exits [lsort -unique -integer $gaps]]
}

# positions of every unit, channel and track
proc lathecells::mimarray_geometry {parameters} {
    dict with parameters {}
    set grid [mimarray_grid $counts]
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    lassign [mimarray_channels $cols] exits gaps

    # capacitors in each channel, by gap
    set tracks [dict create]
    foreach gap $gaps {
        dict set tracks $gap {}
    }
    foreach line $grid {
        for {set c 0} {$c < $cols} {incr c} {
            set item [lindex $line $c]
            if {$item > 0} {
                set gap [expr {[lindex $exits $c] > 0 ? $c : $c - 1}]
                dict lappend tracks $gap $item
            }
        }
    }
    set most 1
    dict for {gap items} $tracks {
        dict set tracks $gap [lsort -integer -unique $items]
        set most [expr {max($most, [llength [dict get $tracks $gap]])}]
    }

    # a channel holds a jumper via at each side and the tracks between them
    set via [expr {$rules::capm_to_m3 + $rules::via3_w / 2.0}]
    set side [expr {$via + $rules::mim_track_w / 2.0 + $rules::mim_track_clear}]
    set channel [expr {2 * $side + $most * $rules::mim_track_pitch \
                           - ($rules::mim_track_pitch - $rules::mim_track_w)}]

    # the dummy ring as a border of spare slots
    if {$ring} {
        set border [lrepeat [expr {$cols + 2}] 0]
        set drawn [list $border]
        foreach line $grid {
            lappend drawn [list 0 {*}$line 0]
        }
        lappend drawn $border
    } else {
        set drawn $grid
    }

    # lower-left corner of each drawn column and row, and the left edge of each channel
    set xs {}
    set channels [dict create]
    set x 0.0
    set total_cols [expr {$cols + 2 * $ring}]
    for {set i 0} {$i < $total_cols} {incr i} {
        lappend xs $x
        set x [expr {$x + $w}]
        if {[expr {$i - $ring}] in $gaps} {
            dict set channels [expr {$i - $ring}] $x
            set x [expr {$x + $channel}]
        } else {
            set x [expr {$x + $rules::mim_unit_space}]
        }
    }
    set ys {}
    for {set j 0} {$j < $rows + 2 * $ring} {incr j} {
        lappend ys [expr {$j * ($l + $rules::mim_unit_space)}]
    }
    return [dict create grid $grid drawn $drawn exits $exits tracks $tracks channel $channel \
                channels $channels via $via side $side xs $xs ys $ys]
}

# centre of the track of capacitor item in the channel of gap
proc lathecells::mimarray_track {geometry gap item} {
    set index [lsearch -exact [dict get $geometry tracks $gap] $item]
    expr {[dict get $geometry channels $gap] + [dict get $geometry side] + $rules::mim_track_w / 2.0 \
              + $index * $rules::mim_track_pitch}
}

# half a size, on the grid
proc lathecells::mimarray_half {value} {
    expr {[internal $value] / 2 / double($rules::scale)}
}

# the side of a dummy that faces away from the array, as a step in x and y
proc lathecells::mimarray_outward {i j cols rows ring} {
    if {$j == 0} {
        return {0 -1}
    }
    if {$ring && $j == $rows - 1} {
        return {0 1}
    }
    if {$ring && $i == 0} {
        return {-1 0}
    }
    if {$ring && $i == $cols - 1} {
        return {1 0}
    }
    return {0 -1}
}

# a dummy's top plate onto the bottom plate through a small contact on the side given
# The contact is kept small and away from the array, because metal4 on the bottom plate
# beside a unit adds to that unit alone.
proc lathecells::mimarray_dummy_contact {x y w l side metal4_name contacts_name} {
    upvar $metal4_name metal4 $contacts_name contacts
    lassign $side dx dy
    set half [expr {$rules::via3_w / 2.0}]
    set pad [expr {$rules::mim_track_w / 2.0}]
    set inner [expr {$rules::capm_over_mimcc + $half}]
    set outer [expr {$rules::capm_to_via3 + $half}]
    set xc [expr {$x + [mimarray_half $w]}]
    set yc [expr {$y + [mimarray_half $l]}]
    if {$dx == 0} {
        set edge [expr {$dy > 0 ? $y + $l : $y}]
        set c1 [list $xc [expr {$edge - $dy * $inner}]]
        set c2 [list $xc [expr {$edge + $dy * $outer}]]
    } else {
        set edge [expr {$dx > 0 ? $x + $w : $x}]
        set c1 [list [expr {$edge - $dx * $inner}] $yc]
        set c2 [list [expr {$edge + $dx * $outer}] $yc]
    }
    lassign $c1 x1 y1
    lassign $c2 x2 y2
    lappend metal4 [list [expr {min($x1, $x2) - $pad}] [expr {min($y1, $y2) - $pad}] \
                        [expr {max($x1, $x2) + $pad}] [expr {max($y1, $y2) + $pad}]]
    lappend contacts [list mimcc [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]]
    lappend contacts [list via3 $x2 $y2]
}

proc lathecells::mimarray_draw {parameters} {
    bbox_reset
    dict with parameters {}
    set geometry [mimarray_geometry $parameters]
    dict with geometry {}
    set half [expr {$rules::mim_track_w / 2.0}]
    set inset $rules::mim_patch_inset
    set band_gap [expr {max($rules::m3_space, $rules::m4_space) / 2.0}]
    set bottom [expr {-$rules::mim_bottom_reach}]
    set top [expr {[lindex $ys end] + $l}]
    set bus [expr {$top + $rules::mim_bus_gap}]
    set n [llength $counts]
    set metal3 {}
    set metal4 {}
    set contacts {}
    set low [dict create]

    # top plates: patch over each unit, a stub into the channel, a jumper under the other tracks
    set j 0
    foreach line $drawn y $ys {
        set i 0
        foreach item $line x $xs {
            if {$item == 0} {
                mimarray_dummy_contact $x $y $w $l [mimarray_outward $i $j [llength $xs] [llength $ys] $ring] \
                    metal4 contacts
                incr i
                continue
            }
            lappend metal4 [list [expr {$x + $inset}] [expr {$y + $inset}] \
                                [expr {$x + $w - $inset}] [expr {$y + $l - $inset}]]
            set e $rules::capm_over_mimcc
            lappend contacts [list mimcc [expr {$x + $e}] [expr {$y + $e}] \
                                  [expr {$x + $w - $e}] [expr {$y + $l - $e}]]
            set c [expr {$i - $ring}]
            set exit [lindex $exits $c]
            set gap [expr {$exit > 0 ? $c : $c - 1}]
            set xt [mimarray_track $geometry $gap $item]
            set yc [expr {$y + [mimarray_half $l]}]
            if {$exit > 0} {
                set edge [expr {$x + $w}]
                set y1 [expr {$yc + $band_gap}]
            } else {
                set edge $x
                set y1 [expr {$yc - $band_gap - $rules::mim_track_w}]
            }
            set y2 [expr {$y1 + $rules::mim_track_w}]
            set ym [expr {($y1 + $y2) / 2.0}]
            set xv [expr {$edge + $exit * $via}]
            lappend metal4 [list [expr {$edge - $exit * ($inset + $half)}] $y1 [expr {$xv + $exit * $half}] $y2]
            lappend metal3 [list [expr {$edge + $exit * $rules::capm_to_m3}] $y1 [expr {$xt + $exit * $half}] $y2]
            lappend contacts [list via3 $xv $ym] [list via3 $xt $ym]
            set key [list $gap $item]
            if {![dict exists $low $key] || $y1 < [dict get $low $key]} {
                dict set low $key $y1
            }
            incr i
        }
        incr j
    }

    # bottom plate: strips of metal3 between channels, joined by a bar below the array
    set e $rules::m3_over_capm
    set outer [expr {$ring ? $rules::mim_ring_margin : $e}]
    set first [lindex $xs 0]
    set reach $outer
    set count [llength $xs]
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $xs $i]
        if {[dict exists $channels [expr {$i - $ring}]] || $i == $count - 1} {
            set far [expr {$i == $count - 1 ? $outer : $e}]
            rect metal3 [expr {$first - $reach}] $bottom [expr {$x + $w + $far}] [expr {$top + $outer}]
            set first [lindex $xs [expr {$i + 1}]]
            set reach $e
        }
    }
    lassign [bbox] left - right -
    dict for {gap x} $channels {
        set right [expr {max($right, $x + $channel + $e)}]
    }
    set y0 [expr {$bottom - $rules::mim_bar_w}]
    rect metal3 $left $y0 $right $bottom

    # tracks on metal4 up each channel, then risers on metal3 under the bars of the other capacitors
    set bars {}
    for {set k 1} {$k <= $n} {incr k} {
        set y1 [expr {$bus + ($k - 1) * ($rules::mim_bar_w + $rules::m4_space)}]
        lappend bars [list $y1 [expr {$y1 + $rules::mim_bar_w}]]
    }
    set turn [expr {$bus - $rules::m4_space - $half}]
    dict for {key y1} $low {
        lassign $key gap item
        lassign [lindex $bars [expr {$item - 1}]] b1 b2
        set xt [mimarray_track $geometry $gap $item]
        lappend metal4 [list [expr {$xt - $half}] $y1 [expr {$xt + $half}] [expr {$turn + $half}]]
        lappend metal3 [list [expr {$xt - $half}] [expr {$turn - $half}] [expr {$xt + $half}] $b2]
        lappend contacts [list via3 $xt $turn] [list via3 $xt [expr {($b1 + $b2) / 2.0}]]
    }
    foreach box $metal3 {
        rect metal3 {*}$box
    }

    # capacitor layer over the bottom plate, then metal4 and the contacts
    foreach y $ys {
        foreach x $xs {
            rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
        }
    }
    foreach box $metal4 {
        rect metal4 {*}$box
    }
    set k 0
    foreach bar $bars {
        incr k
        lassign $bar y1 y2
        rect metal4 $left $y1 $right $y2
        port_label T$k metal4 $left $y1 $right $y2
    }
    foreach contact $contacts {
        if {[lindex $contact 0] eq "via3"} {
            lassign $contact - x y
            square via3 $x $y $rules::via3_w
        } else {
            rect {*}$contact
        }
    }
    port_label BOT metal3 $left $y0 $right $bottom
}

proc lathecells::mimarray_netlist {parameters cell} {
    dict with parameters {}
    set model $rules::mim_model
    set size [dict create w $w l $l]
    set ports {}
    set lines {}
    set k 0
    foreach count $counts {
        incr k
        lappend ports T$k
        for {set i 1} {$i <= $count} {incr i} {
            lappend lines [device_line XC${k}_$i [list T$k BOT] $model $size]
        }
    }
    lappend ports BOT

    # dummies have their top plate on the bottom plate
    set grid [mimarray_grid $counts]
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    set dummies [llength [lsearch -all -exact [concat {*}$grid] 0]]
    if {$ring} {
        incr dummies [expr {2 * ($rows + $cols) + 4}]
    }
    for {set i 1} {$i <= $dummies} {incr i} {
        lappend lines [device_line XD$i {BOT BOT} $model $size]
    }
    return [subckt $cell $ports $lines]
}
