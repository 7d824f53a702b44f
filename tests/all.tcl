# each suite runs in its own tclsh; a suite that ends without its totals counts as failed
set here [file dirname [file normalize [info script]]]
source [file join $here misses.tcl]
set passed 0
set failed 0
set missed 0
set broken {}
set listed [misses::read [file join $here known-misses.txt]]
set suites {}
foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    lappend suites $name
    set start [clock milliseconds]
    catch {exec [info nameofexecutable] $suite 2>@1} output
    puts $output
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name: no totals"
        incr failed
        continue
    }
    set verdict [misses::judge $name $output $listed]
    set misses [llength [dict get $verdict misses]]
    incr passed $pass
    incr missed $misses
    incr failed [expr {$fail - $misses + $skip}]
    if {$skip} {
        lappend broken "$name: $skip skipped, counted as failed"
    }
    if {$pass + $fail + $skip != $total || $total == 0 || [llength [dict get $verdict failures]] + $misses != $fail} {
        lappend broken "$name: $total tests, $pass passed, $fail failed"
        incr failed
    }
    # a listed miss that passes is taken off the list
    foreach test [dict get $verdict passing] {
        lappend broken "$name: $test passes but is listed in known-misses.txt"
        incr failed
    }
    puts [format "suite %s: %d passed, %d failed, %d listed misses, %.1f s" $name $pass [expr {$fail - $misses}] $misses $seconds]
}
foreach key [dict keys $listed] {
    if {[lindex $key 0] ni $suites} {
        lappend broken "known-misses.txt names $key, whose suite does not exist"
        incr failed
    }
}
foreach line $broken {
    puts "broken $line"
}
puts "listed misses: $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
