namespace eval lathecells {}

proc lathecells::units_defaults {} {
    return {device n w 1 l 0.5 count 4 dummies 1 ring 1}
}

proc lathecells::units_convert {parameters} {
    convert_keys $parameters {device device w w l l m count count count dummies dummies ring ring}
}

proc lathecells::units_dialog {parameters} {
    magic::add_selectlist device "Device" {n p} $parameters
    magic::add_entry w "Unit width (um)" $parameters
    magic::add_entry l "Length (um)" $parameters
    magic::add_entry count "Units" $parameters
    magic::add_entry dummies "Dummies per end" $parameters
    magic::add_checkbox ring "Guard ring" $parameters
}

proc lathecells::units_check {parameters} {
    set device [dict get $parameters device]
    if {$device ni {n p}} {
        error "units: device '$device' is not n or p"
    }
    set parameters [check_lengths units $parameters [list w $rules::w_min $rules::w_max l $rules::l_min $rules::l_max]]

    # Sizes off the 10 nm grid are refused, because the kit's generator centres a device on
    # the origin and rounds each half of w and l to the 5 nm grid, which draws them 5 nm too large.
    foreach key {w l} {
        set value [dict get $parameters $key]
        set steps [expr {$value / $rules::generator_grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "units: $key $value is off the $rules::generator_grid um grid of the kit's generator"
        }
    }
    check_integers units $parameters [list count 1 $rules::units_count_max dummies 0 $rules::units_dummies_max ring 0 1]
}

proc lathecells::units_ports {parameters} {
    set ports {}
    for {set unit 1} {$unit <= [dict get $parameters count]} {incr unit} {
        lappend ports D$unit G$unit S$unit
    }
    lappend ports B
    return $ports
}

# one device of the kit's generator, moved right by x from the origin where it is drawn
# Everything within wide and high of the origin moves with it, so the origin must be clear.
proc lathecells::units_device {device w l x wide high} {
    set model [dict get $rules::device_model $device]
    set parameters [dict merge [sky130::${model}_defaults] [dict create w $w l $l m 1 nf 1 guard 0]]
    sky130::${model}_draw $parameters
    if {$x != 0} {
        box values [internal -$wide] [internal -$high] [internal $wide] [internal $high]
        select area
        move e [internal $x]i
        select clear
    }
}

proc lathecells::units_draw {parameters} {
    bbox_reset
    dict with parameters {}
    set total [expr {$count + 2 * $dummies}]
    set reach [expr {$rules::diffc_to_gate + $rules::diffc_w + $rules::diff_over_diffc}]
    set half [expr {$l / 2.0 + $reach}]
    set pitch [expr {2 * $half + $rules::diff_space}]
    set gate [expr {$w / 2.0 + [dict get $rules::polyc_to_diff $device] + $rules::polyc_w / 2.0}]
    set top [expr {$gate + $rules::polyc_w / 2.0 + $rules::poly_over_polyc_dir}]

    # devices from the right end, so that the origin is clear for each of them
    set high [expr {$top + 2 * $rules::nwell_over_mv}]
    for {set index [expr {$total - 1}]} {$index >= 0} {incr index -1} {
        set x [expr {$index * $pitch}]
        units_device $device $w $l $x $pitch $high
        bbox_add [expr {$x - $half}] [expr {-$top}] [expr {$x + $half}] $top
    }
    lassign [bbox] x1 y1 x2 y2

    # ports on the metal1 that the generator puts over the contacts of each unit
    set contact [expr {$l / 2.0 + $rules::diffc_to_gate + $rules::diffc_w / 2.0}]
    set across [expr {$rules::mcon_w / 2.0 + $rules::m1_over_mcon}]
    set along [expr {$w / 2.0 - $rules::diff_over_diffc + $rules::m1_over_mcon_dir}]
    set pad [expr {$l / 2.0 - $rules::poly_over_polyc_dir + $rules::m1_over_mcon_dir}]
    for {set unit 1} {$unit <= $count} {incr unit} {
        set x [expr {($dummies + $unit - 1) * $pitch}]
        set xd [expr {$x - $contact}]
        set xs [expr {$x + $contact}]
        port_label D$unit metal1 [expr {$xd - $across}] [expr {-$along}] [expr {$xd + $across}] $along
        port_label G$unit metal1 [expr {$x - $pad}] [expr {$gate - $across}] [expr {$x + $pad}] [expr {$gate + $across}]
        port_label S$unit metal1 [expr {$xs - $across}] [expr {-$along}] [expr {$xs + $across}] $along
    }

    # dummies under metal1 from the body below to the body above
    set margin $rules::ring_margin
    set places {}
    for {set i 0} {$i < $dummies} {incr i} {
        lappend places $i [expr {$total - 1 - $i}]
    }
    foreach index $places {
        set x [expr {$index * $pitch}]
        rect metal1 [expr {$x - $half}] [expr {$y1 - $margin}] [expr {$x + $half}] [expr {$y2 + $margin}]
    }

    body_around $device $ring $x1 $y1 $x2 $y2
}

proc lathecells::units_netlist {parameters cell} {
    dict with parameters {}
    set model [dict get $rules::device_model $device]
    set size [dict create w $w l $l]
    set lines {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend lines [device_line XU$unit [list D$unit G$unit S$unit B] $model $size]
    }
    # every terminal of a dummy is on the body
    for {set i 1} {$i <= 2 * $dummies} {incr i} {
        lappend lines [device_line XD$i {B B B B} $model $size]
    }
    return [subckt $cell [units_ports $parameters] $lines]
}
