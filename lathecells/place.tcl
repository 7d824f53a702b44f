namespace eval lathecells {}

# extent of the cell being edited in um
proc lathecells::cell_box {} {
    set saved [units]
    units internal
    select top cell
    set box [lmap value [box values] {expr {double($value) / $rules::scale}}]
    select clear
    units {*}$saved
    return $box
}

# labelled ports of a saved cell as name layer x1 y1 x2 y2, in um
proc lathecells::cell_ports {cell} {
    variable outdir
    set path [file join $outdir $cell.mag]
    if {![file readable $path]} {
        error "place: no layout $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    # Magic writes coordinates in lambda of 10 nm unless a magscale line halves them
    set scale 100.0
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set scale [expr {100.0 * $denominator / $numerator}]
    } elseif {[regexp -line {^magscale} $text]} {
        error "place: unparsed magscale line in $path"
    }
    set ports {}
    foreach line [split $text \n] {
        if {![string match "rlabel *" $line] && ![string match "flabel *" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 8} {
            error "place: unparsed label in $path: $line"
        }
        lassign $fields kind layer
        if {$kind eq "rlabel"} {
            lassign [lrange $fields 2 5] x1 y1 x2 y2
        } else {
            lassign [lrange $fields 3 6] x1 y1 x2 y2
        }
        set coordinates [lmap value [list $x1 $y1 $x2 $y2] {expr {double($value) / $scale}}]
        lappend ports [concat [list [lindex $fields end] $layer] $coordinates]
    }
    return $ports
}

# a point of a cell placed with its lower left at x y, flipped left to right with flip h
proc lathecells::placed_point {box x y flip px py} {
    lassign $box x1 y1 x2 y2
    if {$flip eq "h"} {
        return [list [expr {$x + $x2 - $px}] [expr {$y + $py - $y1}]]
    }
    return [list [expr {$x + $px - $x1}] [expr {$y + $py - $y1}]]
}

# an instance of a saved cell with its lower left at x y, and a label for each port named in
# nets with the schematic net, so that a check of the unrouted cell can read the connections
proc lathecells::place {cell box instance x y nets {flip {}}} {
    if {$flip ni {{} h}} {
        error "place: flip '$flip' is not empty or h"
    }
    set ports [cell_ports $cell]
    set names [lmap port $ports {lindex $port 0}]
    dict for {port net} $nets {
        if {$port ni $names} {
            error "place: $cell has no port $port for net $net"
        }
    }
    foreach name $names {
        if {![dict exists $nets $name]} {
            error "place: port $name of $cell is given no net"
        }
    }

    box values 0 0 0 0
    if {$flip eq "h"} {
        getcell $cell h
    } else {
        getcell $cell
    }
    move to [internal $x] [internal $y]
    identify $instance
    lassign $box x1 y1 x2 y2
    set extent [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
    bbox_add {*}$extent

    # Magic moves a label off a layer that the parent does not paint under it, so each label
    # gets a patch of its layer, no wider than the port it marks or the layer's least width.
    foreach port $ports {
        lassign $port name layer px1 py1 px2 py2
        lassign [placed_point $box $x $y $flip $px1 $py1] ax ay
        lassign [placed_point $box $x $y $flip $px2 $py2] bx by
        set least [dict get $rules::least_width $layer]
        set x1 [expr {min($ax, $bx)}]
        set x2 [expr {max($ax, $bx)}]
        set y1 [expr {min($ay, $by)}]
        set y2 [expr {max($ay, $by)}]
        if {$x2 - $x1 < $least} {
            set x1 [expr {($x1 + $x2 - $least) / 2.0}]
            set x2 [expr {$x1 + $least}]
        }
        if {$y2 - $y1 < $least} {
            set y1 [expr {($y1 + $y2 - $least) / 2.0}]
            set y2 [expr {$y1 + $least}]
        }
        set box_internal [list [internal $x1] [internal $y1] [internal $x2] [internal $y2]]
        box values {*}$box_internal
        paint $layer
        label [dict get $nets $name] c $layer
    }
    return $extent
}
