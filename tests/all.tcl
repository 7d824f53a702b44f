# each suite runs in its own tclsh; a suite that ends without its totals counts as failed
set here [file dirname [file normalize [info script]]]
source [file join $here misses.tcl]
set passed 0
set failed 0
set missed 0
set broken {}
set listed [misses::read [file join $here known-misses.txt]]
set suites [lmap suite [lsort [glob -directory $here *.test]] {file tail $suite}]

# the suites run side by side, at most one a core, each from a folder of its own under build/tests
set cores 1
catch {set cores [exec nproc]}
set root [file dirname $here]
set running 0
set queue $suites
array set outputs {}
array set seconds {}

proc start_suite {name} {
    global here root running started
    set folder [file join $root build tests run [file rootname $name]]
    file mkdir $folder
    set previous [pwd]
    cd $folder
    try {
        set channel [open |[list [info nameofexecutable] [file join $here $name] 2>@1] r]
    } finally {
        cd $previous
    }
    fconfigure $channel -blocking 0
    set started($name) [clock milliseconds]
    set ::outputs($name) ""
    incr running
    fileevent $channel readable [list read_suite $name $channel]
}

proc read_suite {name channel} {
    global running queue outputs seconds started
    append outputs($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set seconds($name) [expr {([clock milliseconds] - $started($name)) / 1000.0}]
    incr running -1
    if {[llength $queue]} {
        set queue [lassign $queue next]
        start_suite $next
    }
    if {$running == 0} {
        set ::finished 1
    }
}

while {$running < $cores && [llength $queue]} {
    set queue [lassign $queue next]
    start_suite $next
}
if {$running} {
    vwait finished
}

foreach name $suites {
    set output [string trimright $outputs($name) \n]
    puts $output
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
    puts [format "suite %s: %d passed, %d failed, %d listed misses, %.1f s" $name $pass [expr {$fail - $misses}] $misses $seconds($name)]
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
