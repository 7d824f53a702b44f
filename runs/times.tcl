# tclsh runs/times.tcl CONFIG ...: the time of each testbench run of the last signoff runs
proc stamp {path} {
    exec stat --format=%.3Y $path
}

set failed 0
foreach config $argv {
    set base [file join build signoff $config spec]
    if {![file isdirectory $base]} {
        puts "$config: no testbench ran"
        continue
    }
    foreach bench [lsort [glob -nocomplain -types d -directory $base *]] {
        set total 0.0
        set runs 0
        foreach run [lsort [glob -nocomplain -types d -directory $bench *]] {
            set deck [file join $run run.sp]
            set log [file join $run run.log]
            if {![file exists $deck] || ![file exists $log]} {
                puts "$config [file tail $bench] [file tail $run]: no deck or log"
                incr failed
                continue
            }
            set seconds [expr {[stamp $log] - [stamp $deck]}]
            if {$seconds < 0} {
                puts "$config [file tail $bench] [file tail $run]: log older than its deck"
                incr failed
                continue
            }
            set total [expr {$total + $seconds}]
            incr runs
            puts [format "%s %s %s: %.1f s" $config [file tail $bench] [file tail $run] $seconds]
        }
        puts [format "%s %s: %d runs, %.1f s in all" $config [file tail $bench] $runs $total]
    }
}
exit [expr {$failed ? 1 : 0}]
