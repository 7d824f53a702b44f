# each suite runs in its own tclsh; a suite that ends without its totals counts as failed
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    set start [clock milliseconds]
    catch {exec [info nameofexecutable] $suite 2>@1} output
    puts $output
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name: no totals"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    if {$skip} {
        lappend broken "$name: $skip skipped, counted as failed"
    }
    if {$pass + $fail + $skip != $total || $total == 0} {
        lappend broken "$name: $total tests, $pass passed, $fail failed"
        incr failed
    }
    puts [format "suite %s: %d passed, %d failed, %.1f s" $name $pass $fail $seconds]
}
foreach line $broken {
    puts "broken $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
