# tclsh checks/mc_report.tcl --samples N LIMITS FOLDER TIMES: the report of the mismatch rows of
# LIMITS, read from the values.csv that signoff sim wrote in FOLDER/BENCH-CORNER/spec
package require csv
source [file join [file dirname [file normalize [info script]]] text.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing size_ota.tcl]

namespace eval mc {}

# the rows of the specification that have samples, each a dict of its keys
# Each [[spec]] table of the limits file holds one key = value a line: strings, numbers, lists of
# strings and the table of the at key.
proc mc::rows {path} {
    set rows {}
    set index 0
    foreach block [sizing::blocks $path spec] {
        incr index
        set row [dict create]
        set number 0
        foreach line [split $block \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
                error "$path, spec block $index, line $number: not a key and a value: $line"
            }
            if {[regexp {^"(.*)"$} $value -> text]} {
                dict set row $key $text
            } elseif {[text::number $value]} {
                dict set row $key $value
            } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
                dict set row $key [regexp -all -inline {[^\s",]+} $items]
            } elseif {$key eq "at" && [regexp {^\{\s*(\w+)\s*=\s*\[(.*)\]\s*\}$} $value -> name items]} {
                dict set row at [regexp -all -inline {[^\s",]+} $items]
            } elseif {$value eq "true" || $value eq "false"} {
                dict set row $key $value
            } else {
                error "$path, spec block $index, line $number: cannot read the value of $key: $value"
            }
        }
        lappend rows $row
    }
    set sampled {}
    foreach row $rows {
        if {![dict exists $row samples]} {
            continue
        }
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "$path: a row with samples has no $key"
            }
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "$path: row [dict get $row name] has no limit"
        }
        lappend sampled $row
    }
    return $sampled
}

# values of one row from a values.csv, as a list of where and value
proc mc::values {path name} {
    set lines [split [string trim [text::slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header of signoff's values"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            error "$path has the line '$line', not five fields"
        }
        lassign $fields row where value
        if {$row ne $name} {
            continue
        }
        if {![text::number $value]} {
            error "$path gives $name the value '$value' at $where"
        }
        lappend values $where [expr {double($value)}]
    }
    return $values
}

# worst, where, count and yield of one row
proc mc::judge {row folder samples} {
    set name [dict get $row name]
    set bench [lindex [split [dict get $row figure] .] 0]
    set corner [expr {[dict exists $row corners] ? [lindex [dict get $row corners] 0] : "tt"}]
    set path [file join $folder $bench-$corner spec values.csv]
    set values [values $path $name]
    set result [dict create name $name bench $bench corner $corner]
    if {[dict exists $row statistic]} {
        if {[dict get $row statistic] ne "sigma" || [llength $values] != 2} {
            error "$path holds [expr {[llength $values] / 2}] values of $name, not one sigma"
        }
        lassign $values where sigma
        if {![string match "*sigma of $samples samples" $where]} {
            error "$path gives the sigma of $name at '$where', not over $samples samples"
        }
        dict set result sigma $sigma
        dict set result met [expr {$sigma <= [dict get $row max]}]
        return $result
    }

    set expected [expr {$samples * max(1, [llength [expr {[dict exists $row at] ? [dict get $row at] : {}}]])}]
    set count 0
    set passing 0
    set worst ""
    foreach {where value} $values {
        if {![regexp {sample \d+$} $where]} {
            continue
        }
        incr count
        set ok 1
        if {[dict exists $row min] && $value < [dict get $row min]} {
            set ok 0
        }
        if {[dict exists $row max] && $value > [dict get $row max]} {
            set ok 0
        }
        incr passing $ok
        set worse [expr {$worst eq "" || ([dict exists $row min] ? $value < [lindex $worst 1] : $value > [lindex $worst 1])}]
        if {$worse} {
            set worst [list $where $value]
        }
    }
    if {$count == 0} {
        error "$path holds no sample of $name"
    }
    if {$count > $expected} {
        error "$path holds $count samples of $name, more than $expected"
    }
    dict set result worst $worst
    dict set result read $count
    dict set result expected $expected
    dict set result yield [expr {100.0 * $passing / $expected}]
    return $result
}

proc mc::limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return "[join $parts {, }] [expr {[dict exists $row unit] ? [dict get $row unit] : {}}]"
}

proc mc::main {samples limits folder times} {
    set timing [string trim [text::slurp $times]]
    set out {}
    lappend out "Generated by make mc (checks/mc_report.tcl) from signoff sim runs of the schematic; do not edit."
    lappend out ""
    lappend out "# Mismatch rows over $samples samples"
    lappend out ""
    lappend out "Each row is read on the schematic at its corner over samples 1 to $samples of \`signoff sim\`."
    lappend out "The yield counts a sample that printed no value as failed. A row of sigma has no yield."
    lappend out ""
    lappend out "| row | corner | limit | worst | where | samples | yield |"
    lappend out "|---|---|---|---|---|---|---|"
    foreach row [rows $limits] {
        set result [judge $row $folder $samples]
        if {[dict exists $result sigma]} {
            lappend out [format "| %s | %s | %s | sigma %.4g | %s samples | %s | |" [dict get $row name] \
                [dict get $result corner] [limit $row] [dict get $result sigma] $samples $samples]
            continue
        }
        lassign [dict get $result worst] where value
        lappend out [format "| %s | %s | %s | %.4g | %s | %d of %d | %.1f %% |" [dict get $row name] \
            [dict get $result corner] [limit $row] $value $where [dict get $result read] \
            [dict get $result expected] [dict get $result yield]]
    }
    lappend out ""
    lappend out "Times of the runs:"
    lappend out ""
    foreach line [split $timing \n] {
        lappend out "- $line"
    }
    puts [join $out \n]
}

set arguments $argv
if {[lindex $arguments 0] ne "--samples" || [llength $arguments] != 5 || ![string is integer -strict [lindex $arguments 1]]} {
    puts stderr "usage: tclsh checks/mc_report.tcl --samples N LIMITS FOLDER TIMES"
    exit 1
}
lassign $arguments - samples limits folder times
if {[catch {mc::main $samples $limits $folder $times} message]} {
    puts stderr "mc_report: $message"
    exit 1
}
