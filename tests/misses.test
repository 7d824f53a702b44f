package require tcltest

namespace eval misses_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests misses]
}
source [file join $misses_test::root tests misses.tcl]

proc misses_test::list_file {text} {
    variable work
    file mkdir $work
    set path [file join $work known-misses.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# tcltest output with the named tests failed
proc misses_test::output {args} {
    set lines {}
    foreach name $args {
        lappend lines "==== $name some description FAILED" "---- Result was:" "==== $name FAILED" ""
    }
    lappend lines "x.test:\tTotal\t9\tPassed\t[expr {9 - [llength $args]}]\tSkipped\t0\tFailed\t[llength $args]"
    join $lines \n
}

tcltest::test misses-1.1 {a line gives its suite, test and reason} -body {
    misses::read [misses_test::list_file "a.test case-1 reads 1.3 % against 1 %\n\n# a comment\n"]
} -result {{a.test case-1} {reads 1.3 % against 1 %}}

tcltest::test misses-1.2 {a line without a reason is refused} -body {
    misses::read [misses_test::list_file "a.test case-1\n"]
} -returnCodes error -result {known misses, line 1: not SUITE.test TEST REASON: a.test case-1}

tcltest::test misses-1.3 {a line that names no suite is refused} -body {
    misses::read [misses_test::list_file "case-1 fails for a reason\n"]
} -returnCodes error -match glob -result {known misses, line 1: *}

tcltest::test misses-1.4 {a missing list is an empty one} -body {
    misses::read [file join $misses_test::work nothere.txt]
} -result {}

tcltest::test misses-2.1 {each failed test is named once} -body {
    misses::failed [misses_test::output one-1 two-2]
} -result {one-1 two-2}

tcltest::test misses-3.1 {a listed failure is a miss and an unlisted one a failure, in either order} -body {
    set listed {{x.test one-1} reason}
    list [misses::judge x.test [misses_test::output one-1 two-2] $listed] \
        [misses::judge x.test [misses_test::output two-2 one-1] $listed]
} -result {{misses one-1 failures two-2 passing {}} {misses one-1 failures two-2 passing {}}}

tcltest::test misses-3.2 {a listed test that passes is reported} -body {
    misses::judge x.test [misses_test::output] {{x.test one-1} reason}
} -result {misses {} failures {} passing one-1}

tcltest::test misses-3.3 {a test listed under another suite is a failure here} -body {
    misses::judge x.test [misses_test::output one-1] {{y.test one-1} reason}
} -result {misses {} failures one-1 passing {}}

tcltest::cleanupTests
