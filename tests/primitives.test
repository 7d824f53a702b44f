package require tcltest

namespace eval primitives_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests primitives]
}
source [file join $primitives_test::root tests helpers.tcl]

namespace eval primitives_test {
    parameter_cases $work diffpair {device n w 1 l 0.5 fingers 2 rows 1 dummies 1 ring 1} {
        {device n} {device p}
        {w 0.42} {w 20}
        {l 0.5} {l 20}
        {fingers 2} {fingers 16}
        {rows 1} {rows 2}
        {dummies 0} {dummies 4}
        {ring 0} {ring 1}
        {device p ring 0}
        {device n ring dnw}
        {device n rows 2 ring dnw}
    } {
        {device q} {device nokit}
        {w 0.415} {w 20.005} {w 0.4225} {w wide}
        {l 0.495} {l 20.005} {l 0.5025}
        {fingers 1} {fingers 18} {fingers 3} {fingers 2.0}
        {rows 0} {rows 3}
        {dummies -1} {dummies 5}
        {ring -1} {ring 2} {ring DNW} {ring ptap}
        {device p ring dnw}
        {width 4}
    }

    parameter_cases $work guardring {kind ptap width 4 height 4 ring 0.29} {
        {kind ptap} {kind ntap} {kind dnw}
        {width 1} {width 500} {height 1} {height 500}
        {kind dnw width 1 height 1} {kind ntap width 1 height 1}
        {ring 0.29} {ring 5}
    } {
        {kind pwell} {kind nokit}
        {width 0.995} {width 500.005} {height 0.995} {height 500.005}
        {kind dnw width 0.995} {kind ntap height 0.995}
        {ring 0.285} {ring 5.005} {ring 0.2925}
        {width four}
        {rows 1}
    }
}

tcltest::test make-error-names-parameter "a refused parameter is named on stderr" -body {
    set folder [file join $primitives_test::work named]
    place_primitive $folder diffpair {device n w 0.415 l 0.5 fingers 2 rows 1 dummies 1 ring 1}
    set in [open [file join $folder magic.out]]
    set text [read $in]
    close $in
    regexp {diffpair: w 0.415 is outside} $text
} -result 1

# magic::gencell is the path of Magic's parameter dialog
tcltest::test gencell-places "magic::gencell places each primitive with its parameters stored" -body {
    set folder [file join $primitives_test::work gencell]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder place.tcl]
    set out [open $script w]
    puts $out [list lappend auto_path $primitives_test::root]
    puts $out "package require lathecells"
    puts $out "load first -silent"
    puts $out "box 0 0 0 0"
    puts $out "magic::gencell lathecells::diffpair pair device p w 1 l 0.5 fingers 2 rows 2 dummies 1 ring 1"
    puts $out "load second -silent"
    puts $out "box 0 0 0 0"
    puts $out "magic::gencell lathecells::guardring ring kind dnw width 2 height 2 ring 0.29"
    puts $out "load third -silent"
    puts $out "box 0 0 0 0"
    puts $out "magic::gencell lathecells::mirror mirror device p w 1 l 0.5 cascode_w 1 cascode_l 0.5 ratio {1 2} dummies 0 ring 0"
    puts $out "foreach child \[concat \[cellname list children first\] \[cellname list children second\] \[cellname list children third\]\] {"
    puts $out "    set parameters \[cellname list property \$child parameters\]"
    puts $out "    puts \"placed: \[cellname list property \$child gencell\] \[lindex \$parameters 1\]\""
    puts $out "}"
    puts $out "exit 0"
    close $out
    set rc [pdk_root]/sky130A/libs.tech/magic/sky130A.magicrc
    set text [exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
    lsort [regexp -all -inline -line {^placed: .*$} $text]
} -result {{placed: diffpair p} {placed: guardring dnw} {placed: mirror p}}

tcltest::cleanupTests
