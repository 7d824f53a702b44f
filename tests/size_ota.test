package require tcltest

namespace eval size_ota {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests size_ota]
}
source [file join $size_ota::root sizing size_ota.tcl]

proc size_ota::tables {} {
    variable root
    return [dict create \
        n [gmid::load [file join $root sizing tables nfet_g5v0d10v5.tsv]] \
        p [gmid::load [file join $root sizing tables pfet_g5v0d10v5.tsv]]]
}

# a copy of the locked limits with one limit replaced
proc size_ota::limits_with {row key value} {
    variable root
    variable work
    file mkdir $work
    set handle [open [file join $root signoff ota.limits.toml]]
    set text [read $handle]
    close $handle
    set start [string first "name = \"$row\"" $text]
    set at [string first "$key = " $text $start]
    set end [string first \n $text $at]
    set text [string replace $text $at [expr {$end - 1}] "$key = $value"]
    set path [file join $work $row-$key-$value.toml]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# exit status and output of the script
proc size_ota::run {args} {
    variable root
    variable work
    file mkdir $work
    set status [catch {exec tclsh [file join $root sizing size_ota.tcl] --out [file join $work sizes.tsv] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

tcltest::test size_ota-1.1 {the worst of two corners is the largest, in both orders} -body {
    list [sizing::worst {a {iq_ua 20} b {iq_ua 25}} iq_ua max] [sizing::worst {b {iq_ua 25} a {iq_ua 20}} iq_ua max]
} -result {{b 25} {b 25}}

tcltest::test size_ota-1.2 {the worst of two corners is the least, in both orders} -body {
    list [sizing::worst {a {gbw_mhz 6.5} b {gbw_mhz 6.1}} gbw_mhz min] [sizing::worst {b {gbw_mhz 6.1} a {gbw_mhz 6.5}} gbw_mhz min]
} -result {{b 6.1} {b 6.1}}

tcltest::test size_ota-1.3 {a corner without the figure is an error} -body {
    sizing::worst {a {iq_ua 20} b {gbw_mhz 6}} iq_ua max
} -returnCodes error -result {size_ota: corner b has no iq_ua}

tcltest::test size_ota-1.5 {an infinite figure is an error} -body {
    sizing::worst {a {iq_ua Inf} b {iq_ua 20}} iq_ua max
} -returnCodes error -result {size_ota: iq_ua at a is not a number: Inf}

tcltest::test size_ota-1.4 {a figure that is not a number is an error} -body {
    sizing::worst {a {iq_ua 20} b {iq_ua nan}} iq_ua max
} -returnCodes error -result {size_ota: iq_ua at b is not a number: nan}

tcltest::test size_ota-2.1 {the cheaper of two topologies that meet every row, in both orders} -body {
    set a {misses {} worst {iq_ua {tt 26.0}}}
    set b {misses {} worst {iq_ua {ff_hot 24.5}}}
    list [sizing::choose [list first $a second $b]] [sizing::choose [list second $b first $a]]
} -result {second second}

tcltest::test size_ota-2.2 {a cheaper topology that misses a row is not chosen} -body {
    set a {misses {} worst {iq_ua {tt 26.0}}}
    set b {misses {{pm reads 40 at ff_cold}} worst {iq_ua {ff_hot 24.5}}}
    list [sizing::choose [list first $a second $b]] [sizing::choose [list second $b first $a]]
} -result {first first}

tcltest::test size_ota-2.3 {no topology that meets every row is an error naming the rows} -body {
    sizing::choose {first {misses {{gbw reads 5.5}} worst {}} second {misses {{iq reads 28}} worst {}}}
} -returnCodes error -result {size_ota: no topology meets every row, first: gbw reads 5.5; second: iq reads 28}

tcltest::test size_ota-3.1 {a missing table fails the script} -body {
    file mkdir [file join $size_ota::work empty]
    lassign [size_ota::run --tables [file join $size_ota::work empty]] status output
    list $status [string match *nfet_g5v0d10v5.tsv* $output]
} -result {1 1}

tcltest::test size_ota-3.2 {a garbled table fails the script} -body {
    set folder [file join $size_ota::work garbled]
    file mkdir $folder
    file copy -force [file join $size_ota::root sizing tables pfet_g5v0d10v5.tsv] $folder
    set handle [open [file join $size_ota::root sizing tables nfet_g5v0d10v5.tsv]]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder nfet_g5v0d10v5.tsv] w]
    puts -nonewline $handle [regsub {\t[0-9.e+-]+\n} $text "\tgarbled\n"]
    close $handle
    lassign [size_ota::run --tables $folder] status output
    list $status [string match *nfet_g5v0d10v5.tsv* $output]
} -result {1 1}

tcltest::test size_ota-3.3 {a limits file without the gbw row fails the script} -body {
    set path [file join $size_ota::work no-gbw.toml]
    set handle [open $path w]
    puts $handle "\[\[spec\]\]\nname = \"iq\"\nmax = 30\n"
    close $handle
    lassign [size_ota::run --limits $path] status output
    list $status $output
} -match glob -result {1 *row gbw has no min limit*}

tcltest::test size_ota-4.1 {the telescopic supply current without mirror errors is the sum of its branches} -body {
    # IBIAS 1 uA, the tail diode 0.5 uA and the tail 24 uA
    format %.4f [expr {[sizing::iq_sum 1e-6 0.5e-6 24e-6 0 0] * 1e6}]
} -result 25.5000

tcltest::test size_ota-4.2 {a 2 % p mirror error raises the tail only} -body {
    # 1 + 0.5 + 24 x 1.02 = 25.98 uA
    format %.4f [expr {[sizing::iq_sum 1e-6 0.5e-6 24e-6 0 0.02] * 1e6}]
} -result 25.9800

tcltest::test size_ota-4.3 {a 1 % n mirror error raises every copy of IBIAS} -body {
    # 1 + 0.5 x 1.01 + 24 x 1.01 = 25.745 uA
    format %.4f [expr {[sizing::iq_sum 1e-6 0.5e-6 24e-6 0.01 0] * 1e6}]
} -result 25.7450

tcltest::test size_ota-4.4 {the current-mirror OTA draws 2 I1 (2 + B) and the bias} -body {
    # design review R1, 2 x 3.3 uA x (2 + 2) + 0.5 uA + 1 uA = 27.9 uA
    format %.4f [expr {[sizing::iq_currentmirror 3.3e-6 2 0.5e-6 1e-6] * 1e6}]
} -result 27.9000

tcltest::test size_ota-5.1 {the predicted GBW at ss_hot agrees with the hand formula from its gm and capacitances} -body {
    set tables [size_ota::tables]
    set corners [sizing::read_corners [file join $size_ota::root signoff ota.limits.toml]]
    set design [sizing::telescopic_design $tables $corners 24e-6 {0.5 8 20} {1 10 10} 1.15 {1 12 6}]
    set figures [sizing::telescopic $tables $design [sizing::corner $corners ss_hot] 2e-12]
    # GBW = gm1 / (2 pi 2 (Cdiff + Cout / 2)), architecture, Topology and budget
    set gm1 [expr {[dict get $figures gm1_us] * 1e-6}]
    set c_out [expr {[dict get $figures c_out_ff] * 1e-15}]
    set hand [expr {$gm1 / (2 * 3.14159265 * 2 * (2e-12 + $c_out / 2)) / 1e6}]
    set ratio [expr {[dict get $figures gbw_mhz] / $hand}]
    list [expr {abs($ratio - 1) < 0.01}] [expr {$gm1 > 150e-6 && $gm1 < 250e-6}] [expr {$c_out > 0.2e-12 && $c_out < 0.5e-12}]
} -result {1 1 1}

tcltest::test size_ota-5.2 {the pair's gm is its table gm/ID times its current} -body {
    set tables [size_ota::tables]
    set corners [sizing::read_corners [file join $size_ota::root signoff ota.limits.toml]]
    set design [sizing::telescopic_design $tables $corners 24e-6 {0.5 8 20} {1 10 10} 1.15 {1 12 6}]
    set figures [sizing::telescopic $tables $design [sizing::corner $corners ss_hot] 2e-12]
    set i1 [expr {(24e-6 - [dict get $design ib_pcasc]) / 2}]
    expr {abs([dict get $figures gm1_us] * 1e-6 / ([dict get $figures pair_gm_id] * $i1) - 1) < 1e-6}
} -result 1

tcltest::test size_ota-6.1 {a gbw target just inside the reach of the budget is sized} -body {
    lassign [size_ota::run --limits [size_ota::limits_with gbw min 6.81]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -match glob -result {0 {chosen: telescopic, written to *}}

tcltest::test size_ota-6.2 {a gbw target just past the reach of the budget fails naming the iq row and the tail that gbw needs} -body {
    lassign [size_ota::run --limits [size_ota::limits_with gbw min 6.82]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -match glob -result {1 {size_ota: no topology meets every row, telescopic: size_ota: the iq row cannot keep its margin, gbw at ss_hot needs a tail of 25.0 uA; currentmirror: *}}

tcltest::test size_ota-6.3 {an iq limit that leaves too little for the GBW fails naming the iq row} -body {
    lassign [size_ota::run --limits [size_ota::limits_with iq max 25]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -match glob -result {1 {size_ota: no topology meets every row, telescopic: size_ota: the iq row cannot keep its margin, gbw at ss_hot needs a tail of 21.0 uA*}}

tcltest::test size_ota-7.1 {the committed sizes equal those that the script writes from the committed tables} -body {
    lassign [size_ota::run] status output
    set handle [open [file join $size_ota::work sizes.tsv]]
    set written [read $handle]
    close $handle
    set handle [open [file join $size_ota::root sizing ota_sizes.tsv]]
    set committed [read $handle]
    close $handle
    list $status [expr {$written eq $committed}]
} -result {0 1}

# the booster model (sizing/booster.tcl)

tcltest::test size_ota-8.1 {a coupled gate moves by its capacitor's share of the drive} -body {
    # 1.25 pF against 0.25 pF of gate: 0.25 V x 1.25 / 1.5
    format %.6f [booster::swing 1.25e-12 0.25e-12 0.25]
} -result 0.208333

tcltest::test size_ota-8.2 {with no coupling the boosted slew equals the static one} -body {
    set tables [size_ota::tables]
    set corners [sizing::read_corners [file join $size_ota::root signoff ota.limits.toml]]
    set ss_hot [sizing::corner $corners ss_hot]
    set tail [sizing::device [dict get $tables p] $ss_hot 2 1.0 0 12e-6 42]
    set bottom [sizing::device [dict get $tables n] $ss_hot 2 0.3 0 12e-6 11]
    lassign [booster::slew [dict get $tables n] [dict get $tables p] $ss_hot $tail $bottom 0 0 24e-6 2.2e-12 1.0] boosted static
    list [expr {abs($boosted / $static - 1) < 0.01}] [format %.4g [expr {$static / 1e6}]]
} -result {1 5.455}

tcltest::test size_ota-8.3 {a larger coupling gives a larger boosted slew, in both orders} -body {
    set tables [size_ota::tables]
    set corners [sizing::read_corners [file join $size_ota::root signoff ota.limits.toml]]
    set ff_hot [sizing::corner $corners ff_hot]
    set tail [sizing::device [dict get $tables p] $ff_hot 2 1.0 0 12e-6 42]
    set bottom [sizing::device [dict get $tables n] $ff_hot 2 0.3 0 12e-6 11]
    set rates {}
    foreach cp {0.5e-12 1.25e-12} {
        lappend rates [lindex [booster::slew [dict get $tables n] [dict get $tables p] $ff_hot $tail $bottom 0.4e-12 $cp 24e-6 2.2e-12 1.0] 0]
    }
    expr {[lindex $rates 1] > [lindex $rates 0]}
} -result 1

tcltest::test size_ota-8.4 {a gate driven above the table fails} -body {
    set tables [size_ota::tables]
    set corners [sizing::read_corners [file join $size_ota::root signoff ota.limits.toml]]
    booster::current_at [dict get $tables n] [sizing::corner $corners tt] 2 0.3 9.0 1
} -returnCodes error -match glob -result {size_ota: the booster drives a gate to 9.00 V, above the table}

tcltest::test size_ota-8.5 {a gate driven below the table carries nothing} -body {
    set tables [size_ota::tables]
    set corners [sizing::read_corners [file join $size_ota::root signoff ota.limits.toml]]
    booster::current_at [dict get $tables n] [sizing::corner $corners tt] 2 0.3 -1.0 1
} -result 0.0

tcltest::cleanupTests
