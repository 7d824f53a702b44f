# tclsh checks/centroid.tcl CELL.mag ...
set here [file dirname [info script]]
source [file join $here extract.tcl]
source [file join $here centroid_lib.tcl]

proc judge {cell text} {
    set result [centroid::judge [centroid::devices $text]]
    format "%s: A minus B %.3f, %.3f grid steps over %d and %d devices" \
        [expr {[dict get $result pass] ? "PASS" : "FAIL"}] [dict get $result dx] [dict get $result dy] \
        [dict get $result count_a] [dict get $result count_b]
}

run_on_layouts centroid $argv judge
