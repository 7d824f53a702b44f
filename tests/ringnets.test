package require tcltest

namespace eval ringnets_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests ringnets]
    variable header [join {
        "timestamp 1797888570"
        "version 8.3"
        "tech sky130A"
        "style ngspice()"
        "scale 1000 1 500000"
        "resistclasses 4400000 2200000 950000 3050000 120000 197000 114000 191000 120000 197000 114000 191000 48200 319800 2000000 48200 48200 12800 125 125 47 47 29 5"
    } \n]
    variable ptap [join {
        {port "R" 1 400 800 400 858 m1}
        {substrate "R" 0 0 400 800 m1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 199056 6864 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 51136 3144 199056 6864 0 0 0 0 0 0 0 0 0 0}
    } \n]
    variable ntap [join {
        {port "R" 1 400 800 400 858 m1}
        {node "R" 8065 4257 400 800 m1 0 0 0 0 1098304 4192 0 0 0 0 0 0 199056 6864 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 51136 3144 199056 6864 0 0 0 0 0 0 0 0 0 0}
        {substrate "VSUBS" 0 0 -1073741817 -1073741817 space 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}
    } \n]
    variable dnw [join {
        {port "PW" 2 400 800 400 858 m1}
        {port "NW" 1 400 1032 400 1090 m1}
        {node "PW" 15916 134.567 400 800 m1 1073296 4144 0 0 0 0 0 0 0 0 0 0 0 0 199056 6864 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 51136 3144 199056 6864 0 0 0 0 0 0 0 0 0 0}
        {node "NW" 28924 9001.46 400 1032 m1 0 0 2096704 5792 1512368 10576 0 0 0 0 0 0 306704 10576 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 82688 5000 306704 10576 0 0 0 0 0 0 0 0 0 0}
        {substrate "VSUBS" 0 0 -1073741817 -1073741817 space 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}
        {cap "PW" "NW" 4610.4}
    } \n]
}
source [file join $ringnets_test::root tests helpers.tcl]
source [file join $ringnets_test::root checks ringnets_lib.tcl]

# .ext text of the header and the given body
proc ringnets_test::ext {body} {
    variable header
    return "$header\n$body\n"
}

# body without the lines that start with prefix
proc ringnets_test::drop {body prefix} {
    set lines {}
    foreach line [split $body \n] {
        if {![string match "$prefix*" $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc ringnets_test::verdict {body expected} {
    lindex [split [ringnets::judge [ext $body] $expected] :] 0
}

proc ringnets_test::check {args} {
    variable root
    variable scratch
    run_check $scratch [file join $root checks ringnets.tcl] {*}$args
}

file delete -force $ringnets_test::scratch

tcltest::test ringnets-1.1 {a p-tap ring on the substrate named R passes} -body {
    ringnets::judge [ringnets_test::ext $ringnets_test::ptap] R
} -result {PASS: nets R}

tcltest::test ringnets-1.2 {an n-tap ring with node R over substrate VSUBS passes} -body {
    ringnets::judge [ringnets_test::ext $ringnets_test::ntap] R
} -result {PASS: nets R}

tcltest::test ringnets-1.3 {a deep n-well ring with nodes NW and PW passes} -body {
    ringnets::judge [ringnets_test::ext $ringnets_test::dnw] {NW PW}
} -result {PASS: nets NW PW}

tcltest::test ringnets-1.4 {the order of the expected nets does not matter} -body {
    ringnets::judge [ringnets_test::ext $ringnets_test::dnw] {PW NW}
} -result {PASS: nets NW PW}

tcltest::test ringnets-2.1 {a device line fails} -body {
    set body $ringnets_test::ntap
    append body "\ndevice msubckt sky130_fd_pr__pfet_g5v0d10v5 58 0 59 1 l=400 w=800 \"R\" \"S\" 800 0 \"DA\" 0 0 \"DA\" 1600 46400,1716"
    ringnets_test::verdict $body R
} -result FAIL

tcltest::test ringnets-2.2 {an extra unnamed node fails as for a broken ring} -body {
    set body $ringnets_test::ntap
    append body "\nnode \"a_10_20#\" 8065 4257 10 20 m1 0 0 0 0 1098304 4192 0 0 0 0"
    ringnets::judge [ringnets_test::ext $body] R
} -result {FAIL: nets R a_10_20#, expected one net for each of R}

tcltest::test ringnets-2.3 {an unnamed substrate beside a p-tap ring fails} -body {
    set body [string map {{substrate "R"} {substrate "a_10_20#"}} $ringnets_test::ptap]
    ringnets_test::verdict $body R
} -result FAIL

tcltest::test ringnets-2.4 {a missing port fails} -body {
    ringnets::judge [ringnets_test::ext [ringnets_test::drop $ringnets_test::ntap port]] R
} -result {FAIL: ports , expected R}

tcltest::test ringnets-2.5 {a missing port of a deep n-well ring fails} -body {
    ringnets_test::verdict [ringnets_test::drop $ringnets_test::dnw {port "NW"}] {NW PW}
} -result FAIL

tcltest::test ringnets-2.6 {NW and PW on one net fail} -body {
    ringnets::judge [ringnets_test::ext [ringnets_test::drop $ringnets_test::dnw {node "PW"}]] {NW PW}
} -result {FAIL: nets NW, expected one net for each of NW PW}

tcltest::test ringnets-2.7 {a ring whose label names another net fails} -body {
    ringnets_test::verdict [string map {{"R"} {"B"}} $ringnets_test::ntap] R
} -result FAIL

tcltest::test ringnets-2.8 {a ring with no nets fails} -body {
    ringnets_test::verdict {} R
} -result FAIL

tcltest::test ringnets-3.1 {an unparsed port line is an error} -body {
    ringnets::judge [ringnets_test::ext [string map {{port "R"} {port R}} $ringnets_test::ntap]] R
} -returnCodes error -result {ringnets: unparsed line: port R 1 400 800 400 858 m1}

tcltest::test ringnets-3.2 {an unparsed node line is an error} -body {
    ringnets::judge [ringnets_test::ext [string map {{node "NW"} {node NW}} $ringnets_test::dnw]] {NW PW}
} -returnCodes error -match glob -result {ringnets: unparsed line: node NW 28924 *}

tcltest::test ringnets-3.3 {an unparsed substrate line is an error} -body {
    ringnets::judge [ringnets_test::ext [string map {{substrate "R"} {substrate R}} $ringnets_test::ptap]] R
} -returnCodes error -match glob -result {ringnets: unparsed line: substrate R 0 0 *}

tcltest::test ringnets-4.1 {the built ring cells pass with exit status 0} -body {
    ringnets_test::check {*}[lsort [glob [file join $ringnets_test::root build mag gr_*.mag]]]
} -result {0 {ringnets gr_dnw_w4_h4_r0p29 PASS: nets NW PW
ringnets gr_ntap_w20_h8_r1 PASS: nets R
ringnets gr_ptap_w1_h1_r0p29 PASS: nets R}}

tcltest::test ringnets-4.2 {a missing layout fails with exit status 1} -body {
    ringnets_test::check [file join $ringnets_test::scratch gr_ptap_nothere.mag]
} -match glob -result {1 {ringnets gr_ptap_nothere FAIL: no layout *gr_ptap_nothere.mag}}

tcltest::test ringnets-4.3 {a good ring then a missing one exits 1} -body {
    ringnets_test::check [file join $ringnets_test::root build mag gr_ptap_w1_h1_r0p29.mag] \
        [file join $ringnets_test::scratch gr_ptap_nothere.mag]
} -match glob -result {1 {ringnets gr_ptap_w1_h1_r0p29 PASS: nets R
ringnets gr_ptap_nothere FAIL: *}}

tcltest::test ringnets-4.4 {an n-tap ring cut in two fails with exit status 1} -body {
    ringnets_test::check [file join $ringnets_test::root tests cases ringnets_broken.mag]
} -match glob -result {1 {ringnets ringnets_broken FAIL: nets R w_*#, expected one net for each of R}}

tcltest::test ringnets-4.5 {no layout given exits 2} -body {
    ringnets_test::check
} -result {2 {usage: tclsh checks/ringnets.tcl CELL.mag ...}}

tcltest::cleanupTests
