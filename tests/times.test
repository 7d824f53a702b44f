package require tcltest

namespace eval times_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests times]
}

# a signoff folder with one testbench run whose deck and log are seconds apart
proc times_test::folder {name seconds {drop {}}} {
    variable work
    set run [file join $work $name build signoff cfg spec bench tt]
    file delete -force [file join $work $name]
    file mkdir $run
    foreach file {run.sp run.log} {
        close [open [file join $run $file] w]
    }
    exec touch -d @1767225600 [file join $run run.sp]
    exec touch -d @[expr {1767225600 + $seconds}] [file join $run run.log]
    foreach file $drop {
        file delete [file join $run $file]
    }
    return [file join $work $name]
}

proc times_test::run {folder} {
    variable root
    set status [catch {exec tclsh [file join $root runs times.tcl] cfg 2>@1} output]
    list $status $output
}

tcltest::test times-1 "a run of 3 s reads 3.0 s" -body {
    cd [times_test::folder three 3]
    times_test::run .
} -result {0 {cfg bench tt: 3.0 s
cfg bench: 1 runs, 3.0 s in all}}

tcltest::test times-2 "a run without its log fails" -body {
    cd [times_test::folder nolog 3 run.log]
    lindex [times_test::run .] 0
} -result 1

tcltest::test times-4 "a log older than its deck fails" -body {
    cd [times_test::folder backwards -2]
    lindex [times_test::run .] 0
} -result 1

tcltest::test times-3 "a configuration with no testbench says so" -body {
    set folder [file join $times_test::work empty]
    file delete -force $folder
    file mkdir $folder
    cd $folder
    times_test::run .
} -result {0 {cfg: no testbench ran}}

cd $times_test::root
tcltest::cleanupTests
