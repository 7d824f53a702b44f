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

# The coupled path's bias resistors carry about half of the white noise power at tt, so leaving
# the coupled path out reads 28 % low. Leaving out the input pair reads 15 % low, inside the
# band, because the pair now carries only about 30 % of the power; noise_formula-3.2 is a
# listed miss.
tcltest::test noise_formula-3.1 {the sum without the coupled path reads more than 20 % low} -body {
    set saved $noise_formula::coupled
    set noise_formula::coupled {}
    try {
        lassign [noise_formula::check tt [file join $noise_formula_test::root netlist ota_classab.spice] \
            [file join $noise_formula_test::work coupled] textbook] formula simulated difference
    } finally {
        set noise_formula::coupled $saved
    }
    expr {$difference < -0.20}
} -output {*} -match glob -result 1

tcltest::test noise_formula-3.2 {the sum without the input pair reads more than 20 % low} -body {
    set saved $noise_formula::devices
    set noise_formula::devices {M7 xcore.xm7 nfet_g5v0d10v5 M8 xcore.xm8 nfet_g5v0d10v5 M13 xcore.xm13 nfet_g5v0d10v5 M14 xcore.xm14 nfet_g5v0d10v5}
    try {
        lassign [noise_formula::check tt [file join $noise_formula_test::root netlist ota_classab.spice] \
            [file join $noise_formula_test::work sources] textbook] formula simulated difference
    } finally {
        set noise_formula::devices $saved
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

# the kit's res_xhigh_po, whose body ngspice leaves noiseless

tcltest::test noise_formula-5.1 {with the kit's resistors .noise leaves out the bias resistors and the formula reads over 20 % high} -body {
    lassign [noise_formula_test::run --corner tt --resistors kit] status output
    list $status [regexp {^FAIL noise formula tt: .* with kit resistors less its 1/f part, \+(\d+)\.\d %$} $output -> percent] [expr {$percent > 20}]
} -result {1 1 1}

tcltest::test noise_formula-5.2 {each res_xhigh_po becomes a linear resistor of the kit's values} -body {
    set path [file join $noise_formula_test::work two.spice]
    file mkdir $noise_formula_test::work
    set handle [open $path w]
    puts $handle "XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=324.5 mult=1 m=1\nXR2 c d VSS sky130_fd_pr__res_xhigh_po_0p35 L=81 mult=1 m=1\nXM1 a b c d other"
    close $handle
    set count [noise_formula::linear_resistors $path [file join $noise_formula_test::work two-linear.spice]]
    set handle [open [file join $noise_formula_test::work two-linear.spice]]
    set text [read $handle]
    close $handle
    list $count [regexp -all {(?n)^RR(1|2) [ac] [bd] r=\{sw_sky130_fd_pr__res_xhigh_po_rs \* \((324.5|81) - 0.0592\)} $text] [string match *XM1* $text]
} -result {2 2 1}

tcltest::test noise_formula-5.3 {a res_xhigh_po line that the check cannot read fails} -body {
    set path [file join $noise_formula_test::work odd.spice]
    set handle [open $path w]
    puts $handle "XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=324.5 mult=2 m=2"
    close $handle
    noise_formula::linear_resistors $path [file join $noise_formula_test::work odd-linear.spice]
} -returnCodes error -match glob -result {a res_xhigh_po line that the check cannot read: *}

tcltest::test noise_formula-5.4 {an unknown choice of resistors fails} -body {
    noise_formula_test::run --corner tt --resistors ideal
} -result {1 {FAIL noise formula: --resistors is linear or kit}}

tcltest::cleanupTests
