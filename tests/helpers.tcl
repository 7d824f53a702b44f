set helpers_root [file dirname [file dirname [file normalize [info script]]]]

# exit status and output of a check script, run in folder
# A check writes its extractions under build/ of the working folder, so tests run it in a
# scratch folder to leave the project's build/ alone. Its output goes into that build/ too.
proc run_check {folder script args} {
    file mkdir [file join $folder build]
    set output [file join $folder build check-output.txt]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec tclsh $script {*}$args >& $output} message options]
    } finally {
        cd $here
    }
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "the check did not run: $message"
        }
        set code [lindex $errorcode 2]
    }
    set handle [open $output]
    set text [string trimright [read $handle] \n]
    close $handle
    return [list $code $text]
}

# a Magic script in a fresh folder that loads the library, runs body and exits 0, and the exit
# status of Magic on it
proc run_magic {folder name body} {
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder $name.tcl]
    set out [open $script w]
    puts $out [list lappend auto_path $::helpers_root]
    puts $out "package require lathecells"
    puts $out [list set lathecells::outdir $folder]
    puts $out $body
    puts $out "exit 0"
    close $out
    set rc [pdk_root]/sky130A/libs.tech/magic/sky130A.magicrc
    return [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >& [file join $folder magic.out]}]
}

# place one primitive through lathecells::make in a fresh Magic, in folder
# Returns the exit code and whether a .mag was written.
proc place_primitive {folder primitive parameters} {
    set status [run_magic $folder place "if {\[catch {lathecells::make $primitive case [list $parameters]} message\]} {
    puts stderr \$message
    exit 1
}"]
    return [list $status [file exists [file join $folder case.mag]]]
}

# one primitive placed as cell in folder and extracted by Magic with every capacitance, as SPICE
# Magic leaves the substrate as a floating node VSUBS, which is ground in the returned netlist.
proc extract_primitive {folder primitive cell parameters} {
    set status [run_magic $folder extract [join [list \
        "if {\[catch {" \
        "    [list lathecells::make $primitive $cell $parameters]" \
        "    [list cd $folder]" \
        "    [list load $cell -silent]" \
        "    extract all" \
        "    ext2spice lvs" \
        "    ext2spice cthresh 0" \
        "    [list ext2spice -o $cell.spice]" \
        "} message\]} {puts stderr \$message; exit 1}"] \n]]
    set path [file join $folder $cell.spice]
    if {$status || ![file exists $path]} {
        error "Magic wrote no netlist of $cell, see [file join $folder magic.out]"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set grounded [file join $folder $cell.ground.spice]
    set out [open $grounded w]
    puts -nonewline $out [regsub -all {\mVSUBS\M} $text 0]
    close $out
    return $grounded
}

# tests of a primitive's check: each good change of base is placed, each bad one refused
proc parameter_cases {work primitive base good bad} {
    set index 0
    foreach parameters $good {
        incr index
        tcltest::test $primitive-good-$index "$primitive accepts $parameters" -body {
            place_primitive [file join $work $primitive-good-$index] $primitive [dict merge $base $parameters]
        } -result {0 1}
    }
    set index 0
    foreach parameters $bad {
        incr index
        tcltest::test $primitive-bad-$index "$primitive refuses $parameters" -body {
            place_primitive [file join $work $primitive-bad-$index] $primitive [dict merge $base $parameters]
        } -result {1 0}
    }
}

# the PDK's folder, which the Makefile sets
proc pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; run the tests through make, which sets it"
    }
    return $::env(PDK_ROOT)
}

# the testbench deck with the models, corner and cell netlist after its title line, as signoff places them
proc bench_wrap {deck cell process vdd temp} {
    set models [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set header [list ".lib $models $process" ".param vdd=$vdd" ".temp $temp"]
    if {$cell ne ""} {
        lappend header ".include [file normalize $cell]"
    }
    return [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
}

# a testbench deck on a behavioural model at tt, 3.3 V and 27 C, as signoff places it
# A model without kit devices drops the kit library, whose loading takes about 2 s a run.
proc bench_model_deck {deck cell} {
    set text [bench_wrap $deck $cell tt 3.3 27]
    set handle [open $cell]
    set kit [string match *sky130_fd_pr__* [read $handle]]
    close $handle
    if {!$kit} {
        set text [regsub -line {^\.lib .*$} $text ""]
    }
    return $text
}

# a copy of a model in folder work under name.spice, with parameters of its .param lines set to
# other values; a parameter that the model does not have is an error
proc bench_model_variant {path parameters work name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach {parameter value} $parameters {
        if {![regsub -line "^(\\.param .*\\m$parameter)=\\S+" $text "\\1=$value" text]} {
            error "[file tail $path] has no parameter $parameter"
        }
    }
    file mkdir $work
    set variant [file join $work $name.spice]
    set handle [open $variant w]
    puts -nonewline $handle $text
    close $handle
    return $variant
}

# ngspice on a deck in a fresh folder, and the folder with the output, unchecked
proc bench_run {folder text} {
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.spice] w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.spice 2>@1} output options]
    } finally {
        cd $here
    }
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "ngspice did not run: $output"
    }
    return [list $folder $output]
}

# An interruption right after a pause that the deck asked for with 'stop when' is no error.
proc bench_check_log {output} {
    set previous ""
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set paused [string match "*pause requested*" $previous]
        if {[regexp -nocase {^\s*error\y|simulation\(s\) aborted} $line]
                || ([regexp -nocase {simulation interrupted} $line] && !$paused)} {
            error "ngspice reported an error: [string trim $line]"
        }
        set previous $line
    }
}

# the one value printed as "name = number"
proc bench_figure {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no $name line in the output"
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name is not a number: $value"
    }
    return [expr {double($value)}]
}

# ngspice in batch mode on the deck text, in a scratch folder; its output
proc bench_simulate {text} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base bench_[pid]_[clock microseconds]]
    file mkdir $folder
    set here [pwd]
    try {
        cd $folder
        set handle [open deck.spice w]
        puts $handle $text
        close $handle
        set status [catch {exec ngspice -b deck.spice 2>@1} output options]
    } finally {
        cd $here
        file delete -force $folder
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice did not run: $output"
        }
        error "ngspice exited with status [lindex $code 2]: [string range $output 0 400]"
    }
    bench_check_log $output
    return $output
}

# expected is a target and a tolerance
proc within_tolerance {expected actual} {
    lassign $expected target tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $target) <= $tolerance}]
}
