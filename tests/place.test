package require tcltest

namespace eval place_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests place]
}
lappend auto_path $place_test::root
package require lathecells

# a saved cell with the given header lines and label lines
proc place_test::write_cell {name header labels} {
    variable scratch
    file mkdir $scratch
    set out [open [file join $scratch $name.mag] w]
    puts $out "magic\ntech sky130A"
    foreach line $header {
        puts $out $line
    }
    puts $out "<< labels >>"
    foreach line $labels {
        puts $out $line
    }
    puts $out "<< end >>"
    close $out
    set lathecells::outdir $scratch
    return $name
}

namespace eval place_test {
    # Magic writes lambda of 10 nm without a magscale line and 5 nm steps with magscale 1 2.
    tcltest::test place-1.1 "ports at magscale 1 2 are read in um" -body {
        lathecells::cell_ports [write_cell fine {{magscale 1 2} {timestamp 1}} {
            {rlabel metal3 3746 1094 3746 2850 0 DA} {port 1 nsew}
            {flabel metal1 s 10 20 30 40 0 FreeSans 400 0 0 0 B}}]
    } -result {{DA metal3 18.73 5.47 18.73 14.25} {B metal1 0.05 0.1 0.15 0.2}}

    tcltest::test place-1.2 "ports without a magscale line are read in lambda of 10 nm" -body {
        lathecells::cell_ports [write_cell coarse {{timestamp 1}} {{rlabel metal1 -29 5191 0 5220 0 R}}]
    } -result {{R metal1 -0.29 51.91 0.0 52.2}}

    tcltest::test place-1.3 "a label line with too few fields fails" -body {
        lathecells::cell_ports [write_cell garbled {{magscale 1 2}} {{rlabel metal1 10 20 DA}}]
    } -returnCodes error -match glob -result "place: unparsed label in *garbled.mag: rlabel metal1 10 20 DA"

    tcltest::test place-1.4 "an unparsed magscale line fails" -body {
        lathecells::cell_ports [write_cell scale {{magscale two}} {{rlabel metal1 10 20 30 40 0 DA}}]
    } -returnCodes error -match glob -result "place: unparsed magscale line in *scale.mag"

    tcltest::test place-1.5 "a missing cell fails" -body {
        set lathecells::outdir $scratch
        lathecells::cell_ports nowhere
    } -returnCodes error -match glob -result "place: no layout *nowhere.mag"

    # a cell of box 1 2 5 4 placed with its lower left at 10 20
    tcltest::test place-2.1 "a point keeps its offset from the lower left corner" -body {
        lathecells::placed_point {1 2 5 4} 10 20 {} 2 3
    } -result {11 21}

    tcltest::test place-2.2 "a cell flipped left to right mirrors the point about its middle" -body {
        lathecells::placed_point {1 2 5 4} 10 20 h 2 3
    } -result {13 21}

    tcltest::test place-2.3 "the left and right ends of the box swap places when flipped" -body {
        list [lathecells::placed_point {1 2 5 4} 10 20 h 1 2] [lathecells::placed_point {1 2 5 4} 10 20 h 5 2]
    } -result {{14 20} {10 20}}

    # the checks of place run before Magic is asked for anything
    tcltest::test place-3.1 "a net for a port that the cell lacks fails" -body {
        write_cell two {{magscale 1 2}} {{rlabel metal1 10 20 30 40 0 DA} {rlabel metal1 10 20 30 40 0 DB}}
        lathecells::place two {0 0 1 1} x 0 0 {DA a DB b DC c}
    } -returnCodes error -result "place: two has no port DC for net c"

    tcltest::test place-3.2 "a port given no net fails" -body {
        write_cell two {{magscale 1 2}} {{rlabel metal1 10 20 30 40 0 DA} {rlabel metal1 10 20 30 40 0 DB}}
        lathecells::place two {0 0 1 1} x 0 0 {DA a}
    } -returnCodes error -result "place: port DB of two is given no net"

    tcltest::test place-3.3 "a flip other than h fails" -body {
        lathecells::place two {0 0 1 1} x 0 0 {DA a DB b} v
    } -returnCodes error -result "place: flip 'v' is not empty or h"
}

tcltest::cleanupTests
