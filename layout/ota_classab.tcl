lappend auto_path [pwd]
package require lathecells

# Every device of netlist/ota_classab.spice is placed here from the primitives, with its rings,
# the supply rings and the ports. The cell is not routed. Each port of a primitive is labelled
# with its net in the flattened schematic (x1/n is x1_n), so that the ring check can read it.

namespace eval ota {
    variable gap 2.0
    variable rail 1.5
    variable pair_clear 1.0
    variable cells {}
}

# one primitive cell of the OTA and the nets of its ports
proc ota::cell {name primitive parameters nets} {
    variable cells
    lathecells::make $primitive $name $parameters
    dict set cells $name [dict create box [lathecells::cell_box] nets $nets]
}

# a row of unit devices, each given as drain gate source, with the body and the dummies on body
proc ota::row_of {name device w l body devices} {
    set nets [dict create B $body]
    set k 0
    foreach terminals $devices {
        incr k
        lassign $terminals drain gate source
        dict set nets D$k $drain
        dict set nets G$k $gate
        dict set nets S$k $source
    }
    cell $name units [list device $device w $w l $l count $k dummies 1 ring 1] $nets
}

# a series stack of levels from top to bottom, its inner nodes named prefix_1 ... prefix_n-1
proc ota::stack {name device w l series parallel top gate bottom prefix} {
    set nets [dict create G $gate B [dict get {n VSS p VDD} $device] T0 $top T$series $bottom]
    for {set level 1} {$level < $series} {incr level} {
        dict set nets T$level ${prefix}_$level
    }
    cell $name stack [list device $device w $w l $l series $series parallel $parallel dummies 1 ring 1] $nets
}

proc ota::wide {name} {
    variable cells
    lassign [dict get $cells $name box] x1 y1 x2 y2
    expr {$x2 - $x1}
}

proc ota::tall {name} {
    variable cells
    lassign [dict get $cells $name box] x1 y1 x2 y2
    expr {$y2 - $y1}
}

proc ota::snapped {value} {
    expr {round($value / $lathecells::rules::grid) * $lathecells::rules::grid}
}

proc ota::put {name x y {flip {}}} {
    variable cells
    variable extents
    lappend extents [lathecells::place $name [dict get $cells $name box] $name [snapped $x] [snapped $y] \
        [dict get $cells $name nets] $flip]
}

# the greatest distance from the axis of anything placed between the heights low and high
proc ota::clearance {high low} {
    variable extents
    set reach 0.0
    foreach extent $extents {
        lassign $extent x1 y1 x2 y2
        if {$y1 < $high && $y2 > $low} {
            set reach [expr {max($reach, abs($x1), abs($x2))}]
        }
    }
    return $reach
}

# a cell centred on the axis with its top at y; returns its bottom
proc ota::centre {name top} {
    variable gap
    set bottom [expr {$top - [tall $name]}]
    put $name [expr {-[wide $name] / 2.0}] $bottom
    expr {$bottom - $gap}
}

# two cells mirrored about the axis, inner edges offset from it, tops at y; returns the lower bottom
proc ota::mirrored {left right offset top} {
    variable gap
    put $left [expr {-$offset - [wide $left]}] [expr {$top - [tall $left]}]
    put $right $offset [expr {$top - [tall $right]}] h
    expr {$top - max([tall $left], [tall $right]) - $gap}
}

# cells top down in columns from x1 and the height top, a new column where the next cell
# would reach lower than height; returns the lowest bottom
proc ota::columns {names x1 top height} {
    variable gap
    set x $x1
    set y $top
    set column 0.0
    foreach name $names {
        if {$y < $top && $y - [tall $name] < $top - $height} {
            set x [expr {$x + $column + $gap}]
            set y $top
            set column 0.0
        }
        put $name $x [expr {$y - [tall $name]}]
        set y [expr {$y - [tall $name] - $gap}]
        set column [expr {max($column, [wide $name])}]
    }
    return [expr {$top - $height}]
}

# primitive cells
proc ota::make_cells {} {
    variable pair_clear

    # tail, one level of 21 units a side, and the input pair in its n-well ring inside a p-tap ring
    stack ota_tail1 p 2 2 1 21 VDD xtail_G1 tail {}
    stack ota_tail2 p 2 2 1 21 VDD xtail_G2 tail {}
    cell ota_input_pair diffpair {device p w 20 l 0.5 fingers 12 rows 2 dummies 1 ring 1} \
        {DA xcore_D1 DB xcore_D2 GA INP GB INN S tail B VDD}
    cell ota_input_ring guardring [list kind ptap \
        width [snapped [expr {[wide ota_input_pair] + 2 * $pair_clear}]] \
        height [snapped [expr {[tall ota_input_pair] + 2 * $pair_clear}]] ring 0.29] {R VSS}

    # core cascodes, bottom sources and push-pull devices, the rows of single devices split into
    # one cell a side, so that the side halves mirror each other
    row_of ota_pcascode1 p 10 1 VDD {{OUTN vbpc xcore_D1}}
    row_of ota_pcascode2 p 10 1 VDD {{OUTP vbpc xcore_D2}}
    row_of ota_ncascode1 n 5 1 VSS {{OUTN IBIAS xcore_S5}}
    row_of ota_ncascode2 n 5 1 VSS {{OUTP IBIAS xcore_S6}}
    cell ota_bottom diffpair {device n w 1 l 2 fingers 10 rows 2 dummies 1 ring 1} \
        {DA xcore_S5 DB xcore_S6 GA vctrl GB vctrl S VSS B VSS}
    cell ota_pushpull diffpair {device n w 10 l 1 fingers 2 rows 1 dummies 1 ring 1} \
        {DA xcore_S5 DB xcore_S6 GA xcore_G13 GB xcore_G14 S VSS B VSS}
    row_of ota_core_pd1 n 1 0.5 VSS {{xcore_S5 PD VSS} {xcore_X13 PD VSS}}
    row_of ota_core_pd2 n 1 0.5 VSS {{xcore_S6 PD VSS} {xcore_X14 PD VSS}}
    row_of ota_boost_switch1 n 8 0.5 VSS {{xcore_G13 boostb vpp} {xcore_G13 BOOST xcore_X13}}
    row_of ota_boost_switch2 n 8 0.5 VSS {{xcore_G14 boostb vpp} {xcore_G14 BOOST xcore_X14}}

    # tail switches
    row_of ota_tail_switch1 p 8 0.5 VDD {{xtail_G1 BOOST vbp} {xtail_G1 boostb xtail_X1}}
    row_of ota_tail_switch2 p 8 0.5 VDD {{xtail_G2 BOOST vbp} {xtail_G2 boostb xtail_X2}}
    row_of ota_tail_pd p 1 0.5 VDD {{xtail_G1 pdb VDD} {tail pdb VDD} {xtail_G2 pdb VDD}}

    # coupling capacitors and their bias resistors, one of each a side
    foreach {side input} {1 INP 2 INN} {
        set gate [dict get {1 xcore_X13 2 xcore_X14} $side]
        cell ota_push_cap$side mimarray {w 12.5 l 12.5 counts 4 ring 0} [list T1 $gate BOT $input]
        cell ota_tail_cap$side mimarray {w 14.22 l 14.22 counts 1 ring 0} [list T1 xtail_X$side BOT $input]
    }
    foreach side {1 2} {
        set gate [dict get {1 xcore_X13 2 xcore_X14} $side]
        cell ota_push_res$side ladder {width 0.35 length 81.125 units 2 taps {} dummies 1} [list T0 vpp T1 $gate B VSS]
        cell ota_tail_res$side ladder {width 0.35 length 81.125 units 4 taps {} dummies 1} [list T0 vbp T1 xtail_X$side B VSS]
    }

    # bias: the reference stacks of 8 levels, MN0 of 16 units and MN1 and MP0 of 8 a level
    cell ota_bias_res ladder {width 0.35 length 33.25 units 2 taps {} dummies 1} {T0 vref T1 IBIAS B VSS}
    stack ota_mn0 n 1 4 8 16 vref vref VSS xbias_mn0
    stack ota_mn1 n 1 4 8 8 vbp vref VSS xbias_mn1
    stack ota_mp0 p 2 2 8 8 VDD vbp vbp xbias_mp0
    stack ota_mpp p 2 2 4 1 VDD vbp vpp xbias_mpp
    stack ota_mp1 p 0.6 4 2 1 tail vbpc vbpc xbias_PS
    row_of ota_mn2 n 1 4 VSS {{vbpc vref VSS}}
    row_of ota_mnp n 2.5 1 VSS {{vpp vpp VSS}}

    # small switches and logic of the bias, the tail's BOOST inverter and the power-down block
    row_of ota_logic_n n 1 0.5 VSS {
        {vref PD VSS} {IBIAS PD VSS} {vpp PD VSS} {boostb BOOST VSS}
        {pdb PD VSS} {vctrl PD VSS} {OUTP PD VCM} {OUTN PD VCM}}
    row_of ota_logic_p p 1 0.5 VDD {{vbp pdb VDD} {vbpc pdb VDD} {OUTP pdb VCM} {OUTN pdb VCM}}
    row_of ota_logic_p2 p 2 0.5 VDD {
        {xcmfb_P1 xcmfb_P1B VDD} {boostb BOOST VDD} {pdb PD VDD} {xcmfb_P2 xcmfb_P2B VDD}}

    # CMFB, phase A left and phase B right
    foreach {phase clock own other} {A PHI1 1 2 B PHI2 2 1} {
        set b [string tolower $phase]
        cell ota_cmfb_cap${phase}1 mimarray {w 7 l 7 counts 1 ring 0} [list T1 xcmfb_T${phase}1 BOT xcmfb_B${phase}1]
        cell ota_cmfb_cap${phase}2 mimarray {w 7 l 7 counts 1 ring 0} [list T1 xcmfb_T${phase}2 BOT xcmfb_B${phase}2]
        set p xcmfb_P$own
        set pb xcmfb_P${own}B
        set q xcmfb_P$other
        set qb xcmfb_P${other}B
        set n xcmfb_N$phase
        row_of ota_cmfb_n$b n 1 0.5 VSS [list \
            [list $pb pdb $n] [list $n $clock VSS] [list $n PD VSS] [list $p $pb VSS] [list vctrl $pb vctrl] \
            [list xcmfb_B${phase}1 $p vctrl] [list xcmfb_B${phase}2 $p vctrl] \
            [list xcmfb_B${phase}1 $q vref] [list xcmfb_B${phase}2 $q vref] \
            [list xcmfb_B${phase}1 PD VCM] [list xcmfb_B${phase}2 PD VCM] \
            [list xcmfb_T${phase}1 $p OUTP] [list xcmfb_T${phase}2 $p OUTN] \
            [list xcmfb_T${phase}1 $q VCM] [list xcmfb_T${phase}2 $q VCM] \
            [list xcmfb_T${phase}1 PD VCM] [list xcmfb_T${phase}2 PD VCM]]
        row_of ota_cmfb_p$b p 1 0.5 VDD [list \
            [list $pb $clock VDD] [list $pb pdb VDD] \
            [list xcmfb_T${phase}1 $pb OUTP] [list xcmfb_T${phase}2 $pb OUTN] \
            [list xcmfb_T${phase}1 $qb VCM] [list xcmfb_T${phase}2 $qb VCM] \
            [list xcmfb_T${phase}1 pdb VCM] [list xcmfb_T${phase}2 pdb VCM]]
    }
}

# floorplan, from VDD at the top down to VSS, symmetric about the axis of the input pair
proc ota::floorplan {} {
    variable gap
    variable rail
    variable pair_clear
    variable extents {}
    lathecells::bbox_reset
    addpath [file normalize $lathecells::outdir]
    cellname create ota_classab
    load ota_classab -silent

    # core column: the two tail halves, the input pair in its rings, the bottom sources
    set y 0.0
    foreach name {ota_tail1 ota_tail2 ota_tail_pd} {
        set y [centre $name $y]
    }
    set ring_top $y
    set y [centre ota_input_ring $y]
    put ota_input_pair [expr {-[wide ota_input_pair] / 2.0}] \
        [expr {$ring_top - 0.29 - $pair_clear - [tall ota_input_pair]}]
    foreach name {ota_bottom ota_pushpull} {
        set y [centre $name $y]
    }
    set core_bottom $y

    # beside the pair a column of the split rows a side, then the bias resistors, then the
    # coupling capacitors, farthest from the pair
    set low $ring_top
    set column 0.0
    foreach name {ota_tail_switch ota_pcascode ota_ncascode ota_core_pd ota_boost_switch} {
        set offset_here [expr {[clearance $low [expr {$low - [tall ${name}1]}]] + $gap}]
        set low [mirrored ${name}1 ${name}2 $offset_here $low]
        set column [expr {max($column, $offset_here + [wide ${name}1])}]
    }
    set offset [expr {$column + $gap}]
    mirrored ota_tail_res1 ota_tail_res2 $offset $ring_top
    set offset [expr {$offset + [wide ota_tail_res1] + $gap}]
    set low [mirrored ota_push_res1 ota_push_res2 $offset $ring_top]
    set offset [expr {$offset + [wide ota_push_res1] + $gap}]
    set top [expr {$offset > [wide ota_tail1] / 2.0 + $gap ? 0.0 : $ring_top}]
    foreach name {ota_push_cap ota_tail_cap} {
        set top [mirrored ${name}1 ${name}2 $offset $top]
    }
    set inner $offset
    foreach number {1 2} {
        set down [mirrored ota_cmfb_capA$number ota_cmfb_capB$number $inner $top]
        set inner [expr {$inner + [wide ota_cmfb_capA$number] + $gap}]
    }

    # the bias stacks below the capacitors, the NMOS references left and the PMOS ones right
    put ota_mn0 [expr {-$offset - [wide ota_push_cap1]}] [expr {$down - [tall ota_mn0]}]
    set y_left [expr {$down - [tall ota_mn0] - $gap}]
    set y_right $down
    foreach row {{ota_mp0} {ota_mpp ota_mp1}} {
        set x $offset
        set lowest $y_right
        foreach name $row {
            put $name $x [expr {$y_right - [tall $name]}]
            set x [expr {$x + [wide $name] + $gap}]
            set lowest [expr {min($lowest, $y_right - [tall $name])}]
        }
        set y_right [expr {$lowest - $gap}]
    }
    set y [expr {min($low, $core_bottom, $y_left, $y_right)}]

    # the rest in columns below, as tall as the tallest of them
    lassign [lathecells::bbox] x1 y1 x2 y2
    columns {ota_bias_res ota_mn1 ota_mn2 ota_mnp ota_logic_n ota_logic_p ota_logic_p2
             ota_cmfb_na ota_cmfb_nb ota_cmfb_pa ota_cmfb_pb} $x1 $y [tall ota_bias_res]

    # supply rings on metal4, VDD inside VSS, and the ports on metal3 outside them
    lassign [lathecells::bbox] x1 y1 x2 y2
    set signals {INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD}
    set margin 1.0
    foreach net {VDD VSS} {
        set ox1 [snapped [expr {$x1 - $margin - $rail}]]
        set oy1 [snapped [expr {$y1 - $margin - $rail}]]
        set ox2 [snapped [expr {$x2 + $margin + $rail}]]
        set oy2 [snapped [expr {$y2 + $margin + $rail}]]
        lathecells::rect metal4 $ox1 $oy1 $ox2 [expr {$oy1 + $rail}]
        lathecells::rect metal4 $ox1 [expr {$oy2 - $rail}] $ox2 $oy2
        lathecells::rect metal4 $ox1 $oy1 [expr {$ox1 + $rail}] $oy2
        lathecells::rect metal4 [expr {$ox2 - $rail}] $oy1 $ox2 $oy2
        lathecells::port_label $net metal4 $ox1 [expr {$oy2 - $rail}] $ox2 $oy2
        set margin [expr {$margin + $rail + 1.0}]
    }
    set pitch [expr {($ox2 - $ox1) / ([llength $signals] + 1)}]
    set pin_y [expr {$oy1 - 2.0}]
    set k 0
    foreach net $signals {
        set x [snapped [expr {$ox1 + [incr k] * $pitch}]]
        lathecells::rect metal3 [expr {$x - 0.5}] $pin_y [expr {$x + 0.5}] [expr {$pin_y + 1.0}]
        lathecells::port_label $net metal3 [expr {$x - 0.5}] $pin_y [expr {$x + 0.5}] [expr {$pin_y + 1.0}]
    }

    lassign [lathecells::bbox] x1 y1 x2 y2
    puts [format "ota_classab: %.2f um by %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [expr {($x2 - $x1) * ($y2 - $y1)}]]
    property library lathecells
    save [file join $lathecells::outdir ota_classab.mag]
}

# Magic exits 0 after an error in a script, so the error is turned into exit 1 here.
if {[catch {
    units internal
    ota::make_cells
    ota::floorplan
} message]} {
    puts stderr "ota_classab: $message"
    exit 1
}
exit 0
