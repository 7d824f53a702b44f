source [file join [file dirname [file normalize [info script]]] ext_lib.tcl]

namespace eval centroid {
    # one grid step of 5 nm in Magic's internal units
    variable limit 1
}

# gate net, centre and area of each device line of a Magic .ext file
proc centroid::devices {text} {
    set devices {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} {
            continue
        }
        lassign [ext::device centroid $line] model x y rest
        lassign [ext::sizes centroid $line $rest] l w nets
        # Magic gives the lower-left corner of the gate, and lathecells draws gates upright
        lappend devices [list [lindex $nets 1] [expr {$x + $l / 2.0}] [expr {$y + $w / 2.0}] [expr {$w * $l}]]
    }
    return $devices
}

# centroids of the devices on gate nets GA and GB, and whether they agree
proc centroid::judge {devices} {
    variable limit
    foreach side {GA GB} {
        set sum($side) 0.0
        set sx($side) 0.0
        set sy($side) 0.0
        set count($side) 0
    }
    foreach device $devices {
        lassign $device gate x y area
        if {$gate ni {GA GB}} {
            continue
        }
        set sum($gate) [expr {$sum($gate) + $area}]
        set sx($gate) [expr {$sx($gate) + $area * $x}]
        set sy($gate) [expr {$sy($gate) + $area * $y}]
        incr count($gate)
    }
    foreach side {GA GB} {
        if {$count($side) == 0} {
            error "centroid: no device on gate $side"
        }
    }
    set dx [expr {$sx(GA) / $sum(GA) - $sx(GB) / $sum(GB)}]
    set dy [expr {$sy(GA) / $sum(GA) - $sy(GB) / $sum(GB)}]
    set pass [expr {abs($dx) <= $limit && abs($dy) <= $limit}]
    return [dict create dx $dx dy $dy count_a $count(GA) count_b $count(GB) pass $pass]
}
