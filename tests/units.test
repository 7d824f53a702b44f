package require tcltest

namespace eval units_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests units]
}
source [file join $units_test::root tests helpers.tcl]
lappend auto_path $units_test::root
package require lathecells

namespace eval units_test {
    parameter_cases $work units {device n w 1 l 0.5 count 4 dummies 1 ring 1} {
        {device n} {device p}
        {w 0.42} {w 20} {w 0.43} {w 1.0}
        {l 0.5} {l 20} {l 0.51}
        {count 1} {count 32}
        {dummies 0} {dummies 4}
        {ring 0} {ring 1}
        {device p ring 0 count 1 dummies 0}
        {device p w 20 l 20 count 2 dummies 4 ring 0}
    } {
        {device q} {device nokit} {device N}
        {w 0.415} {w 20.005} {w 0.4225} {w 0.425} {w wide} {w {}}
        {l 0.495} {l 20.005} {l 0.505} {l 0.5025} {l long}
        {count 0} {count 33} {count 4.0} {count four}
        {dummies -1} {dummies 5} {dummies 1.5}
        {ring -1} {ring 2} {ring dnw}
        {fingers 2}
    }
}

proc units_test::parameters {changes} {
    lathecells::units_check [dict merge [lathecells::units_defaults] $changes]
}

proc units_test::lines {changes} {
    split [string trimright [lathecells::units_netlist [parameters $changes] un] \n] \n
}

proc units_test::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# rectangles of each paint layer and the labels of a .mag file, in the file's units
proc units_test::read_mag {path} {
    set layers [dict create]
    set labels {}
    set layer {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> on x1 y1 x2 y2 name]} {
            lappend labels [list $name $on $x1 $y1 $x2 $y2]
        }
    }
    return [list $layers $labels]
}

# area of the box covered by the rectangles, which Magic stores without overlap
proc units_test::covered {box rectangles} {
    lassign $box x1 y1 x2 y2
    set area 0
    foreach rectangle $rectangles {
        lassign $rectangle a b c d
        set dx [expr {min($x2, $c) - max($x1, $a)}]
        set dy [expr {min($y2, $d) - max($y1, $b)}]
        if {$dx > 0 && $dy > 0} {
            incr area [expr {$dx * $dy}]
        }
    }
    return $area
}

# ports of a placed cell whose label is missing, doubled, off metal1 or not wholly on it
# A label of zero width or height counts as covered where the metal runs along it.
proc units_test::label_problems {path ports} {
    lassign [read_mag $path] layers labels
    set metal {}
    foreach layer {metal1 viali via1} {
        if {[dict exists $layers $layer]} {
            lappend metal {*}[dict get $layers $layer]
        }
    }
    set problems {}
    foreach port $ports {
        set found [lsearch -all -inline -index 0 $labels $port]
        if {[llength $found] != 1} {
            lappend problems "$port has [llength $found] labels"
            continue
        }
        lassign [lindex $found 0] name on x1 y1 x2 y2
        if {$on ne "metal1"} {
            lappend problems "$port is on $on"
            continue
        }
        set box [list [expr {$x1 - ($x1 == $x2)}] [expr {$y1 - ($y1 == $y2)}] $x2 $y2]
        lassign $box a b c d
        if {[covered $box $metal] != ($c - $a) * ($d - $b)} {
            lappend problems "$port is not wholly on metal1"
        }
    }
    if {[llength $labels] != [llength $ports]} {
        lappend problems "[llength $labels] labels for [llength $ports] ports"
    }
    return $problems
}

# ports and the sorted devices of the one subcircuit in text, source and drain in either order
proc units_test::devices {text} {
    set ports {}
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
            set ports [string trim $names]
        } elseif {[regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> d g s b model rest]} {
            set size [lsort [regexp -all -inline {\m[wl]=\S+} $rest]]
            lappend devices [list [lsort [list $d $s]] $g $b $model {*}$size]
        }
    }
    return [list $ports [lsort $devices]]
}

tcltest::test units-1.1 {the defaults pass the check unchanged} -body {
    set defaults [lathecells::units_defaults]
    expr {[lathecells::units_check $defaults] eq $defaults}
} -result 1

tcltest::test units-1.2 {a size between two steps of the kit's generator is refused by name} -body {
    units_test::parameters {l 0.505}
} -returnCodes error -result {units: l 0.505 is off the 0.01 um grid of the kit's generator}

tcltest::test units-1.3 {a count past 32 is refused by name} -body {
    units_test::parameters {count 33}
} -returnCodes error -result {units: count 33 is outside 1 to 32}

tcltest::test units-1.4 {a count is read as decimal} -body {
    dict get [units_test::parameters {count 010}] count
} -result 10

tcltest::test units-error-names-width "a width off the generator's grid is refused by name on stderr" -body {
    set folder [file join $units_test::work named]
    place_primitive $folder units {device n w 0.425 l 0.5 count 4 dummies 1 ring 1}
    regexp {units: w 0.425 is off the 0.01 um grid} [units_test::read_text [file join $folder magic.out]]
} -result 1

# magic::gencell is the path of Magic's parameter dialog
tcltest::test units-gencell "magic::gencell places the row with its parameters stored" -body {
    set folder [file join $units_test::work gencell]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder place.tcl]
    set out [open $script w]
    puts $out [list lappend auto_path $units_test::root]
    puts $out "package require lathecells"
    puts $out "load first -silent"
    puts $out "box 0 0 0 0"
    puts $out "magic::gencell lathecells::units row device p w 2 l 1 count 3 dummies 1 ring 0"
    puts $out "set child \[cellname list children first\]"
    puts $out "set parameters \[cellname list property \$child parameters\]"
    puts $out "puts \"placed: \[cellname list property \$child gencell\] \[dict get \$parameters device\] \[dict get \$parameters count\]\""
    puts $out "exit 0"
    close $out
    set rc [pdk_root]/sky130A/libs.tech/magic/sky130A.magicrc
    set text [exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
    regexp -inline -line {^placed: .*$} $text
} -result {{placed: units p 3}}

# netlist writer
tcltest::test units-netlist-1.1 "ports run D, G and S of each unit, then B" -body {
    list [lindex [units_test::lines {count 1}] 0] [lindex [units_test::lines {count 3}] 0]
} -result {{.subckt un D1 G1 S1 B} {.subckt un D1 G1 S1 D2 G2 S2 D3 G3 S3 B}}

tcltest::test units-netlist-1.2 "one line for each unit and each dummy, none with m=" -body {
    set lines [units_test::lines {count 32 dummies 4}]
    list [llength [lsearch -all -regexp $lines {^XU}]] [llength [lsearch -all -regexp $lines {^XD}]] \
        [llength [lsearch -all -regexp $lines {\ym=}]]
} -result {32 8 0}

tcltest::test units-netlist-1.3 "each unit is the kit's device on its own terminals with the body on B" -body {
    lrange [units_test::lines {device p w 2 l 1 count 2 dummies 0}] 1 2
} -result {{XU1 D1 G1 S1 B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1} {XU2 D2 G2 S2 B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1}}

tcltest::test units-netlist-1.4 "dummies have every terminal on B and the size of a unit" -body {
    lsort -unique [lmap line [lsearch -all -inline -regexp [units_test::lines {w 3 l 2 dummies 3}] {^XD}] {lrange $line 1 end}]
} -result {{B B B B sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2}}

tcltest::test units-netlist-1.5 "no dummy lines without dummies" -body {
    lsearch -all -regexp [units_test::lines {dummies 0}] {^XD}
} -result {}

tcltest::test units-netlist-1.6 "a width written as 1.0 is written as 1" -body {
    lrange [lindex [units_test::lines {w 1.0 l 0.50}] 1] 6 7
} -result {w=1 l=0.5}

# placed cells, read from their .mag as a parent cell reads them
set units_test::placed {
    {device p w 2 l 1 count 3 dummies 2 ring 0}
    {device n w 0.42 l 0.5 count 2 dummies 0 ring 1}
}
set index 0
foreach parameters $units_test::placed {
    incr index
    tcltest::test units-labels-1.$index "each port of $parameters is one label wholly on metal1" -body {
        set folder [file join $units_test::work labels-$index]
        place_primitive $folder units $parameters
        units_test::label_problems [file join $folder case.mag] \
            [lathecells::units_ports [units_test::parameters $parameters]]
    } -result {}
}

tcltest::test units-flat-1.1 "the row is flat, with no subcell of the kit" -body {
    regexp -all -line {^use } [units_test::read_text [file join $units_test::work labels-1 case.mag]]
} -result 0

# Magic's extraction, once for the tests below
set units_test::extracted [extract_primitive [file join $units_test::work extracted] units un_extract \
    {device p w 2 l 1 count 3 dummies 1 ring 1}]

tcltest::test units-extract-1.1 "Magic's extraction has the writer's ports, devices and sizes" -body {
    set written [lathecells::units_netlist [units_test::parameters {device p w 2 l 1 count 3 dummies 1 ring 1}] un_extract]
    set drawn [units_test::read_text $units_test::extracted]
    list [expr {[units_test::devices $written] eq [units_test::devices $drawn]}] [llength [lindex [units_test::devices $drawn] 1]]
} -result {1 5}

tcltest::cleanupTests
