package require tcltest

namespace eval noise_formula_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests noise_formula]
}
source [file join $noise_formula_test::root checks noise_formula.tcl]

proc noise_formula_test::run {args} {
    variable root
    variable work
    file mkdir $work
    set status [catch {exec tclsh [file join $root checks noise_formula.tcl] --work $work {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

tcltest::test noise_formula-1.1 {the hand formula agrees with .noise at tt} -body {
    noise_formula_test::run --corner tt
} -match glob -result {0 {PASS noise formula tt: *}}

tcltest::test noise_formula-1.2 {the hand formula agrees with .noise at ss_hot, where the noise row binds} -body {
    noise_formula_test::run --corner ss_hot
} -match glob -result {0 {PASS noise formula ss_hot: *}}

tcltest::test noise_formula-1.3 {the excess factors of the gm/ID tables agree as well} -body {
    noise_formula_test::run --corner tt --gamma table
} -match glob -result {0 {PASS noise formula tt: *}}

tcltest::test noise_formula-2.1 {a difference just inside 20 % passes and one just past fails, in both senses} -body {
    lmap difference {0.199 0.201 -0.199 -0.201} {noise_formula::verdict $difference 0.20}
} -result {PASS FAIL PASS FAIL}

tcltest::test noise_formula-2.2 {a difference that is not a number is an error} -body {
    noise_formula::verdict nan 0.20
} -returnCodes error -result {the difference is not a number: nan}

# the current sources carry about 30 % of the white noise power at tt, so leaving them out reads
# about 17 % low and inside the band, while leaving out the pair reads about 48 % low
tcltest::test noise_formula-3.1 {the sum without the input pair reads more than 20 % low} -body {
    set noise_formula::devices {M7 xcore.xm7 nfet_g5v0d10v5 M8 xcore.xm8 nfet_g5v0d10v5}
    try {
        lassign [noise_formula::check tt [file join $noise_formula_test::root netlist ota_classab.spice] \
            [file join $noise_formula_test::work sources] textbook] formula simulated difference
    } finally {
        set noise_formula::devices {M1 xcore.xm1 pfet_g5v0d10v5 M2 xcore.xm2 pfet_g5v0d10v5 M7 xcore.xm7 nfet_g5v0d10v5 M8 xcore.xm8 nfet_g5v0d10v5}
    }
    expr {$difference < -0.20}
} -output {*} -match glob -result 1

tcltest::test noise_formula-4.1 {a missing netlist fails} -body {
    noise_formula_test::run --netlist [file join $noise_formula_test::work none.spice]
} -match glob -result {1 {FAIL noise formula: netlist * is missing}}

tcltest::test noise_formula-4.2 {an unknown corner fails} -body {
    noise_formula_test::run --corner sf
} -result {1 {FAIL noise formula: there is no corner sf}}

tcltest::test noise_formula-4.3 {a value that ngspice did not print fails} -body {
    noise_formula::value "gain = 2.0\n" flicker
} -returnCodes error -result {ngspice printed flicker 0 times}

tcltest::test noise_formula-4.4 {a value of nan fails} -body {
    noise_formula::value "gain = nan\n" gain
} -returnCodes error -result {ngspice printed gain = nan}

tcltest::test noise_formula-4.5 {a netlist without the block fails} -body {
    file mkdir $noise_formula_test::work
    set path [file join $noise_formula_test::work empty.spice]
    set handle [open $path w]
    puts $handle "* no subcircuit"
    close $handle
    lindex [noise_formula_test::run --netlist $path] 0
} -result 1

tcltest::test noise_formula-4.1 {without PDK_ROOT the check fails and names it} -body {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    try {
        noise_formula_test::run --corner tt
    } finally {
        array set ::env $saved
    }
} -result {1 {FAIL noise formula: PDK_ROOT is not set; run through make, which sets it}}

tcltest::cleanupTests
