package require tcltest

namespace eval mc_report {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root checks mc_report.tcl]
    variable limits [file join $root tests cases mc limits.toml]
    variable work [file join $root build tests mc_report]
}

# a folder of signoff sim runs with the given values.csv text for each BENCH-CORNER, and a
# file of times; the exit code and output of the report on it, over 3 samples
proc mc_report::report {name runs {limits ""}} {
    variable script
    variable work
    if {$limits eq ""} {
        set limits $mc_report::limits
    }
    set folder [file join $work $name]
    file delete -force $folder
    foreach {run text} $runs {
        file mkdir [file join $folder $run spec]
        set handle [open [file join $folder $run spec values.csv] w]
        puts -nonewline $handle "row,where,value,unit,netlist\n$text"
        close $handle
    }
    file mkdir $folder
    set times [file join $folder times.txt]
    set handle [open $times w]
    puts $handle "ac tt: 10 s"
    close $handle
    set status [catch {exec tclsh $script --samples 3 $limits $folder $times 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "the report did not run: $output"
    }
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

# the table line of one row
proc mc_report::line {output name} {
    foreach line [split $output \n] {
        if {[string match "| $name |*" $line]} {
            return $line
        }
    }
    error "no line of $name"
}

proc mc_report::runs {gain pm iq sigma} {
    set ac {}
    foreach value $gain index {1 2 3} {
        if {$value ne ""} {
            append ac "gain_mc,tt sample $index,$value,dB,schematic\n"
        }
    }
    foreach value $pm where {{ldiff=1p sample 1} {ldiff=1p sample 2} {ldiff=1p sample 3}
            {ldiff=2p sample 1} {ldiff=2p sample 2} {ldiff=2p sample 3}} {
        append ac "pm_mc,tt $where,$value,deg,schematic\n"
    }
    append ac "gain,tt,40,dB,schematic\n"
    set quiescent {}
    foreach value $iq index {1 2 3} {
        append quiescent "iq_mc_ff_hot,ff_hot sample $index,$value,uA,schematic\n"
    }
    return [list ac-tt $ac quiescent-ff_hot $quiescent offset-tt "offset,\"tt, sigma of 3 samples\",$sigma,mV,schematic\n"]
}

set mc_report::good [mc_report::runs {55 52 60} {70 71 72 73 74 75} {25 28 26} 2.5]

tcltest::test mc_report-1.1 {every sampled row is reported, the row without samples is not} -body {
    lassign [mc_report::report good $mc_report::good] code output
    list $code [regexp -all -line {^\| (gain_mc|pm_mc|iq_mc_ff_hot|offset) \|} $output] [regexp -line {^\| gain \|} $output]
} -result {0 4 0}

tcltest::test mc_report-1.2 {the worst of a min row is its least value, with its sample} -body {
    mc_report::line [lindex [mc_report::report good $mc_report::good] 1] gain_mc
} -result {| gain_mc | tt | at least 50 dB | 52 | tt sample 2 | 3 of 3 | 100.0 % |}

tcltest::test mc_report-1.3 {the least value counts when it comes first} -body {
    mc_report::line [lindex [mc_report::report first [mc_report::runs {51 55 60} {70 71 72 73 74 75} {25 28 26} 2.5]] 1] gain_mc
} -result {| gain_mc | tt | at least 50 dB | 51 | tt sample 1 | 3 of 3 | 100.0 % |}

tcltest::test mc_report-1.4 {the least value counts when it comes last} -body {
    mc_report::line [lindex [mc_report::report last [mc_report::runs {60 55 51} {70 71 72 73 74 75} {25 28 26} 2.5]] 1] gain_mc
} -result {| gain_mc | tt | at least 50 dB | 51 | tt sample 3 | 3 of 3 | 100.0 % |}

tcltest::test mc_report-1.5 {the worst of a max row is its greatest value, at its corner} -body {
    mc_report::line [lindex [mc_report::report good $mc_report::good] 1] iq_mc_ff_hot
} -result {| iq_mc_ff_hot | ff_hot | at most 30 uA | 28 | ff_hot sample 2 | 3 of 3 | 100.0 % |}

tcltest::test mc_report-1.6 {the greatest value counts when it comes last} -body {
    mc_report::line [lindex [mc_report::report iq-last [mc_report::runs {55 52 60} {70 71 72 73 74 75} {25 26 29} 2.5]] 1] iq_mc_ff_hot
} -result {| iq_mc_ff_hot | ff_hot | at most 30 uA | 29 | ff_hot sample 3 | 3 of 3 | 100.0 % |}

tcltest::test mc_report-2.1 {a value just past the limit fails its sample} -body {
    mc_report::line [lindex [mc_report::report past [mc_report::runs {55 49.99 60} {70 71 72 73 74 75} {25 28 30.01} 2.5]] 1] gain_mc
} -result {| gain_mc | tt | at least 50 dB | 49.99 | tt sample 2 | 3 of 3 | 66.7 % |}

tcltest::test mc_report-2.2 {a value at the limit passes its sample} -body {
    mc_report::line [lindex [mc_report::report at [mc_report::runs {55 50 60} {70 71 72 73 74 75} {25 28 30} 2.5]] 1] iq_mc_ff_hot
} -result {| iq_mc_ff_hot | ff_hot | at most 30 uA | 30 | ff_hot sample 3 | 3 of 3 | 100.0 % |}

tcltest::test mc_report-2.3 {a sample that printed no value counts as failed} -body {
    mc_report::line [lindex [mc_report::report missing [mc_report::runs {55 {} 60} {70 71 72 73 74 75} {25 28 26} 2.5]] 1] gain_mc
} -result {| gain_mc | tt | at least 50 dB | 55 | tt sample 1 | 2 of 3 | 66.7 % |}

tcltest::test mc_report-2.4 {a row at two loads counts both loads of every sample} -body {
    mc_report::line [lindex [mc_report::report good $mc_report::good] 1] pm_mc
} -result {| pm_mc | tt | at least 60 deg | 70 | tt ldiff=1p sample 1 | 6 of 6 | 100.0 % |}

tcltest::test mc_report-2.5 {a sigma row gives its sigma and no yield} -body {
    mc_report::line [lindex [mc_report::report good $mc_report::good] 1] offset
} -result {| offset | tt | at most 3 mV | sigma 2.5 | 3 samples | 3 | |}

tcltest::test mc_report-3.1 {a missing run fails without a report} -body {
    lassign [mc_report::report no-run [lrange $mc_report::good 0 3]] code output
    list $code [string match {mc_report: no file */offset-tt/spec/values.csv*} $output]
} -result {1 1}

tcltest::test mc_report-3.2 {a garbled value fails without a report} -body {
    lassign [mc_report::report garbled [mc_report::runs {55 nan 60} {70 71 72 73 74 75} {25 28 26} 2.5]] code output
    list $code [string match {mc_report: */ac-tt/spec/values.csv gives gain_mc the value 'nan' at tt sample 2*} $output]
} -result {1 1}

tcltest::test mc_report-3.3 {a sigma over another count of samples fails} -body {
    set runs [mc_report::runs {55 52 60} {70 71 72 73 74 75} {25 28 26} 2.5]
    dict set runs offset-tt "offset,\"tt, sigma of 30 samples\",2.5,mV,schematic\n"
    lassign [mc_report::report sigma-count $runs] code output
    list $code [string match {*not over 3 samples*} $output]
} -result {1 1}

tcltest::test mc_report-3.4 {a row with no sample at all fails} -body {
    lassign [mc_report::report none [mc_report::runs {{} {} {}} {70 71 72 73 74 75} {25 28 26} 2.5]] code output
    list $code [string match {*holds no sample of gain_mc*} $output]
} -result {1 1}

tcltest::test mc_report-3.5 {a limits file with a line that is no key and value fails} -body {
    set path [file join $mc_report::work broken.toml]
    file mkdir $mc_report::work
    set handle [open $path w]
    puts $handle "\[\[spec\]\]\nname = \"gain_mc\"\nsamples 3"
    close $handle
    lassign [mc_report::report broken-limits $mc_report::good $path] code output
    list $code [string match {*broken.toml, spec block 1, line 3: not a key and a value: samples 3*} $output]
} -result {1 1}

tcltest::test mc_report-3.6 {the report without its arguments fails} -body {
    list [catch {exec tclsh $mc_report::script 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {usage: tclsh checks/mc_report.tcl --samples N LIMITS FOLDER TIMES}}

tcltest::cleanupTests
