package require tcltest

namespace eval centroid_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests centroid]
    variable good [file join $root build mag dp_p_w4_l2_f4_r2.mag]
    variable missing [file join $root build tests centroid nothere.mag]
}
source [file join $centroid_test::root tests helpers.tcl]
source [file join $centroid_test::root checks centroid_lib.tcl]

# one device line as Magic writes it, substrate first and then gate, source and drain
proc centroid_test::device {gate x y {l 400} {w 800}} {
    set drain [expr {$gate eq "GB" ? "DB" : "DA"}]
    set end_x [expr {$x + 1}]
    set end_y [expr {$y + 1}]
    return "device msubckt sky130_fd_pr__pfet_g5v0d10v5 $x $y $end_x $end_y l=$l w=$w\
        \"B\" \"$gate\" $w 0 \"S\" $w 23200,858 \"$drain\" $w 23200,858"
}

# .ext text of devices given as gate, x and y
proc centroid_test::ext {args} {
    set lines {"timestamp 1797888570" "version 8.3" "tech sky130A" "style ngspice()" "scale 1000 1 500000"}
    foreach {gate x y} $args {
        lappend lines [device $gate $x $y]
    }
    return [join $lines \n]\n
}

proc centroid_test::verdict {text} {
    set result [centroid::judge [centroid::devices $text]]
    return [list [dict get $result pass] [format %.3f [dict get $result dx]] [format %.3f [dict get $result dy]]]
}

proc centroid_test::check {args} {
    variable root
    variable scratch
    run_check $scratch [file join $root checks centroid.tcl] {*}$args
}

# exit status and the cell and verdict of each output line
proc centroid_test::verdicts {args} {
    lassign [check {*}$args] code text
    set result [list $code]
    foreach line [split $text \n] {
        lappend result [lrange $line 1 2]
    }
    return $result
}

file delete -force $centroid_test::scratch

tcltest::test centroid-1.1 {equal centroids pass} -body {
    centroid_test::verdict [centroid_test::ext GA 0 0 GB 1 0 GB 2 0 GA 3 0]
} -result {1 0.000 0.000}

tcltest::test centroid-1.2 {a difference of one grid step in x passes} -body {
    centroid_test::verdict [centroid_test::ext GA 10 0 GB 11 0]
} -result {1 -1.000 0.000}

tcltest::test centroid-1.3 {a difference of one grid step in y passes} -body {
    centroid_test::verdict [centroid_test::ext GA 0 21 GB 0 20]
} -result {1 0.000 1.000}

tcltest::test centroid-1.4 {a difference of 1.5 grid steps in x fails} -body {
    centroid_test::verdict [centroid_test::ext GA 0 0 GA 0 0 GB 1 0 GB 2 0]
} -result {0 -1.500 0.000}

tcltest::test centroid-1.5 {a difference of 1.5 grid steps in y fails} -body {
    centroid_test::verdict [centroid_test::ext GA 0 1 GA 0 2 GB 0 0 GB 0 0]
} -result {0 0.000 1.500}

tcltest::test centroid-2.1 {A right of B fails} -body {
    centroid_test::verdict [centroid_test::ext GB 0 0 GB 1 0 GA 2 0 GA 2 0]
} -result {0 1.500 0.000}

tcltest::test centroid-2.2 {B right of A fails} -body {
    centroid_test::verdict [centroid_test::ext GA 0 0 GA 1 0 GB 2 0 GB 2 0]
} -result {0 -1.500 0.000}

tcltest::test centroid-2.3 {A above B fails} -body {
    centroid_test::verdict [centroid_test::ext GB 0 0 GB 0 1 GA 0 2 GA 0 2]
} -result {0 0.000 1.500}

tcltest::test centroid-2.4 {B above A fails} -body {
    centroid_test::verdict [centroid_test::ext GA 0 0 GA 0 1 GB 0 2 GB 0 2]
} -result {0 0.000 -1.500}

tcltest::test centroid-2.5 {a row of AABB fails} -body {
    centroid_test::verdict [centroid_test::ext GA 58 0 GA 216 0 GB 374 0 GB 532 0]
} -result {0 -316.000 0.000}

tcltest::test centroid-3.1 {dummies with gate S are ignored} -body {
    set text [centroid_test::ext S -158 0 GA 0 0 GB 158 0 GB 316 0 GA 474 0 S 632 0 S 790 0 S 0 900]
    set result [centroid::judge [centroid::devices $text]]
    dict with result {}
    list $pass $count_a $count_b
} -result {1 2 2}

tcltest::test centroid-3.2 {a device of three times the width weighs three times} -body {
    set text [centroid_test::ext GA 8 0 GB 2 0]
    append text [centroid_test::device GA 0 -800 400 2400]\n
    centroid_test::verdict $text
} -result {1 0.000 0.000}

tcltest::test centroid-3.3 {a device of three times the length weighs three times} -body {
    set text [centroid_test::ext GA 0 8 GB 0 2]
    append text [centroid_test::device GA -400 0 1200 800]\n
    centroid_test::verdict $text
} -result {1 0.000 0.000}

tcltest::test centroid-3.4 {unequal areas move the centroid away from the mean position} -body {
    set text [centroid_test::ext GA 8 0 GB 4 0]
    append text [centroid_test::device GA 0 -800 400 2400]\n
    centroid_test::verdict $text
} -result {0 -2.000 0.000}

tcltest::test centroid-4.1 {a device line of the extraction is read} -body {
    centroid::devices {device msubckt sky130_fd_pr__pfet_g5v0d10v5 1890 0 1891 1 l=400 w=800 "B" "GA" 800 0 "S" 800 23200,858 "DA" 800 23200,858}
} -result {{GA 2090.0 400.0 320000}}

tcltest::test centroid-4.2 {negative coordinates are read} -body {
    centroid::devices [centroid_test::device GB -458 -1528]
} -result {{GB -258.0 -1128.0 320000}}

tcltest::test centroid-4.3 {lines other than device lines are passed over} -body {
    centroid::devices "node \"GA\" 2812 317.391 3346 794 m3 0 0\ncap \"GA\" \"DB\" 1241.08\n[centroid_test::device GA 1 2]\n"
} -result {{GA 201.0 402.0 320000}}

tcltest::test centroid-3.5 {devices of unequal width centred alike have one centroid} -body {
    set text [centroid_test::ext GA 0 0]
    append text [centroid_test::device GB 0 200 400 400]\n
    centroid_test::verdict $text
} -result {1 0.000 0.000}

tcltest::test centroid-5.1 {no device on gate GB is an error} -body {
    centroid::judge [centroid::devices [centroid_test::ext GA 0 0 GA 1 0 S 2 0]]
} -returnCodes error -result {centroid: no device on gate GB}

tcltest::test centroid-5.2 {no device on gate GA is an error} -body {
    centroid::judge [centroid::devices [centroid_test::ext GB 0 0 S 2 0]]
} -returnCodes error -result {centroid: no device on gate GA}

tcltest::test centroid-5.3 {a garbled device line is an error} -body {
    centroid::devices "[centroid_test::ext GA 0 0]device msubckt sky130_fd_pr__pfet_g5v0d10v5 x0 0 1 1 l=400\n"
} -returnCodes error -result {centroid: unparsed device line: device msubckt sky130_fd_pr__pfet_g5v0d10v5 x0 0 1 1 l=400}

tcltest::test centroid-5.4 {a device line without a width is an error} -body {
    centroid::devices {device msubckt sky130_fd_pr__pfet_g5v0d10v5 0 0 1 1 l=400 "B" "GA" 800 0 "S" 800 0 "DA" 800 0}
} -returnCodes error -match glob -result {centroid: device line without l and w: *}

tcltest::test centroid-5.5 {a device line without its drain is an error} -body {
    centroid::devices {device msubckt sky130_fd_pr__pfet_g5v0d10v5 0 0 1 1 l=400 w=800 "B" "GA" 800 0 "S" 800 0}
} -returnCodes error -match glob -result {centroid: device line without its terminals: *}

tcltest::test centroid-5.6 {an extraction with no device lines is an error} -body {
    centroid::judge [centroid::devices [centroid_test::ext]]
} -returnCodes error -result {centroid: no device on gate GA}

tcltest::test centroid-6.1 {the built pair passes with exit status 0} -body {
    centroid_test::check $centroid_test::good
} -result {0 {centroid dp_p_w4_l2_f4_r2 PASS: A minus B 0.000, 0.000 grid steps over 4 and 4 devices}}

tcltest::test centroid-6.2 {the extraction of the built pair gives four devices on each gate} -body {
    centroid_test::check $centroid_test::good
    set handle [open [file join $centroid_test::scratch build centroid dp_p_w4_l2_f4_r2 dp_p_w4_l2_f4_r2.ext]]
    set devices [centroid::devices [read $handle]]
    close $handle
    set count {}
    foreach device $devices {
        dict incr count [lindex $device 0]
    }
    lsort -stride 2 $count
} -result {GA 4 GB 4 S 4}

tcltest::test centroid-6.3 {a missing layout fails with exit status 1} -body {
    centroid_test::check $centroid_test::missing
} -match glob -result {1 {centroid nothere FAIL: no layout *nothere.mag}}

tcltest::test centroid-6.4 {a file that is not a layout fails with exit status 1} -body {
    centroid_test::verdicts [file join $centroid_test::root tests cases centroid_garbled.mag]
} -result {1 {centroid_garbled FAIL:}}

tcltest::test centroid-6.5 {a pair placed side by side fails with exit status 1} -body {
    centroid_test::check [file join $centroid_test::root tests cases centroid_offset.mag]
} -result {1 {centroid centroid_offset FAIL: A minus B -280.000, 0.000 grid steps over 1 and 1 devices}}

tcltest::test centroid-6.6 {a good layout then a missing one exits 1} -body {
    centroid_test::verdicts $centroid_test::good $centroid_test::missing
} -result {1 {dp_p_w4_l2_f4_r2 PASS:} {nothere FAIL:}}

tcltest::test centroid-6.7 {a missing layout then a good one exits 1} -body {
    centroid_test::verdicts $centroid_test::missing $centroid_test::good
} -result {1 {nothere FAIL:} {dp_p_w4_l2_f4_r2 PASS:}}

tcltest::test centroid-6.8 {no layout given exits 2} -body {
    centroid_test::check
} -result {2 {usage: tclsh checks/centroid.tcl CELL.mag ...}}

tcltest::cleanupTests
