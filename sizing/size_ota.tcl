package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] lookup.tcl]
source [file join [file dirname [file normalize [info script]]] booster.tcl]

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # estimates that the layout must prove, per output unless named otherwise, and the values
    # that the schematic set: the junctions and switches on each output, read from its output
    # admittance, and the level diode and resistor of the cascode gates. The placed cell carries
    # 6 fF of c_wire on each output before routing (OTA layout, Parasitic estimate).
    variable estimate {
        c_wire 0.05e-12
        c_sense 0.05e-12
        c_switch 0.075e-12
        swing 0.25
        vdsat_margin 0.05
        slew_drive 0.25
        iq_margin 0.10
        gain_margin_db 6
        ibias 1e-6
        rb_tau 1e-6
        xhigh_sheet 2000.0
        level_p {0.6 4 2}
        level_n 66.5
    }

    # sizes that simulation of the schematic set after the search, where the tables cannot give
    # them (OTA sizing page, Booster): the tail and its reference, whose stacks of short units
    # conduct less than one unit of the same W/L, so that the tail current is read from the
    # schematic at tt; the bottom current sources on vctrl, whose count balances vctrl against
    # vref; the push-pull bottom devices beside them, whose gates are coupled to the inputs and
    # biased in weak inversion from their own diode, with their current read from the schematic
    # at tt; their coupling capacitors and bias resistors; and the CMFB capacitors. Sides,
    # widths and lengths are in um.
    variable drawn {
        tail_unit 2
        tail_l 2
        tail_fingers 21
        itail 24.55e-6
        load_unit 1
        load_l 2
        load_fingers 10
        push_w 20
        push_l 1
        push_id 1.22e-6
        push_diode {2.5 1}
        push_source {2 2 4}
        tail_coupling_side 14.22
        tail_bias_l 324.5
        bottom_coupling_side 12.5
        bottom_coupling_units 4
        bottom_bias_l 162.25
        sense_side 7
        ref_n {1 4 8 16 8}
        ref_p {2 2 8 8}
    }

    # candidate sizes that the search walks through
    variable candidates {
        pair_l {0.5 1 2}
        pair_fingers {4 8 12 16}
        pair_w {5 10 15 20}
        cascode_l {0.5 1}
        cascode_w {5 10 20 40}
        load_gm_id 6
        load_l 4
        tail_gm_id {6}
        tail_l {3}
        boost_coupling {3 4 6}
        mirror_b {1 1.5 2 2.5 3 4}
        mirror_l {1 2 4}
        mirror_gm_id 8
    }
}

# the text of each [[tag]] block of a TOML file, up to the next block of any kind
proc sizing::blocks {path tag} {
    if {![file readable $path]} {
        error "size_ota: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set blocks {}
    foreach block [lrange [split [regsub -all "\\\[\\\[$tag\\\]\\\]" $text \x01] \x01] 1 end] {
        lappend blocks [lindex [split [regsub -all {\[\[} $block \x02] \x02] 0]
    }
    return $blocks
}

# limits of the named rows from a locked limits file
proc sizing::read_limits {path} {
    set limits {}
    foreach block [blocks $path spec] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            error "size_ota: a spec block of $path has no name"
        }
        set row {}
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)" $block -> value]} {
                if {![string is double -strict $value]} {
                    error "size_ota: $key of row $name in $path is not a number: $value"
                }
                dict set row $key $value
            }
        }
        dict set limits $name $row
    }
    foreach {name key} {iq max gbw min pm min noise max gain min slew min boost min} {
        if {![dict exists $limits $name $key]} {
            error "size_ota: row $name has no $key limit in $path"
        }
    }
    return $limits
}

# corners of a signoff configuration
proc sizing::read_corners {path} {
    set corners {}
    foreach block [blocks $path corner] {
        set corner {}
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                error "size_ota: a corner of $path has no $key"
            }
            dict set corner $key $value
        }
        lappend corners $corner
    }
    if {[llength $corners] == 0} {
        error "size_ota: $path has no corners"
    }
    return $corners
}

proc sizing::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "size_ota: there is no corner $name"
}

# the entry of results whose figure is worst, max or min meaning the worst is the largest or least
proc sizing::worst {results figure sense} {
    set best {}
    foreach {name figures} $results {
        if {![dict exists $figures $figure]} {
            error "size_ota: corner $name has no $figure"
        }
        set value [dict get $figures $figure]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "size_ota: $figure at $name is not a number: $value"
        }
        if {$best eq "" || ($sense eq "max" && $value > [lindex $best 1]) || ($sense eq "min" && $value < [lindex $best 1])} {
            set best [list $name $value]
        }
    }
    if {$best eq ""} {
        error "size_ota: no corner has $figure"
    }
    return $best
}

# operating point of a device of total width w carrying id
# A drain or body voltage beyond the table is read at its edge, which takes gds at the highest
# tabulated drain voltage and the body effect at the highest tabulated body voltage.
proc sizing::device {table corner l vds vsb id w} {
    set grid [gmid::grid $table]
    set vds [clamp $vds [lindex [dict get $grid vds] 0] [lindex [dict get $grid vds] end]]
    set vsb [clamp $vsb [lindex [dict get $grid vsb] 0] [lindex [dict get $grid vsb] end]]
    set entry [gmid::at_id $table [dict get $corner process] [dict get $corner temp] $l $vds $vsb [expr {$id / $w}]]
    dict with entry {}
    set gm [expr {$gm_id * $id}]
    return [dict create id $id w $w l $l vgs $vgs vds $vds gm $gm gds [expr {$gm / $gm_gds}] \
        gm_id $gm_id cgg [expr {$cgg_w * $w}] cdd [expr {$cdd_w * $w}] vth $vth \
        sid [expr {($sid_white + $sid_flicker) * $w / 10.0}] sid_white [expr {$sid_white * $w / 10.0}] \
        vdsat [expr {2.0 / $gm_id}]]
}

# width that gives gm_id at id in the corner
proc sizing::width_for {table corner l vds vsb gm_id id} {
    set entry [gmid::at_gmid $table [dict get $corner process] [dict get $corner temp] $l $vds $vsb $gm_id]
    return [expr {$id / [dict get $entry id_w]}]
}

proc sizing::clamp {value low high} {
    expr {min(max($value, $low), $high)}
}

# figures of the telescopic core at one corner with ldiff between the outputs
proc sizing::telescopic {tables design corner ldiff} {
    variable estimate
    set n [dict get $tables n]
    set p [dict get $tables p]
    set vdd [dict get $corner vdd]
    set vcm [dict get $design vcm]
    set itail [dict get $design itail]
    set i1 [expr {($itail - [dict get $design ib_pcasc]) / 2.0}]

    # devices at their operating points
    # every pfet body is on VDD, so the pair's source-body voltage follows its own VSG
    set vsb_pair 0.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set pair [device $p $corner [dict get $design pair_l] 0.3 $vsb_pair $i1 [dict get $design pair_w]]
        set vsb_pair [expr {$vdd - $vcm - [dict get $pair vgs]}]
    }
    set i_load [expr {[dict exists $design push_id] ? $i1 - [dict get $design push_id] : $i1}]
    set load [device $n $corner [dict get $design load_l] 0.3 0 $i_load [dict get $design load_w]]
    set vsource [expr {[dict get $load vdsat] + [dict get $estimate vdsat_margin]}]
    set ncasc [device $n $corner [dict get $design ncasc_l] [expr {$vcm - $vsource}] $vsource $i1 [dict get $design ncasc_w]]
    set vsd_pair [expr {[dict get $pair vdsat] + 2 * [dict get $estimate vdsat_margin]}]
    set pcasc [device $p $corner [dict get $design pcasc_l] [expr {[dict get $pair vgs] - $vsd_pair}] \
        [expr {$vdd - $vcm - [dict get $pair vgs] + $vsd_pair}] $i1 [dict get $design pcasc_w]]
    set vsd_tail [expr {$vdd - $vcm - [dict get $pair vgs]}]
    set tail [device $p $corner [dict get $design tail_l] $vsd_tail 0 [expr {$itail / 2.0}] [dict get $design tail_w]]

    # capacitance on each output and the booster's coupling
    set cg_tail [dict get $tail cgg]
    set cb [dict get $design cb]
    set coupling [expr {$cb / ($cb + $cg_tail)}]
    set c_sense [expr {[dict exists $design c_sense] ? [dict get $design c_sense] : [dict get $estimate c_sense]}]
    set c_out [expr {[dict get $pcasc cdd] + [dict get $ncasc cdd] + [dict get $pair cgg] + [dict get $estimate c_wire] \
        + $c_sense + [dict get $estimate c_switch] + $cb * $cg_tail / ($cb + $cg_tail)}]
    set c_total [expr {$ldiff + $c_out / 2.0}]
    set gm1 [dict get $pair gm]
    set gbw [expr {$gm1 / (2 * acos(-1) * 2 * $c_total)}]

    # gain, poles and phase margin
    set r_up [expr {[dict get $pcasc gm] / [dict get $pcasc gds] / [dict get $pair gds]}]
    set r_down [expr {[dict get $ncasc gm] / [dict get $ncasc gds] / [dict get $load gds]}]
    set gain [expr {$gm1 * $r_up * $r_down / ($r_up + $r_down)}]
    set c_a [expr {[dict get $pair cdd] + [dict get $pcasc cgg]}]
    set c_b [expr {[dict get $load cdd] + [dict get $ncasc cgg]}]
    set pole_a [expr {[dict get $pcasc gm] / (2 * acos(-1) * $c_a)}]
    set pole_b [expr {[dict get $ncasc gm] / (2 * acos(-1) * $c_b)}]
    set pm [expr {90.0 - (atan($gbw / $pole_a) + atan($gbw / $pole_b)) * 180 / acos(-1)}]

    # input-referred noise at 100 kHz, both halves, cascodes left out
    set sid_push 0.0
    if {[dict exists $design push_id]} {
        set push [device $n $corner [dict get $design push_l] 0.3 0 [dict get $design push_id] [dict get $design push_w]]
        set sid_push [dict get $push sid]
    }
    set noise [expr {sqrt(2.0 * ([dict get $pair sid] + [dict get $load sid] + $sid_push)) / $gm1}]

    # slew with the static tail and with the boosted one at the mid-slew drive
    set sr_static [expr {$itail / (2 * $c_total)}]
    if {[dict exists $design cp]} {
        # the push-pull booster of the schematic (sizing/booster.tcl), at the mid-slew drive
        set currents [booster::currents $n $p $corner $tail $push [dict get $design cb] [dict get $design cp] \
            [dict get $estimate slew_drive]]
        set i_boost [dict get $currents differential]
        lassign [booster::slew $n $p $corner $tail $push [dict get $design cb] [dict get $design cp] $itail $c_total \
            [expr {4 * [dict get $estimate slew_drive]}]] sr_boost sr_static
    } else {
        set i_boost [boosted_tail $p $corner $design $tail $vsd_tail]
        set sr_boost [expr {$i_boost / (2 * $c_total)}]
    }

    # headroom and the range of VCM
    set vcm_max [expr {$vdd - [dict get $pair vgs] - [dict get $tail vdsat] - [dict get $estimate vdsat_margin]}]
    set vcm_min [expr {[dict get $load vdsat] + [dict get $ncasc vdsat] + 2 * [dict get $estimate vdsat_margin] + [dict get $estimate swing]}]
    set up_swing [expr {[dict get $pair vgs] - $vsd_pair - [dict get $pcasc vdsat] - [dict get $estimate vdsat_margin]}]
    set down_swing [expr {$vcm - [dict get $load vdsat] - [dict get $ncasc vdsat] - 2 * [dict get $estimate vdsat_margin]}]

    # supply current with the mirror errors of the bias chain
    set iq [iq_telescopic $tables $design $corner $tail $vsd_tail]
    if {[dict exists $design push_id]} {
        # the diode of vpp carries the push-pull current scaled by its width
        set iq [expr {$iq + 1e6 * [dict get $design push_id] * [lindex [dict get $design push_diode] 0] / [dict get $design push_w]}]
    }

    return [dict create gbw_mhz [expr {$gbw / 1e6}] pm_deg $pm gain_db [expr {20 * log10($gain)}] \
        noise_nv [expr {$noise * 1e9}] sr_vus [expr {$sr_boost / 1e6}] sr_static_vus [expr {$sr_static / 1e6}] \
        boost_x [expr {$sr_boost / $sr_static}] iq_ua $iq iq_static_ua $iq \
        vcm_min $vcm_min vcm_max $vcm_max up_swing $up_swing down_swing $down_swing c_out_ff [expr {$c_out * 1e15}] \
        pole_a_mhz [expr {$pole_a / 1e6}] pole_b_mhz [expr {$pole_b / 1e6}] \
        gm1_us [expr {$gm1 * 1e6}] pair_gm_id [dict get $pair gm_id] i_boost_ua [expr {$i_boost * 1e6}] \
        vsd_tail $vsd_tail]
}

# tail current of both booster devices when the inputs are driven apart by the mid-slew drive
# Each device's gate follows one input through its coupling capacitor, less the share that the
# gate capacitance takes, so one device opens and the other closes.
proc sizing::boosted_tail {p corner design tail vsd_tail} {
    variable estimate
    set cb [dict get $design cb]
    set swing [expr {$cb / ($cb + [dict get $tail cgg]) * [dict get $estimate slew_drive]}]
    set vsg [dict get $tail vgs]
    set vgs_max [lindex [dict get [gmid::grid $p] vgs] end]
    set vgs_min [lindex [dict get [gmid::grid $p] vgs] 0]
    set total 0.0
    foreach vgs [list [expr {$vsg + $swing}] [expr {$vsg - $swing}]] {
        if {$vgs > $vgs_max} {
            error "size_ota: the booster drives its gate to [format %.2f $vgs] V, above the table"
        }
        if {$vgs >= $vgs_min} {
            set entry [gmid::at $p [dict get $corner process] [dict get $corner temp] [dict get $tail l] [dict get $tail vds] 0 $vgs]
            set total [expr {$total + [dict get $entry id_w] * [dict get $tail w]}]
        }
    }
    return $total
}

# supply current of the telescopic core in uA
# IBIAS feeds a diode, and a mirror of it feeds the p diode of the tail. Each mirror error is the
# drain voltage difference times gds/ID.
proc sizing::iq_telescopic {tables design corner tail vsd_tail} {
    variable estimate
    set n [dict get $tables n]
    set p [dict get $tables p]
    set vdd [dict get $corner vdd]
    set ibias [dict get $estimate ibias]
    set ref_n [device $n $corner [dict get $design load_l] 1.0 0 $ibias [dict get $design ref_n_w]]
    set ib_tail [dict get $design ib_tail]
    set ref_p [device $p $corner [dict get $design tail_l] 1.0 0 $ib_tail [dict get $design tail_unit]]
    set vds_mirror [expr {$vdd - [dict get $ref_p vgs]}]
    set error_n [expr {([dict get $ref_n gds] / $ibias) * ($vds_mirror - [dict get $ref_n vgs])}]
    set error_p [expr {([dict get $tail gds] / [dict get $tail id]) * ($vsd_tail - [dict get $ref_p vgs])}]
    return [expr {[iq_sum $ibias $ib_tail [dict get $design itail] $error_n $error_p] * 1e6}]
}

# the branches of the telescopic OTA, the n mirror error on the tail diode and the tail, the p
# error on the tail
proc sizing::iq_sum {ibias ib_tail itail error_n error_p} {
    return [expr {$ibias + $ib_tail * (1 + $error_n) + $itail * (1 + $error_n) * (1 + $error_p)}]
}

# the branches of the current-mirror OTA, tail, two transfer branches, two outputs and the bias
proc sizing::iq_currentmirror {i1 b ib_tail ibias} {
    return [expr {2 * $i1 * (2 + $b) + $ib_tail + $ibias}]
}

# figures of the current-mirror OTA with cross mirrors at one corner
proc sizing::currentmirror {tables design corner ldiff} {
    variable estimate
    set n [dict get $tables n]
    set p [dict get $tables p]
    set vdd [dict get $corner vdd]
    set i1 [dict get $design i1]
    set b [dict get $design b]
    set l [dict get $design mirror_l]

    set pair [device $p $corner [dict get $design pair_l] 1.0 0 $i1 [dict get $design pair_w]]
    set ndiode [device $n $corner $l 1.0 0 $i1 [dict get $design n_w]]
    set pdiode [device $p $corner $l 1.0 0 $i1 [dict get $design p_w]]
    set nout [device $n $corner $l 1.0 0 [expr {$b * $i1}] [expr {$b * [dict get $design n_w]}]]
    set pout [device $p $corner $l 1.0 0 [expr {$b * $i1}] [expr {$b * [dict get $design p_w]}]]

    set c_out [expr {[dict get $nout cdd] + [dict get $pout cdd] + [dict get $pair cgg] + [dict get $estimate c_wire] \
        + [dict get $estimate c_sense] + [dict get $estimate c_switch]}]
    set c_total [expr {$ldiff + $c_out / 2.0}]
    set gm1 [dict get $pair gm]
    set gbw [expr {$b * $gm1 / (2 * acos(-1) * $c_total)}]
    set gain [expr {$b * $gm1 / ([dict get $nout gds] + [dict get $pout gds])}]

    # the n diode drives its transfer copy and its output copy, the p diode its output copy
    set c_n [expr {[dict get $ndiode cgg] * (2 + $b) + [dict get $ndiode cdd] + [dict get $pair cdd]}]
    set c_p [expr {[dict get $pdiode cgg] * (1 + $b) + [dict get $pdiode cdd] + [dict get $ndiode cdd]}]
    set pole_n [expr {[dict get $ndiode gm] / (2 * acos(-1) * $c_n)}]
    set pole_p [expr {[dict get $pdiode gm] / (2 * acos(-1) * $c_p)}]
    # half of each output current passes the p mirror as well
    set pm [expr {90.0 - (atan($gbw / $pole_n) + 0.5 * atan($gbw / $pole_p)) * 180 / acos(-1)}]

    set side [expr {[dict get $pair sid] + [dict get $ndiode sid] + [dict get $ndiode sid] + [dict get $pdiode sid] \
        + ([dict get $nout sid] + [dict get $pout sid]) / ($b * $b)}]
    set noise [expr {sqrt(2.0 * $side) / $gm1}]

    # the same booster as the telescopic core's tail, each output carries B times the tail
    set vsd_tail [expr {$vdd - [dict get $design vcm] - [dict get $pair vgs]}]
    set tail [device $p $corner [dict get $design tail_l] $vsd_tail 0 $i1 [dict get $design tail_w]]
    set sr [expr {$b * 2 * $i1 / $c_total}]
    set sr_boost [expr {$b * [boosted_tail $p $corner $design $tail $vsd_tail] / $c_total}]
    set iq [expr {[iq_currentmirror $i1 $b [dict get $design ib_tail] [dict get $estimate ibias]] * 1e6}]
    set vcm_max [expr {$vdd - [dict get $pair vgs] - 0.2 - [dict get $estimate vdsat_margin]}]
    set vcm_min [expr {[dict get $nout vdsat] + [dict get $estimate vdsat_margin] + [dict get $estimate swing]}]
    set up_swing [expr {$vdd - [dict get $design vcm] - [dict get $pout vdsat] - [dict get $estimate vdsat_margin]}]
    set down_swing [expr {[dict get $design vcm] - [dict get $nout vdsat] - [dict get $estimate vdsat_margin]}]

    return [dict create gbw_mhz [expr {$gbw / 1e6}] pm_deg $pm gain_db [expr {20 * log10($gain)}] \
        noise_nv [expr {$noise * 1e9}] sr_vus [expr {$sr_boost / 1e6}] sr_static_vus [expr {$sr / 1e6}] boost_x [expr {$sr_boost / $sr}] \
        iq_ua $iq iq_static_ua $iq vcm_min $vcm_min vcm_max $vcm_max up_swing $up_swing down_swing $down_swing c_out_ff [expr {$c_out * 1e15}] \
        pole_a_mhz [expr {$pole_n / 1e6}] pole_b_mhz [expr {$pole_p / 1e6}] gm1_us [expr {$gm1 * 1e6}] \
        pair_gm_id [dict get $pair gm_id]]
}

# figures of a topology at every corner, and the worst of each with its corner
proc sizing::evaluate {tables topology design corners} {
    set results {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set results $name,2p [$topology $tables $design $corner 2e-12]
        dict set results $name,1p [$topology $tables $design $corner 1e-12]
    }
    set worst {}
    foreach {figure sense loads} {gbw_mhz min 2p gain_db min 2p pm_deg min {1p 2p} noise_nv max 2p
            sr_vus min 2p sr_static_vus min 2p boost_x min 2p iq_ua max 2p iq_static_ua max 2p vcm_max min 2p vcm_min max 2p up_swing min 2p down_swing min 2p} {
        set subset {}
        foreach {key figures} $results {
            if {[lindex [split $key ,] 1] in $loads} {
                lappend subset $key $figures
            }
        }
        dict set worst $figure [worst $subset $figure $sense]
    }
    return [dict create results $results worst $worst]
}

# rows that a set of worst figures misses, each with its figure, corner and limit
# The search keeps the margin of the estimates under the iq row; a design whose sizes simulation
# set is held to the row itself (margin 0), and its margin is written to the steps.
proc sizing::misses {worst limits {iq_margin ""}} {
    variable estimate
    set misses {}
    if {$iq_margin eq ""} {
        set iq_margin [dict get $estimate iq_margin]
    }
    set iq_limit [expr {[dict get $limits iq max] * (1 - $iq_margin)}]
    foreach {row figure sense limit} [list \
            gbw gbw_mhz min [dict get $limits gbw min] \
            gain gain_db min [dict get $limits gain min] \
            pm pm_deg min [dict get $limits pm min] \
            noise noise_nv max [dict get $limits noise max] \
            iq iq_ua max $iq_limit \
            "iq with BOOST low" iq_static_ua max $iq_limit] {
        lassign [dict get $worst $figure] key value
        if {($sense eq "min" && $value < $limit) || ($sense eq "max" && $value > $limit)} {
            lappend misses [format "%s reads %.5g at %s against %.4g" $row $value [string map {, " with "} $key] $limit]
        }
    }
    foreach {figure side} {up_swing above down_swing below} {
        lassign [dict get $worst $figure] key value
        if {$value < [dict get $estimate swing]} {
            lappend misses [format "headroom lets each output swing only %.2f V %s VCM at %s against %.2f V" $value $side [string map {, " with "} $key] [dict get $estimate swing]]
        }
    }
    lassign [dict get $worst vcm_max] key high
    lassign [dict get $worst vcm_min] key_low low
    if {$high < $low} {
        lappend misses [format "headroom leaves no VCM between %.2f V at %s and %.2f V at %s" $low $key_low $high $key]
    }
    return $misses
}

# sizes of the telescopic core that follow from the tail current and the pair
proc sizing::telescopic_design {tables corners itail pair cascode vcm booster} {
    variable estimate
    variable candidates
    set n [dict get $tables n]
    set p [dict get $tables p]
    set tt [corner $corners tt]
    # every mirror is built of unit fingers of one width and length, 0.5 uA a finger and at least
    # 1 um wide, so that a bias device and its wide copy share one model bin and no narrow-width
    # threshold shift
    set unit 0.5e-6
    set ib_pcasc $unit
    set i1 [expr {($itail - $ib_pcasc) / 2.0}]
    lassign $pair pair_l pair_fingers pair_w
    lassign $cascode cascode_l pcasc_w ncasc_w
    lassign $booster tail_l tail_gm_id coupling
    set load_l [dict get $candidates load_l]
    set tail_fingers [expr {int(round($itail / 2.0 / $unit))}]
    set tail_unit [expr {max(1.0, round([width_for $p $tt $tail_l 1.0 0 $tail_gm_id $unit] * 200) / 200.0)}]
    set tail_w [expr {$tail_fingers * $tail_unit}]
    set tail [device $p $tt $tail_l 1.0 0 [expr {$itail / 2.0}] $tail_w]
    set cb [expr {$coupling * [dict get $tail cgg]}]
    # the n bias devices are copies of the current sources and the p ones copies of the tail
    # Where the pair current is not a whole number of units, the current sources take one unit
    # less and the CMFB makes up the difference with vctrl a few millivolts above its reference.
    set load_fingers [expr {int($i1 / $unit + 1e-9)}]
    set load_unit [expr {max(1.0, round([width_for $n $tt $load_l 0.3 0 [dict get $candidates load_gm_id] $unit] * 200) / 200.0)}]
    set load_w [expr {$load_fingers * $load_unit}]
    return [dict create itail $itail i1 $i1 vcm $vcm ib_pcasc $ib_pcasc ib_tail $unit \
        unit $unit tail_unit $tail_unit tail_fingers $tail_fingers load_unit $load_unit load_fingers $load_fingers \
        pair_l $pair_l pair_fingers $pair_fingers pair_w [expr {$pair_fingers * $pair_w}] \
        load_l $load_l load_w $load_w \
        pcasc_l $cascode_l pcasc_w $pcasc_w ncasc_l $cascode_l ncasc_w $ncasc_w \
        tail_l $tail_l tail_w $tail_w tail_gm_id $tail_gm_id coupling $coupling \
        ref_n_w [expr {2 * $load_unit}] \
        cb $cb rb [expr {[dict get $estimate rb_tau] / ($cb + [dict get $tail cgg])}]]
}

# the design of the search with the sizes that simulation of the schematic set (variable drawn)
# The MIM capacitance is 2 fF/um2 and the res_xhigh_po sheet that of the estimates.
proc sizing::drawn_design {tables corners design} {
    variable drawn
    variable estimate
    dict with drawn {}
    set itail_drawn $itail
    dict set design itail $itail_drawn
    dict set design i1 [expr {($itail_drawn - [dict get $design ib_pcasc]) / 2.0}]
    dict set design tail_unit $tail_unit
    dict set design tail_l $tail_l
    dict set design tail_fingers $tail_fingers
    dict set design tail_w [expr {$tail_unit * $tail_fingers}]
    dict set design load_unit $load_unit
    dict set design load_l $load_l
    dict set design load_fingers $load_fingers
    dict set design load_w [expr {$load_unit * $load_fingers}]
    dict set design push_w $push_w
    dict set design push_l $push_l
    dict set design push_id $push_id
    dict set design push_diode $push_diode
    dict set design push_source $push_source
    dict set design cb [expr {2.0e-15 * $tail_coupling_side ** 2}]
    dict set design rb [expr {[dict get $estimate xhigh_sheet] * $tail_bias_l / 0.35}]
    dict set design cp [expr {2.0e-15 * $bottom_coupling_units * $bottom_coupling_side ** 2}]
    dict set design cp_units [list $bottom_coupling_units $bottom_coupling_side]
    dict set design rp [expr {[dict get $estimate xhigh_sheet] * $bottom_bias_l / 0.35}]
    dict set design c_sense [expr {2.0e-15 * $sense_side ** 2}]
    dict set design ref_n $ref_n
    dict set design ref_p $ref_p
    return $design
}

# smallest tail current in steps of 1 uA for which figure at corner meets limit, or an empty result
proc sizing::least_tail {tables corners pair cascode vcm booster corner figure limit} {
    for {set whole 3} {$whole <= 60} {incr whole} {
        set itail [expr {$whole * 1e-6}]
        set design [telescopic_design $tables $corners $itail $pair $cascode $vcm $booster]
        set figures [telescopic $tables $design $corner 2e-12]
        set value [dict get $figures $figure]
        if {($figure eq "noise_nv" && $value <= $limit) || ($figure ne "noise_nv" && $value >= $limit)} {
            return $itail
        }
    }
    return {}
}

proc sizing::size_telescopic {tables corners limits} {
    variable estimate
    variable candidates
    set reference_pair {1 8 20}
    set reference_cascode {1 10 10}
    set reference_booster [list [lindex [dict get $candidates tail_l] 0] [lindex [dict get $candidates tail_gm_id] 0] \
        [lindex [dict get $candidates boost_coupling] 0]]
    set vcm 1.15
    set steps {}

    # 1 input pair current from the noise row at 125 C
    set noise_tail 0
    foreach corner $corners {
        if {[dict get $corner temp] != 125} continue
        set itail [least_tail $tables $corners $reference_pair $reference_cascode $vcm $reference_booster \
            $corner noise_nv [dict get $limits noise max]]
        if {$itail eq ""} {
            error "size_ota: the noise row cannot be met at [dict get $corner name] with a tail of up to 60 uA"
        }
        set noise_tail [expr {max($noise_tail, $itail)}]
    }
    lappend steps [format "noise at 125 C needs a tail of %.1f uA" [expr {$noise_tail * 1e6}]]

    # 2 transconductance from GBW at ss_hot, the pair that needs the least tail
    set ss_hot [corner $corners ss_hot]
    set gbw_tail {}
    foreach l [dict get $candidates pair_l] {
        foreach fingers [dict get $candidates pair_fingers] {
            foreach w [dict get $candidates pair_w] {
                set pair [list $l $fingers $w]
                set itail [least_tail $tables $corners $pair $reference_cascode $vcm $reference_booster \
                    $ss_hot gbw_mhz [dict get $limits gbw min]]
                if {$itail ne "" && ($gbw_tail eq "" || $itail < [lindex $gbw_tail 0])} {
                    set gbw_tail [list $itail $pair]
                }
            }
        }
    }
    if {$gbw_tail eq ""} {
        error "size_ota: the gbw row cannot be met at ss_hot by any pair of the candidates with a tail of up to 60 uA"
    }
    lappend steps [format "gbw at ss_hot needs a tail of %.1f uA with the pair L %s um, %s fingers of %s um" \
        [expr {[lindex $gbw_tail 0] * 1e6}] {*}[lindex $gbw_tail 1]]
    set need [expr {max($noise_tail, [lindex $gbw_tail 0])}]

    # 5 (taken before 3 and 4, because it fixes the current) the largest tail that leaves the
    # margin of the iq row, for each booster, and the booster that then gives the most GBW
    set pair [lindex $gbw_tail 1]
    set best {}
    foreach tail_l [dict get $candidates tail_l] {
        foreach tail_gm_id [dict get $candidates tail_gm_id] {
            foreach coupling [dict get $candidates boost_coupling] {
                set booster [list $tail_l $tail_gm_id $coupling]
                set itail [largest_tail $tables $corners $limits $need $pair $reference_cascode $vcm $booster]
                if {$itail eq ""} continue
                set design [telescopic_design $tables $corners $itail $pair $reference_cascode $vcm $booster]
                set all [figures_2p $tables $design $corners]
                set score [expr {[dict get $all ss_hot gbw_mhz] / [dict get $limits gbw min]}]
                if {$best eq "" || $score > [lindex $best 0]} {
                    set best [list $score $booster $itail]
                }
            }
        }
    }
    if {$best eq ""} {
        error [format "size_ota: the iq row cannot keep its margin, gbw at ss_hot needs a tail of %.1f uA" \
            [expr {$need * 1e6}]]
    }
    lassign $best score booster itail
    lappend steps [format "the iq row with its margin allows a tail of %.1f uA with the booster of L %s um at gm/ID %s and a coupling of %s times its gate" \
        [expr {$itail * 1e6}] {*}$booster]

    # the pair with the largest GBW at ss_hot for that tail
    set best {}
    foreach l [dict get $candidates pair_l] {
        foreach fingers [dict get $candidates pair_fingers] {
            foreach w [dict get $candidates pair_w] {
                set candidate [list $l $fingers $w]
                set gbw [dict get [telescopic $tables [telescopic_design $tables $corners $itail $candidate $reference_cascode $vcm $booster] $ss_hot 2e-12] gbw_mhz]
                if {$best eq "" || $gbw > [lindex $best 0]} {
                    set best [list $gbw $candidate]
                }
            }
        }
    }
    set pair [lindex $best 1]

    # 3 cascodes from the phase margin at ff_cold with 1 pF, among those that keep the gain
    set ff_cold [corner $corners ff_cold]
    set best {}
    foreach l [dict get $candidates cascode_l] {
        foreach pw [dict get $candidates cascode_w] {
            foreach nw [dict get $candidates cascode_w] {
                set cascode [list $l $pw $nw]
                set design [telescopic_design $tables $corners $itail $pair $cascode $vcm $booster]
                set cold [telescopic $tables $design $ff_cold 1e-12]
                set hot [telescopic $tables $design $ss_hot 2e-12]
                if {[dict get $hot gain_db] < [dict get $limits gain min] || [dict get $hot gbw_mhz] < [dict get $limits gbw min]} continue
                set all [figures_2p $tables $design $corners]
                if {[lindex [worst $all up_swing min] 1] < [dict get $estimate swing] || [lindex [worst $all gain_db min] 1] < [dict get $limits gain min] + [dict get $estimate gain_margin_db]} continue
                # the phase margin first, then the GBW that the cascode drains cost
                set score [expr {min([dict get $cold pm_deg], 80.0) + [dict get $hot gbw_mhz]}]
                if {$best eq "" || $score > [lindex $best 0]} {
                    set best [list $score $cascode]
                }
            }
        }
    }
    if {$best eq ""} {
        error "size_ota: no cascode of the candidates keeps the gbw row at ss_hot and the gain with its margin and the output swing at every corner"
    }
    set cascode [lindex $best 1]

    # 4 headroom at ss_cold fixes the range of VCM, and VCM is placed at its middle
    for {set pass 0} {$pass < 3} {incr pass} {
        set design [telescopic_design $tables $corners $itail $pair $cascode $vcm $booster]
        set all [evaluate $tables sizing::telescopic $design $corners]
        set low [lindex [dict get $all worst vcm_min] 1]
        set high [lindex [dict get $all worst vcm_max] 1]
        set vcm [expr {round(($low + $high) / 2 / 0.05) * 0.05}]
    }
    set design [drawn_design $tables $corners [telescopic_design $tables $corners $itail $pair $cascode $vcm $booster]]
    lappend steps [format "the schematic set a tail of %.1f uA at tt, %d units of %s/%s um a side, bottom sources of %d units of %s/%s um on vctrl and push-pull bottom devices of %s/%s um at %.2f uA" \
        [expr {[dict get $design itail] * 1e6}] [dict get $design tail_fingers] [dict get $design tail_unit] [dict get $design tail_l] \
        [dict get $design load_fingers] [dict get $design load_unit] [dict get $design load_l] \
        [dict get $design push_w] [dict get $design push_l] [expr {[dict get $design push_id] * 1e6}]]
    set all [evaluate $tables sizing::telescopic $design $corners]
    dict set all design $design
    lassign [dict get $all worst iq_ua] iq_corner iq_worst
    lappend steps [format "the drawn design reads an iq of %.2f uA at %s, %.1f %% under the row" $iq_worst \
        [string map {, " with "} $iq_corner] [expr {100 * (1 - $iq_worst / [dict get $limits iq max])}]]
    dict set all steps $steps
    dict set all misses [misses [dict get $all worst] $limits 0.0]
    return $all
}

# the largest tail in steps of 1 uA from need whose supply current leaves the margin at every corner
proc sizing::largest_tail {tables corners limits need pair cascode vcm booster} {
    variable estimate
    set iq_limit [expr {[dict get $limits iq max] * (1 - [dict get $estimate iq_margin])}]
    set itail {}
    for {set next $need} {$next <= 60e-6} {set next [expr {$next + 1e-6}]} {
        set design [telescopic_design $tables $corners $next $pair $cascode $vcm $booster]
        if {[lindex [worst [figures_2p $tables $design $corners] iq_ua max] 1] > $iq_limit} break
        set itail $next
    }
    return $itail
}

# figures at every corner with 2 pF
proc sizing::figures_2p {tables design corners} {
    set results {}
    foreach corner $corners {
        dict set results [dict get $corner name] [telescopic $tables $design $corner 2e-12]
    }
    return $results
}

proc sizing::currentmirror_design {tables corners i1 b mirror_l pair} {
    variable candidates
    set tt [corner $corners tt]
    lassign $pair pair_l pair_fingers pair_w
    set gm_id [dict get $candidates mirror_gm_id]
    set p [dict get $tables p]
    set tail_w [expr {ceil([width_for $p $tt 1 1.0 0 12 $i1] * 2) / 2.0}]
    set cb [expr {6 * [dict get [device $p $tt 1 1.0 0 $i1 $tail_w] cgg]}]
    return [dict create i1 $i1 b $b mirror_l $mirror_l ib_tail 0.5e-6 vcm 1.15 tail_l 1 tail_w $tail_w cb $cb \
        pair_l $pair_l pair_fingers $pair_fingers pair_w [expr {$pair_fingers * $pair_w}] \
        n_w [expr {ceil([width_for [dict get $tables n] $tt $mirror_l 1.0 0 $gm_id $i1] * 2) / 2.0}] \
        p_w [expr {ceil([width_for [dict get $tables p] $tt $mirror_l 1.0 0 $gm_id $i1] * 2) / 2.0}]]
}

proc sizing::size_currentmirror {tables corners limits} {
    variable candidates
    set reference_pair {1 8 20}
    set steps {}

    # 1 input pair current from the noise row at 125 C, with B = 2 and the longest mirrors, whose
    # flicker noise is the least
    set i1_noise {}
    set longest [lindex [lsort -real [dict get $candidates mirror_l]] end]
    for {set quarter 4} {$quarter <= 80} {incr quarter} {
        set i1 [expr {$quarter * 0.25e-6}]
        set design [currentmirror_design $tables $corners $i1 2 $longest $reference_pair]
        set met 1
        foreach corner $corners {
            if {[dict get $corner temp] == 125 && [dict get [currentmirror $tables $design $corner 2e-12] noise_nv] > [dict get $limits noise max]} {
                set met 0
            }
        }
        if {$met} {
            set i1_noise $i1
            break
        }
    }
    if {$i1_noise eq ""} {
        error "size_ota: the noise row cannot be met by the current-mirror OTA with up to 20 uA in each input device"
    }
    lappend steps [format "noise at 125 C needs %.2f uA in each input device with mirrors of L %s um" [expr {$i1_noise * 1e6}] $longest]

    # 2 mirror ratio B and input current from GBW at ss_hot, the least supply current
    set ss_hot [corner $corners ss_hot]
    set best {}
    foreach b [dict get $candidates mirror_b] {
        foreach l [dict get $candidates mirror_l] {
            for {set i1 $i1_noise} {$i1 <= 20e-6} {set i1 [expr {$i1 + 0.25e-6}]} {
                set design [currentmirror_design $tables $corners $i1 $b $l $reference_pair]
                set hot [currentmirror $tables $design $ss_hot 2e-12]
                if {[dict get $hot gbw_mhz] >= [dict get $limits gbw min]} break
            }
            if {$i1 > 20e-6} continue
            # the fewest rows missed, then the least supply current
            set all [evaluate $tables sizing::currentmirror $design $corners]
            set key [list [llength [misses [dict get $all worst] $limits]] [lindex [dict get $all worst iq_ua] 1]]
            if {$best eq "" || [lindex $key 0] < [lindex $best 0 0] || ([lindex $key 0] == [lindex $best 0 0] && [lindex $key 1] < [lindex $best 0 1])} {
                set best [list $key $design]
            }
        }
    }
    if {$best eq ""} {
        error "size_ota: no mirror ratio of the candidates meets the gbw and gain rows of the current-mirror OTA at ss_hot"
    }
    set design [lindex $best 1]
    lappend steps [format "gbw at ss_hot with B = %s and mirrors of L %s um needs %.2f uA in each input device" \
        [dict get $design b] [dict get $design mirror_l] [expr {[dict get $design i1] * 1e6}]]
    set all [evaluate $tables sizing::currentmirror $design $corners]
    dict set all design $design
    dict set all steps $steps
    dict set all misses [misses [dict get $all worst] $limits]
    return $all
}

# the topology that meets every row with the least supply current at its worst corner
proc sizing::choose {sizings} {
    set chosen {}
    foreach {name sizing} $sizings {
        if {[llength [dict get $sizing misses]]} continue
        set iq [lindex [dict get $sizing worst iq_ua] 1]
        if {$chosen eq "" || $iq < [lindex $chosen 1]} {
            set chosen [list $name $iq]
        }
    }
    if {$chosen eq ""} {
        set lines {}
        foreach {name sizing} $sizings {
            lappend lines "$name: [join [dict get $sizing misses] {, }]"
        }
        error "size_ota: no topology meets every row, [join $lines {; }]"
    }
    return [lindex $chosen 0]
}

# devices of the telescopic OTA with their sizes and their operating point at tt
proc sizing::telescopic_devices {tables corners design} {
    variable estimate
    set tt [corner $corners tt]
    set n [dict get $tables n]
    set p [dict get $tables p]
    dict with design {}
    set fingers_of {{w} {expr {max(1, int(ceil($w / 10.0)))}}}

    # the level diode of the p cascode gate, set on the schematic at tt
    # The tables' devices are 10 um wide, and a diode of 1 um or less has a threshold that the
    # tables do not give, so the pair's drain-source voltage of about 0.3 V was set by
    # simulating the schematic, as was the resistor RN of the n cascode gate.
    lassign [dict get $estimate level_p] mp1_w mp1_l mp1_stack
    lassign $ref_n n0_w n_l n_ser n0_par n1_par
    lassign $ref_p p_w p_l p_ser p_par
    set rows {}
    foreach {names type w l fingers id vds vsb table role} [list \
            {M1 M2} pfet_g5v0d10v5 $pair_w $pair_l $pair_fingers $i1 0.3 0.8 $p "input pair" \
            {M3 M4} pfet_g5v0d10v5 $pcasc_w $pcasc_l [apply $fingers_of $pcasc_w] $i1 1.0 0.3 $p "p cascode" \
            {M5 M6} nfet_g5v0d10v5 $ncasc_w $ncasc_l [apply $fingers_of $ncasc_w] $i1 1.0 0.3 $n "n cascode" \
            {M7 M8} nfet_g5v0d10v5 $load_w $load_l $load_fingers [expr {$i1 - $push_id}] 0.3 0 $n "n current source, gate on vctrl" \
            {M13 M14} nfet_g5v0d10v5 $push_w $push_l 1 $push_id 0.3 0 $n "push-pull bottom device, gate coupled to one input and biased from vpp" \
            MNP nfet_g5v0d10v5 [lindex $push_diode 0] [lindex $push_diode 1] 1 [expr {$push_id * [lindex $push_diode 0] / $push_w}] 0.6 0 $n "diode of vpp, the bias of the push-pull gates" \
            MPP pfet_g5v0d10v5 [lindex $push_source 0] [expr {[lindex $push_source 1] * [lindex $push_source 2]}] 1 [expr {$push_id * [lindex $push_diode 0] / $push_w}] 1.0 0 $p "source of vpp from vbp, [lindex $push_source 2] tail units in series" \
            {M9 M10} pfet_g5v0d10v5 $tail_w $tail_l $tail_fingers [expr {$itail / 2.0}] 1.0 0 $p "tail, gate coupled to one input" \
            MN0 nfet_g5v0d10v5 [expr {$n0_w * $n0_par}] [expr {$n_l * $n_ser}] $n0_par [dict get $estimate ibias] 1.0 0 $n "IBIAS diode, the reference of vctrl, $n_ser in series of $n0_par units of $n0_w/$n_l um" \
            MN1 nfet_g5v0d10v5 [expr {$n0_w * $n1_par}] [expr {$n_l * $n_ser}] $n1_par $ib_tail 1.0 0 $n "mirror of IBIAS into the tail diode, $n_ser in series of $n1_par units" \
            MP0 pfet_g5v0d10v5 [expr {$p_w * $p_par}] [expr {$p_l * $p_ser}] $p_par $ib_tail 1.0 0 $p "tail diode, $p_ser in series of $p_par units of $p_w/$p_l um" \
            MN2 nfet_g5v0d10v5 1 4 1 $ib_pcasc 1.0 0 $n "sink of the p cascode bias" \
            MP1 pfet_g5v0d10v5 $mp1_w [expr {$mp1_l * $mp1_stack}] 1 $ib_pcasc 1.0 0.8 $p "p cascode bias diode from the tail node, a stack of $mp1_stack devices of L $mp1_l um in series"] {
        # a stack is read from the table as one device of at most 4 um
        set entry [device $table $tt [expr {min($l, 4)}] $vds $vsb $id $w]
        set w [expr {round($w * 200) / 200.0}]
        foreach name $names {
            lappend rows [list $name $type $w $l $fingers [format %.3f [expr {$id * 1e6}]] [format %.2f [dict get $entry gm_id]] $role]
        }
    }
    set cb_pf [expr {$cb * 1e12}]
    set side [format %.2f [expr {sqrt($cb / 2.0e-15)}]]
    foreach name {CC1 CC2} {
        lappend rows [list $name cap_mim_m3_1 $side $side 1 0 - "booster coupling, [format %.3f $cb_pf] pF"]
    }
    lappend rows [list RN res_xhigh_po 0.35 [dict get $estimate level_n] 1 1.000 - "n cascode gate, IBIAS through it into MN0"]
    set squares [expr {$rb / [dict get $estimate xhigh_sheet]}]
    foreach name {RB1 RB2} {
        lappend rows [list $name res_xhigh_po 0.35 [format %.2f [expr {0.35 * $squares}]] 1 0 - "booster gate bias, [format %.2f [expr {$rb / 1e6}]] MOhm"]
    }
    set cp_pf [expr {$cp * 1e12}]
    lassign $cp_units units side
    set side [format %.2f $side]
    foreach name {C13 C14} {
        lappend rows [list $name cap_mim_m3_1 $side $side $units 0 - "push-pull gate coupling, [format %.3f $cp_pf] pF"]
    }
    set squares [expr {$rp / [dict get $estimate xhigh_sheet]}]
    foreach name {R13 R14} {
        lappend rows [list $name res_xhigh_po 0.35 [format %.2f [expr {0.35 * $squares}]] 1 0 - "push-pull gate bias from vpp, [format %.2f [expr {$rp / 1e6}]] MOhm"]
    }
    set sense [format %.2f [expr {sqrt($c_sense / 2.0e-15)}]]
    foreach name {CA1 CA2 CB1 CB2} {
        lappend rows [list $name cap_mim_m3_1 $sense $sense 1 0 - "CMFB, two banks of two, [format %.3f [expr {$c_sense * 1e12}]] pF"]
    }
    return $rows
}

proc sizing::write_sizes {path tables corners sizing limits} {
    set design [dict get $sizing design]
    set out [open $path w]
    puts $out "# generated by tclsh sizing/size_ota.tcl, do not edit"
    puts $out [join {device type w_um l_um fingers id_ua gm_id role} \t]
    foreach row [telescopic_devices $tables $corners $design] {
        puts $out [join $row \t]
    }
    puts $out ""
    puts $out [join {figure value unit limit corner} \t]
    foreach {figure unit row key} {gain_db dB gain min gbw_mhz MHz gbw min pm_deg deg pm min noise_nv nV/rtHz noise max
            sr_vus V/us slew min sr_static_vus V/us - - boost_x x boost min iq_ua uA iq max iq_static_ua uA iq max} {
        lassign [dict get $sizing worst $figure] corner value
        set limit [expr {$row eq "-" ? "-" : [dict get $limits $row $key]}]
        puts $out [join [list $figure [format %.4g $value] $unit $limit [string map {, " "} $corner]] \t]
    }
    foreach figure {vcm_min vcm_max} {
        lassign [dict get $sizing worst $figure] corner value
        puts $out [join [list $figure [format %.3f $value] V - [string map {, " "} $corner]] \t]
    }
    puts $out [join [list vcm [format %.2f [dict get $design vcm]] V - all] \t]
    puts $out [join [list itail_ua [format %.2f [expr {[dict get $design itail] * 1e6}]] uA - tt] \t]
    close $out
}

proc sizing::report {name sizing} {
    puts "$name"
    foreach step [dict get $sizing steps] {
        puts "  $step"
    }
    foreach figure {gain_db gbw_mhz pm_deg noise_nv sr_vus sr_static_vus boost_x iq_ua iq_static_ua vcm_min vcm_max} {
        lassign [dict get $sizing worst $figure] corner value
        puts [format "  %-14s %9.4g  worst at %s" $figure $value $corner]
    }
    foreach miss [dict get $sizing misses] {
        puts "  misses: $miss"
    }
    puts [format "  %-12s %6s %6s %6s %6s %6s %6s %6s %6s %6s %5s %5s" corner gain gbw pm_1p pm_2p noise sr sr_st boost iq up down]
    foreach {key figures} [dict get $sizing results] {
        lassign [split $key ,] corner load
        if {$load ne "2p"} continue
        set light [dict get $sizing results $corner,1p]
        puts [format "  %-12s %6.1f %6.2f %6.1f %6.1f %6.1f %6.1f %6.2f %6.2f %6.2f %5.2f %5.2f" $corner \
            [dict get $figures gain_db] [dict get $figures gbw_mhz] [dict get $light pm_deg] [dict get $figures pm_deg] \
            [dict get $figures noise_nv] [dict get $figures sr_vus] [dict get $figures sr_static_vus] \
            [dict get $figures boost_x] [dict get $figures iq_ua] [dict get $figures up_swing] [dict get $figures down_swing]]
    }
}

proc sizing::main {arguments} {
    variable root
    set options [dict create --tables [file join $root sizing tables] --limits [file join $root signoff ota.limits.toml] \
        --corners [file join $root signoff ota.limits.toml] --out [file join $root sizing ota_sizes.tsv]]
    foreach {key value} $arguments {
        if {![dict exists $options $key] || $value eq ""} {
            error "size_ota: unknown option $key, the options are [dict keys $options]"
        }
        dict set options $key $value
    }
    set limits [read_limits [dict get $options --limits]]
    set corners [read_corners [dict get $options --corners]]
    set tables [dict create \
        n [gmid::load [file join [dict get $options --tables] nfet_g5v0d10v5.tsv]] \
        p [gmid::load [file join [dict get $options --tables] pfet_g5v0d10v5.tsv]]]
    set sizings {}
    foreach {name proc} {telescopic size_telescopic currentmirror size_currentmirror} {
        if {[catch {$proc $tables $corners $limits} sizing failure]} {
            # only a target that cannot be met leaves the topology out, any other error stops the script
            if {![string match "size_ota: *" $sizing]} {
                return -options $failure $sizing
            }
            set sizing [dict create misses [list $sizing] worst {} steps {}]
            puts "$name\n  misses: [lindex [dict get $sizing misses] 0]"
        } else {
            report $name $sizing
        }
        dict set sizings $name $sizing
    }
    set chosen [choose $sizings]
    if {$chosen ne "telescopic"} {
        error "size_ota: the $chosen topology is chosen, but the sizes file is written for the telescopic core only"
    }
    write_sizes [dict get $options --out] $tables $corners [dict get $sizings $chosen] $limits
    puts "chosen: $chosen, written to [dict get $options --out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
