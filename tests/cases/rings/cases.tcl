namespace eval rings_cases {
    variable clear 1.0
    variable pair {device p w 2 l 0.5 fingers 2 rows 1 dummies 1 ring 1}
}

# lathecells::make sets Magic's units back to its caller's, so each case sets internal units again
proc rings_cases::primitive {name cell parameters} {
    lathecells::make $name $cell $parameters
    units internal
}

# lathecells::make saves a cell under its path, which Magic then takes as the cell's name, so the
# cases load and save every cell by name in their folder. After a load the box stays in the
# previous cell until it is set again.
proc rings_cases::load_cell {cell} {
    load $cell -silent
    box values 0 0 0 0
}

proc rings_cases::extent {cell} {
    load_cell $cell
    select top cell
    box values
}

proc rings_cases::store {cell} {
    load_cell $cell
    save $cell
}

# cell placed in parent with its origin at x y, and a label in parent with its net over each
# metal3 port named in nets
proc rings_cases::place {parent cell x y nets} {
    load_cell $cell
    set ports {}
    dict for {port net} $nets {
        findlabel $port
        dict set ports $port [box values]
    }
    load_cell $parent
    getcell $cell child 0 0 parent $x $y
    dict for {port net} $nets {
        lassign [dict get $ports $port] x1 y1 x2 y2
        box values [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
        label $net c metal3
    }
}

# a guard ring in parent around cell, which is placed at x y, with its right side erased for open
proc rings_cases::ring {parent name kind cell x y {open 0}} {
    variable clear
    lassign [extent $cell] x1 y1 x2 y2
    set gap [lathecells::internal $clear]
    set scale $lathecells::rules::scale
    primitive guardring $name [list kind $kind ring 0.29 \
        width [expr {($x2 - $x1 + 2 * $gap) / double($scale)}] \
        height [expr {($y2 - $y1 + 2 * $gap) / double($scale)}]]
    if {$open} {
        open_right $name
    }
    place $parent $name [expr {$x + $x1 - $gap}] [expr {$y + $y1 - $gap}] {}
}

# everything of a guard ring right of its inner box erased
proc rings_cases::open_right {name} {
    lassign [extent $name] x1 y1 x2 y2
    set width [dict get [property parameters] width]
    box values [lathecells::internal $width] $y1 $x2 $y2
    erase
    store $name
}

proc rings_cases::parent {name} {
    cellname create $name
    load_cell $name
}

# x at which a second cell stands right of the first, which is placed at the origin
proc rings_cases::beside {first second} {
    variable clear
    lassign [extent $first] x1 y1 x2 y2
    lassign [extent $second] u1 v1 u2 v2
    expr {$x2 + 3 * [lathecells::internal $clear] - $u1}
}

namespace eval rings_cases {
    cd $lathecells::outdir
    units internal
    primitive diffpair rings_dp_p $pair
    primitive diffpair rings_dp_p_open [dict replace $pair ring 0]
    primitive diffpair rings_dp_n [dict replace $pair device n]
    set inputs {GA INP GB INN}

    # a p pair in its own n-tap ring inside a p-tap ring, and an n pair in its p-tap ring
    parent rings_pass_p
    place rings_pass_p rings_dp_p 0 0 $inputs
    ring rings_pass_p rings_gr_pass_p ptap rings_dp_p 0 0
    store rings_pass_p
    parent rings_pass_n
    place rings_pass_n rings_dp_n 0 0 $inputs
    store rings_pass_n

    # an open pair in an n-tap ring, in one without its right side, in a p-tap ring, and alone
    parent rings_closed_ntap
    place rings_closed_ntap rings_dp_p_open 0 0 $inputs
    ring rings_closed_ntap rings_gr_closed_ntap ntap rings_dp_p_open 0 0
    store rings_closed_ntap
    parent rings_open_side
    place rings_open_side rings_dp_p_open 0 0 $inputs
    ring rings_open_side rings_gr_open_side ntap rings_dp_p_open 0 0 1
    store rings_open_side
    parent rings_wrong_type
    place rings_wrong_type rings_dp_p_open 0 0 $inputs
    ring rings_wrong_type rings_gr_wrong_type ptap rings_dp_p_open 0 0
    store rings_wrong_type
    parent rings_no_ring
    place rings_no_ring rings_dp_p_open 0 0 $inputs
    store rings_no_ring

    # a pair in its ring with a second part of it outside, on both inputs or on one each
    set x [beside rings_dp_p rings_dp_p_open]
    foreach {name inside outside} {
        rings_part {GA INP GB INN} {GA INP GB INN}
        rings_inp_out {GA INN GB INN} {GA INP GB INP}
        rings_inn_out {GA INP GB INP} {GA INN GB INN}
    } {
        parent $name
        place $name rings_dp_p 0 0 $inside
        place $name rings_dp_p_open $x 0 $outside
        store $name
    }

    # gates on other nets, or on INP alone
    parent rings_other_nets
    place rings_other_nets rings_dp_p 0 0 {GA INA GB INB}
    store rings_other_nets
    parent rings_one_net
    place rings_one_net rings_dp_p 0 0 {GA INP GB INB}
    store rings_one_net

    # the labels of a subcell, which name no net of its parent
    parent rings_inner
    place rings_inner rings_dp_p 0 0 $inputs
    store rings_inner
    parent rings_sublabel
    place rings_sublabel rings_inner 0 0 {}
    store rings_sublabel
}
