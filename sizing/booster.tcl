# The booster of the telescopic core: tail devices and push-pull bottom current sources whose
# gates are coupled to the inputs, read from the gm/ID tables at the mid-slew drive.
#
# In unity feedback a differential step of 1 V leaves half of it across the inputs when the
# output has moved halfway, so each input then stands 0.25 V from its rest. Each
# coupled gate follows its input through its coupling capacitor, less the share that the gate
# capacitance takes. With BOOST high the side whose input falls gets the whole boosted tail less
# what its own bottom device, whose gate falls with that input, still takes, and the other side's
# bottom device, whose gate rises, pulls its output down. With BOOST low every coupled gate sits
# at its bias and the differential current is the static tail.

namespace eval booster {}

# current of a device of width w at the gate-source voltage vgs, zero below the table
proc booster::current_at {table corner l vds vgs w} {
    set grid [gmid::grid $table]
    set vgs_max [lindex [dict get $grid vgs] end]
    set vgs_min [lindex [dict get $grid vgs] 0]
    if {$vgs > $vgs_max} {
        error "size_ota: the booster drives a gate to [format %.2f $vgs] V, above the table"
    }
    if {$vgs < $vgs_min} {
        return 0.0
    }
    set entry [gmid::at $table [dict get $corner process] [dict get $corner temp] $l $vds 0 $vgs]
    return [expr {[dict get $entry id_w] * $w}]
}

# the swing of a coupled gate when its input moves by drive
proc booster::swing {c_couple c_gate drive} {
    return [expr {$c_couple / ($c_couple + $c_gate) * $drive}]
}

# differential current with BOOST high at the mid-slew drive, and its parts, as a dict
# tail and bottom are operating points of sizing::device at rest (one tail device, one bottom
# device); cb and cp are the coupling capacitances of the tail and bottom gates.
proc booster::currents {n p corner tail bottom cb cp drive} {
    set s_tail [swing $cb [dict get $tail cgg] $drive]
    set s_bottom [swing $cp [dict get $bottom cgg] $drive]
    set tail_total 0.0
    foreach vsg [list [expr {[dict get $tail vgs] + $s_tail}] [expr {[dict get $tail vgs] - $s_tail}]] {
        set tail_total [expr {$tail_total + [current_at $p $corner [dict get $tail l] [dict get $tail vds] $vsg [dict get $tail w]]}]
    }
    set up [current_at $n $corner [dict get $bottom l] [dict get $bottom vds] [expr {[dict get $bottom vgs] + $s_bottom}] [dict get $bottom w]]
    set down [current_at $n $corner [dict get $bottom l] [dict get $bottom vds] [expr {[dict get $bottom vgs] - $s_bottom}] [dict get $bottom w]]
    # the output that rises gets the tail less its own bottom device, the other output is pulled
    # down by the bottom device whose gate rose
    set differential [expr {($tail_total - $down) + $up}]
    return [dict create tail $tail_total bottom_up $up bottom_down $down differential $differential \
        swing_tail $s_tail swing_bottom $s_bottom]
}

# slew rates with BOOST high and low, in V/s, as the slew testbench reads them: 60 % of a step
# of size step over the time from 20 % to 80 % of it, in unity feedback
# (Cout + 2 Cdiff) d(vod)/dt = I_p + I_n, with c_total = Cdiff + Cout / 2. While the output has
# moved by x of the step, each input stands (1 - x) step / 2 from its rest, so the boosted rate
# falls as the output nears its end; the time is summed over steps of the output.
proc booster::slew {n p corner tail bottom cb cp itail c_total step} {
    set parts 24
    set time 0.0
    for {set k 0} {$k < $parts} {incr k} {
        set x [expr {0.2 + 0.6 * ($k + 0.5) / $parts}]
        set drive [expr {(1 - $x) * $step / 2.0}]
        set current [dict get [currents $n $p $corner $tail $bottom $cb $cp $drive] differential]
        set time [expr {$time + 0.6 * $step / $parts * 2 * $c_total / $current}]
    }
    set boosted [expr {0.6 * $step / $time}]
    set static [expr {$itail / (2 * $c_total)}]
    return [list $boosted $static]
}
