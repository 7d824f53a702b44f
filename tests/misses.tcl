namespace eval misses {}

# SUITE TEST and a reason on each line of the list; blank lines and # comments are skipped
proc misses::read {path} {
    set listed {}
    if {![file exists $path]} {
        return $listed
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+\.test)\s+(\S+)\s+(\S.*)$} $line -> suite test reason]} {
            error "known misses, line $number: not SUITE.test TEST REASON: $line"
        }
        dict set listed "$suite $test" $reason
    }
    return $listed
}

# names of the failed tests in a suite's tcltest output
proc misses::failed {output} {
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) .*FAILED$} $line -> name] && $name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# failed tests of a suite split into listed misses and failures, and listed tests that passed
proc misses::judge {suite output listed} {
    set misses {}
    set failures {}
    set failed [failed $output]
    foreach name $failed {
        if {[dict exists $listed "$suite $name"]} {
            lappend misses $name
        } else {
            lappend failures $name
        }
    }
    set passing {}
    foreach key [dict keys $listed] {
        lassign $key listed_suite name
        if {$listed_suite eq $suite && $name ni $failed} {
            lappend passing $name
        }
    }
    return [dict create misses $misses failures $failures passing $passing]
}
