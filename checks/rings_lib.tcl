source [file join [file dirname [file normalize [info script]]] ext_lib.tcl]

namespace eval rings {
    variable inputs {INP INN}
    # tap layers of the ring around each kind of transistor, by the tap's type
    variable taps {
        n {mvnsubdiff mvnsubdiffcont nsubdiff nsubdiffcont}
        p {mvpsubdiff mvpsubdiffcont psubdiff psubdiffcont}
    }
    variable gates {nmos pmos nnmos mvnmos mvpmos mvnnmos nmoslvt pmoslvt pmosmvt pmoshvt}
}

# path of each cell of a layout by name, with every subcell in its parent's folder
proc rings::hierarchy {path} {
    if {![file readable $path]} {
        error "no layout $path"
    }
    set files [dict create [file rootname [file tail $path]] $path]
    set queue [list $path]
    while {[llength $queue]} {
        set queue [lassign $queue file]
        set handle [open $file]
        set text [read $handle]
        close $handle
        if {[lindex [split $text \n] 0] ne "magic"} {
            error "$file is not a Magic layout"
        }
        foreach {line name folder} [regexp -all -inline -line {^use[ \t]+(\S+)[ \t]+\S+(?:[ \t]+(\S+))?[ \t]*$} $text] {
            set child [file join [file dirname $file] $folder $name.mag]
            if {[dict exists $files $name]} {
                continue
            }
            if {![file readable $child]} {
                error "no layout $child of subcell $name in $file"
            }
            dict set files $name $child
            lappend queue $child
        }
    }
    return $files
}

# Magic script that flattens each cell, given as path, folder and name of the flat cell, extracts
# the flat cell and saves it with the scale of the saved file
# flatten -nolabels drops every label and -dotoplabels copies those of the top cell back, so that
# no port label of a subcell (GA, GB) can name a net.
proc rings::script {cells} {
    set lines {}
    foreach {path folder flat} $cells {
        lappend lines [list puts "rings: cell [file normalize $path]"] \
            "if {\[catch {" \
            "    [list addpath [file dirname [file normalize $path]]]" \
            "    [list load [file rootname [file normalize $path]] -silent]" \
            "    [list flatten -nolabels -dotoplabels $flat]" \
            "    [list load $flat -silent]" \
            "    [list extract path $folder]" \
            "    extract all" \
            "    [list save [file join $folder $flat.mag]]" \
            "    set handle \[open [list [file join $folder scale]] w\]" \
            "    puts \$handle \[list lambda \[tech lambda\] microns \[cif scale out\]\]" \
            "    close \$handle" \
            "} message\]} {" \
            "    set handle \[open [list [file join $folder error]] w\]" \
            "    puts -nonewline \$handle \$message" \
            "    close \$handle" \
            "}"
    }
    lappend lines "exit 0"
    return [join $lines \n]\n
}

# for each path, {layout LAYOUT} with the extraction, flat layout and scale of the cell under
# folder base, or {error MESSAGE}
# One Magic run serves each group of cells whose hierarchies agree on the file of every cell.
proc rings::flatten {paths base} {
    set results [lrepeat [llength $paths] {}]
    set groups {}
    set index -1
    foreach path $paths {
        incr index
        set cell [file rootname [file tail $path]]
        set flat ${cell}_flat
        if {[catch {hierarchy $path} files]} {
            lset results $index [list error $files]
            continue
        }
        if {[dict exists $files $flat]} {
            lset results $index [list error "$path holds a cell named $flat, the name of its flattened copy"]
            continue
        }
        set files [dict map {name file} $files {file normalize $file}]
        # no two jobs of a group share a flat cell
        dict set files $flat "flat $index"
        set job [list $index $path [file join $base $cell] $flat]

        # the first group that agrees
        set number 0
        foreach group $groups {
            set known [lindex $group 0]
            set agree 1
            dict for {name file} $files {
                if {[dict exists $known $name] && [dict get $known $name] ne $file} {
                    set agree 0
                    break
                }
            }
            if {$agree} {
                break
            }
            incr number
        }
        if {$number == [llength $groups]} {
            lappend groups [list $files [list $job]]
        } else {
            lassign [lindex $groups $number] known jobs
            lset groups $number [list [dict merge $known $files] [linsert $jobs end $job]]
        }
    }

    set magicrc [spice::pdk_root]/sky130A/libs.tech/magic/sky130A.magicrc
    file mkdir $base
    foreach file [glob -nocomplain -directory $base flatten-*] {
        file delete $file
    }
    set run 0
    foreach group $groups {
        incr run
        set cells {}
        foreach job [lindex $group 1] {
            lassign $job index path folder flat
            file delete -force $folder
            file mkdir $folder
            lappend cells $path $folder $flat
        }
        set script [file join $base flatten-$run.tcl]
        set handle [open $script w]
        puts -nonewline $handle [script $cells]
        close $handle
        set log [file join $base flatten-$run.out]
        catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null >& $log}
        set output {}
        if {[file exists $log]} {
            set handle [open $log]
            set output [read $handle]
            close $handle
        }
        foreach job [lindex $group 1] {
            lassign $job index path folder flat
            if {[catch {collect $path $folder $flat $output $log} layout]} {
                lset results $index [list error $layout]
            } else {
                lset results $index [list layout $layout]
            }
        }
    }
    return $results
}

# the results of one cell of a Magic run, whose output is given
proc rings::collect {path folder flat output log} {
    set cell [file rootname [file tail $path]]
    set marker "rings: cell [file normalize $path]\n"
    set start [string first $marker $output]
    if {$start >= 0} {
        set part [string range $output [expr {$start + [string length $marker]}] end]
        set end [string first "rings: cell " $part]
        if {$end >= 0} {
            set part [string range $part 0 [expr {$end - 1}]]
        }
        # Magic reads past a format error and loads what it could
        set lines [split $part \n]
        set at [lsearch -glob $lines "*format error*"]
        if {$at >= 0} {
            error "Magic could not read the layout of $cell: [lindex $lines [expr {max($at - 1, 0)}]]"
        }
    }
    if {[file exists [file join $folder error]]} {
        set handle [open [file join $folder error]]
        set message [read $handle]
        close $handle
        error "Magic could not flatten $path: $message"
    }
    set result [dict create]
    foreach {key file what} [list ext $flat.ext extraction mag $flat.mag "flattened layout" scale scale scale] {
        set file [file join $folder $file]
        if {![file exists $file]} {
            error "Magic wrote no $what of $path, see $log"
        }
        set handle [open $file]
        dict set result $key [read $handle]
        close $handle
    }
    set scale [dict get $result scale]
    if {[catch {dict get $scale lambda} lambda] || [catch {dict get $scale microns} microns]
            || ![regexp {^\d+ \d+$} $lambda] || ![string is double -strict $microns]} {
        error "rings: unparsed scale of Magic: [string trim $scale]"
    }
    return [dict create ext [dict get $result ext] mag [dict get $result mag] lambda $lambda microns $microns]
}

# transistors of a Magic .ext file as model, gate net, lower-left corner of the gate, l and w
proc rings::devices {text} {
    set devices {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} {
            continue
        }
        lassign [ext::device rings $line] model x y rest
        if {![regexp {[np]fet} $model]} {
            continue
        }
        lassign [ext::sizes rings $line $rest] l w nets
        lappend devices [list $model [lindex $nets 1] $x $y $l $w]
    }
    return $devices
}

# rectangles of the wanted paint layers of a saved layout in Magic's internal units, where
# lambda is Magic's "tech lambda" of the run that saved it
proc rings::layers {text lambda wanted} {
    set lines [split $text \n]
    if {[lindex $lines 0] ne "magic"} {
        error "rings: the flattened layout is not a Magic layout"
    }
    set magscale {1 1}
    set section {}
    set layers [dict create]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {$section eq {}} {
            if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
                set magscale [list $numerator $denominator]
            }
            continue
        }
        if {$section ni $wanted || $line eq {}} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            error "rings: unparsed rect line in << $section >>: $line"
        }
        dict lappend layers $section [list $x1 $y1 $x2 $y2]
    }

    # the file's units are lambda times its magscale
    lassign $magscale numerator denominator
    lassign $lambda lambda_numerator lambda_denominator
    set top [expr {$numerator * $lambda_denominator}]
    set bottom [expr {$denominator * $lambda_numerator}]
    if {$bottom == 0 || $top % $bottom} {
        error "rings: magscale $magscale of the flattened layout is finer than Magic's grid"
    }
    set factor [expr {$top / $bottom}]
    if {$factor != 1} {
        dict for {layer rects} $layers {
            dict set layers $layer [lmap rect $rects {lmap value $rect {expr {$value * $factor}}}]
        }
    }
    return $layers
}

# for each box, whether the rectangles enclose it
# Free cells of the compressed grid are joined through their corners as well, so that two tap
# rectangles that touch only at a corner leave the ring open, as they do for Magic.
proc rings::enclosed {rects boxes} {
    set xs {}
    set ys {}
    foreach rect [concat $rects $boxes] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set index 0
    foreach x $xs {
        set column($x) $index
        incr index
    }
    set index 0
    foreach y $ys {
        set row($y) $index
        incr index
    }
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # cells under tap
    set grid [lrepeat [expr {$columns * $rows}] 0]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set j $row($y1)} {$j < $row($y2)} {incr j} {
            set base [expr {$j * $columns}]
            for {set i $column($x1)} {$i < $column($x2)} {incr i} {
                lset grid [expr {$base + $i}] 1
            }
        }
    }

    # flood from the border
    lset grid 0 2
    set queue {0}
    set next 0
    while {$next < [llength $queue]} {
        set cell [lindex $queue $next]
        incr next
        set i [expr {$cell % $columns}]
        set j [expr {$cell / $columns}]
        foreach {di dj} {-1 -1 0 -1 1 -1 -1 0 1 0 -1 1 0 1 1 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            set neighbour [expr {$nj * $columns + $ni}]
            if {[lindex $grid $neighbour] == 0} {
                lset grid $neighbour 2
                lappend queue $neighbour
            }
        }
    }

    set result {}
    foreach box $boxes {
        lassign $box x1 y1
        lappend result [expr {[lindex $grid [expr {$row($y1) * $columns + $column($x1)}]] != 2}]
    }
    return $result
}

# verdict on a flattened cell, given as its extraction, saved layout and scale
proc rings::judge {layout} {
    variable inputs
    variable taps
    variable gates
    dict with layout {}
    set layers [layers $mag $lambda [concat {*}[dict values $taps] $gates]]

    # the pair, with the tap type of the ring that each device needs
    set pair {}
    foreach device [devices $ext] {
        lassign $device model gate x y l w
        if {$gate ni $inputs} {
            continue
        }
        lappend pair [list [expr {[string match *pfet* $model] ? "n" : "p"}] {*}$device]
    }
    set missing [lmap net $inputs {
        if {[lsearch -index 2 -exact $pair $net] >= 0} continue
        set net
    }]
    if {[llength $missing]} {
        return "FAIL: no device gated by [join $missing { or }]"
    }

    # the corner of each gate lies on gate paint, or the two files disagree in their units
    set paint {}
    foreach layer $gates {
        if {[dict exists $layers $layer]} {
            lappend paint {*}[dict get $layers $layer]
        }
    }
    foreach device $pair {
        lassign $device kind model gate x y
        set found 0
        foreach rect $paint {
            lassign $rect x1 y1 x2 y2
            if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "rings: the gate on $gate at $x $y lies on no gate layer of the flattened layout"
        }
    }

    # each device inside a closed ring of its tap
    set kinds [lsort -unique [lmap device $pair {lindex $device 0}]]
    set outside {}
    foreach kind $kinds {
        set rects {}
        foreach layer [dict get $taps $kind] {
            if {[dict exists $layers $layer]} {
                lappend rects {*}[dict get $layers $layer]
            }
        }
        if {[llength $rects] == 0} {
            error "rings: the flattened layout has no $kind-tap layer ([join [dict get $taps $kind] {, }])"
        }
        set devices [lsearch -all -inline -index 0 -exact $pair $kind]
        set boxes [lmap device $devices {
            lassign $device kind model gate x y
            list $x $y [expr {$x + 1}] [expr {$y + 1}]
        }]
        foreach device $devices inside [enclosed $rects $boxes] {
            if {!$inside} {
                lappend outside $device
            }
        }
    }
    if {[llength $kinds] == 1} {
        set ring "a closed [lindex $kinds 0]-tap ring"
    } else {
        set ring "closed [join [lmap kind $kinds {string cat $kind -tap}] { and }] rings"
    }
    if {[llength $outside] == 0} {
        return "PASS: pair of [llength $pair] devices on [join $inputs { and }] inside $ring"
    }
    set first [lindex [lsort -index 2 [lsort -integer -index 3 [lsort -integer -index 4 $outside]]] 0]
    lassign $first kind model gate x y l w
    return [format "FAIL: %d of %d devices on %s outside %s, first the %s gate at %.3f, %.3f um" \
        [llength $outside] [llength $pair] [join $inputs { and }] $ring $gate \
        [expr {($x + $l / 2.0) * $microns}] [expr {($y + $w / 2.0) * $microns}]]
}
