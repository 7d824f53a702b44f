package require tcltest

namespace eval node_caps_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests node_caps]
    variable cases [file join $root tests cases node_caps]
}
source [file join $node_caps_test::root tests helpers.tcl]
source [file join $node_caps_test::root checks node_caps_lib.tcl]

# the exit status and output of the check on two case netlists and its nets
proc node_caps_test::check {schematic extracted nets {options {}}} {
    variable root
    variable scratch
    variable cases
    run_check $scratch [file join $root checks node_caps.tcl] {*}$options \
        [file join $cases $schematic] [file join $cases $extracted] {*}$nets
}

# the twelve figures that the check prints for a net
proc node_caps_test::row {output net} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $net} {
            return [lrange $line 1 end]
        }
    }
    error "no row for $net in: $output"
}

# the figures of each net, or the failure
proc node_caps_test::rows {schematic extracted nets} {
    lassign [check $schematic $extracted $nets] status output
    if {$status} {
        return [list $status $output]
    }
    return [lmap net $nets {row $output $net}]
}

# The tt cards of the nfet_g5v0d10v5 give cjs 8.4698656e-4 F/m2 and cjsws 8.64309376e-11 F/m,
# that is 0.84698656 fF/um2 and 0.0864309376 fF/um, and toxe 1.16e-8 m with epsrox 3.9, that is
# cox 3.9 x 8.8541878e-12 / 1.16e-8 = 2.9768390 fF/um2.
# The schematic's drain on OUT is 0.58 um2 and 4.58 um, which is 0.4912522 + 0.3958537 = 0.8871059
# fF. The extraction's is 0.8 um2 and 5 um, which is 0.6775892 + 0.4321547 = 1.1097439 fF, so the
# extraction is 0.2226380 fF more. Its wiring on OUT is 1.5 fF to VSS and 0.5 fF to IN.
# The gate on IN is 2 um x 1 um in both, which is 5.9536780 fF, and IN has the 0.5 fF to OUT.

tcltest::test node_caps-1.1 {one drain junction and wiring, worked by hand} -body {
    node_caps_test::rows one_schematic.spice one_extracted.spice OUT
} -result {{0.580 0.800 4.580 5.000 0.000 0.000 2.000 0.887 1.110 +0.223 0.000 0.000}}

tcltest::test node_caps-1.2 {one gate, worked by hand} -body {
    node_caps_test::rows one_schematic.spice one_extracted.spice IN
} -result {{0.000 0.000 0.000 0.000 2.000 2.000 0.500 5.954 5.954 +0.000 0.000 0.000}}

tcltest::test node_caps-1.3 {sizes in the kit's um read as sizes in metres do} -body {
    string equal [node_caps_test::rows one_schematic.spice one_extracted.spice {OUT IN}] \
        [node_caps_test::rows one_schematic.spice one_extracted_um.spice {OUT IN}]
} -result 1

tcltest::test node_caps-1.4 {the kit's values at tt are printed once, above the rows} -body {
    lindex [split [lindex [node_caps_test::check one_schematic.spice one_extracted.spice OUT] 1] \n] 0
} -result {node caps at tt from the kit's zero-bias values, nfet cj 0.8470 fF/um2, cjsw 0.08643 fF/um, cox 2.9768 fF/um2, pfet cj 0.7793 fF/um2, cjsw 0.09961 fF/um, cox 2.9388 fF/um2, MIM 2.000 fF/um2 and 0.190 fF/um}

tcltest::test node_caps-1.5 {a source on the body's own net is shorted and holds nothing} -body {
    lrange [lindex [node_caps_test::rows one_schematic.spice one_extracted.spice VSS] 0] 0 3
} -result {0.000 0.000 0.000 0.000}

# The stage is placed with W 5, nf 2 and m 2 for XM1, whose drain is then int(3/2) x 5/2 x 0.29 =
# 0.725 um2 and 2 x 1 x (2.5 + 0.29) = 5.58 um a device, 1.45 um2 and 11.16 um on OUT, and whose
# source is 2 x 2.5 x 0.29 = 1.45 um2 and 2 x 2 x 2.79 = 11.16 um a device, 2.9 um2 and 22.32 um on
# xcell_MID, with XM2's drain of 0.29 um2 and 2.58 um beside it. So OUT has 1.45 x 0.84698656 +
# 11.16 x 0.0864309376 = 2.1926998 fF and xcell_MID 3.19 x 0.84698656 + 24.9 x 0.0864309376 =
# 4.8540174 fF. The gates on A are 2 x 5 x 0.5 + 1 x 1 = 6 um2, 17.8610341 fF. The MIM on OUT is
# 2 x (2.0 x 10 x 10 + 0.19 x 2 x (10 + 10)) = 415.2 fF, and the resistor on OUT counts nothing.

tcltest::test node_caps-2.1 {a hierarchical schematic with m=2 and a port map against its flat extraction} -body {
    node_caps_test::rows hier_schematic.spice hier_extracted.spice {OUT xcell_MID A}
} -result {{1.450 1.450 11.160 11.160 0.000 0.000 4.000 2.193 2.193 +0.000 415.200 415.200} {3.190 3.190 24.900 24.900 0.000 0.000 0.750 4.854 4.854 +0.000 0.000 0.000} {0.000 0.000 0.000 0.000 6.000 6.000 0.000 17.861 17.861 +0.000 0.000 0.000}}

tcltest::test node_caps-2.2 {the names of a net are not case sensitive} -body {
    string equal [node_caps_test::rows hier_schematic.spice hier_extracted.spice XCELL_mid] \
        [node_caps_test::rows hier_schematic.spice hier_extracted.spice xcell_MID]
} -result 1

tcltest::test node_caps-3.1 {the expressions of ad and pd take int() and divide as reals} -body {
    set environment {w 5.0 nf 2.0}
    lmap expression {{int((nf+1)/2) * W/nf * 0.29} {2*int((nf+1)/2) * (W/nf + 0.29)} {int((nf+2)/2) * W/nf * 0.29}} {
        format %.4f [node_caps::evaluate $expression $environment]
    }
} -result {0.7250 5.5800 1.4500}

tcltest::test node_caps-3.2 {an expression that names an unknown parameter fails} -body {
    node_caps::evaluate {int((nf+1)/2) * W/nf * sw_dw} {w 5.0 nf 2.0}
} -returnCodes error -result {'int((nf+1)/2) * W/nf * sw_dw' names sw_dw, which the check cannot evaluate}

tcltest::test node_caps-3.3 {numbers take the SPICE suffixes} -body {
    lmap text {0.3445f 1.5p 2u 2meg 1e-3 4} {format %.6g [node_caps::number $text]}
} -result {3.445e-16 1.5e-12 2e-06 2e+06 0.001 4}

tcltest::test node_caps-3.4 {mult that differs from m fails} -body {
    node_caps::count {mult 12 m 1}
} -returnCodes error -result {mult=12 differs from m=1}

# both orders of a net whose devices differ, the larger netlist first and last

tcltest::test node_caps-4.1 {a schematic with less on OUT than its extraction gives a positive difference} -body {
    set row [lindex [node_caps_test::rows small.spice large.spice OUT] 0]
    list [lindex $row 4] [lindex $row 5] [expr {[lindex $row 9] > 0}]
} -result {0.000 4.000 1}

tcltest::test node_caps-4.2 {a schematic with more on OUT than its extraction gives a negative difference} -body {
    set row [lindex [node_caps_test::rows large.spice small.spice OUT] 0]
    list [lindex $row 4] [lindex $row 5] [expr {[lindex $row 9] < 0}]
} -result {4.000 0.000 1}

tcltest::test node_caps-4.3 {the two differences are equal and opposite} -body {
    expr {[lindex [node_caps_test::rows small.spice large.spice OUT] 0 9] + [lindex [node_caps_test::rows large.spice small.spice OUT] 0 9]}
} -result 0.0

# what cannot be read fails

tcltest::test node_caps-5.1 {a net missing from the extracted netlist fails} -body {
    node_caps_test::check hier_schematic.spice one_extracted.spice {OUT xcell_MID}
} -match glob -result {1 {node caps: net xcell_MID is not in the extracted netlist */one_extracted.spice}}

tcltest::test node_caps-5.2 {a net missing from the schematic fails} -body {
    node_caps_test::check one_extracted.spice hier_schematic.spice {OUT xcell_MID}
} -match glob -result {1 {node caps: net xcell_MID is not in the schematic netlist */one_extracted.spice}}

tcltest::test node_caps-5.3 {a garbled device line fails} -body {
    node_caps_test::check garbled.spice one_extracted.spice OUT
} -match glob -result {1 {node caps: */garbled.spice: cannot read '*' in XM1 OUT IN VSS VSS *}}

tcltest::test node_caps-5.4 {a missing file fails} -body {
    node_caps_test::check one_schematic.spice none.spice OUT
} -match glob -result {1 {node caps: no file */none.spice}}

tcltest::test node_caps-5.5 {a value that is not a number fails} -body {
    node_caps_test::check not_a_number.spice one_extracted.spice OUT
} -match glob -result {1 {node caps: */not_a_number.spice: not a number: 2x in XM1 *}}

tcltest::test node_caps-5.6 {a netlist that mixes metres and um fails} -body {
    node_caps_test::check one_schematic.spice mixed_units.spice OUT
} -match glob -result {1 {node caps: */mixed_units.spice gives some sizes in metres and some in um}}

tcltest::test node_caps-5.7 {an unknown corner fails} -body {
    node_caps_test::check one_schematic.spice one_extracted.spice OUT {--corner sf}
} -result {1 {node caps: there is no corner sf}}

tcltest::test node_caps-5.8 {a model parameter that a card lacks fails} -body {
    node_caps::card_value kit.spice ".model a.0 nmos\n+ cjs = 1e-3\n" cjsws
} -returnCodes error -result {kit.spice has no cjsws}

tcltest::test node_caps-5.9 {bins that differ in a parameter fail} -body {
    node_caps::card_value kit.spice ".model a.0 nmos\n+ cjs = 1e-3\n.model a.1 nmos\n+ cjs = 2e-3\n" cjs
} -returnCodes error -result {the bins of kit.spice differ in cjs}

tcltest::test node_caps-5.10 {a bin without the parameter fails} -body {
    node_caps::card_value kit.spice ".model a.0 nmos\n+ cjs = 1e-3\n.model a.1 nmos\n+ mjs = 0.3\n" cjs
} -returnCodes error -result {kit.spice gives cjs in 1 of its 2 bins}

tcltest::test node_caps-5.11 {a device that the check does not model fails} -body {
    node_caps::device sky130_fd_pr__nfet_01v8 {a b c d} {w 1 l 0.15}
} -returnCodes error -result {a device that the check does not model: sky130_fd_pr__nfet_01v8}

tcltest::test node_caps-5.12 {a call without nets fails with the usage} -body {
    lassign [run_check $node_caps_test::scratch [file join $node_caps_test::root checks node_caps.tcl] \
        [file join $node_caps_test::cases one_schematic.spice] [file join $node_caps_test::cases one_extracted.spice]] status output
    list $status $output
} -result {1 {node caps: usage: tclsh checks/node_caps.tcl [--corner C] SCHEMATIC EXTRACTED NET ...}}

# the project's schematic, which must read whole

tcltest::test node_caps-6.1 {every line of the OTA schematic reads} -body {
    lassign [run_check $node_caps_test::scratch [file join $node_caps_test::root checks node_caps.tcl] \
        [file join $node_caps_test::root netlist ota_classab.spice] [file join $node_caps_test::root netlist ota_classab.spice] \
        OUTP OUTN tail vctrl] status output
    list $status [lmap net {OUTP OUTN tail vctrl} {lindex [node_caps_test::row $output $net] 9}]
} -result {0 {+0.000 +0.000 +0.000 +0.000}}

tcltest::cleanupTests
