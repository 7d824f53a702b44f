package require tcltest

namespace eval rings_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests rings]
    variable cases [file join $scratch cases]
    variable ota [file join $root build mag ota_classab.mag]
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable built {
        rings_pass_p rings_pass_n rings_closed_ntap rings_open_side rings_wrong_type rings_no_ring
        rings_part rings_inp_out rings_inn_out rings_other_nets rings_one_net rings_inner rings_sublabel
    }
}
source [file join $rings_test::root tests helpers.tcl]
source [file join $rings_test::root checks rings_lib.tcl]

# one device line as Magic writes it, substrate first and then gate, source and drain
proc rings_test::device {model gate x y {l 100} {w 400}} {
    set end_x [expr {$x + 1}]
    set end_y [expr {$y + 1}]
    return "device msubckt $model $x $y $end_x $end_y l=$l w=$w\
        \"w_n230_n508#\" \"$gate\" 200 0 \"a_0_0#\" $w 11600,458 \"a_58_n241#\" $w 11600,458"
}

# .ext text of devices given as model, gate, x and y
proc rings_test::ext {devices} {
    set lines {"timestamp 0" "version 8.3" "tech sky130A" "style ngspice()" "scale 1000 1 500000"}
    foreach device $devices {
        lappend lines [device {*}$device]
    }
    return [join $lines \n]\n
}

# a saved layout of the layers, each with its rectangles
proc rings_test::mag {layers {magscale {{magscale 1 2}}}} {
    set lines [list magic "tech sky130A" {*}$magscale "timestamp 0"]
    dict for {layer rects} $layers {
        lappend lines "<< $layer >>"
        foreach rect $rects {
            lappend lines "rect $rect"
        }
    }
    lappend lines "<< end >>"
    return [join $lines \n]\n
}

# the four sides of a closed ring of width around an inner box
proc rings_test::ring {x1 y1 x2 y2 {width 58}} {
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    return [list [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] [list $ox1 $y1 $x1 $y2] [list $x2 $y1 $ox2 $y2]]
}

# a flattened cell of devices given as model, gate, x and y, each with its gate paint, and tap
# layers with their rectangles
proc rings_test::layout {devices taps} {
    set layers [dict create]
    foreach device $devices {
        lassign $device model gate x y
        set layer [expr {[string match *pfet* $model] ? "mvpmos" : "mvnmos"}]
        dict lappend layers $layer [list $x $y [expr {$x + 100}] [expr {$y + 400}]]
    }
    set layers [dict merge $layers $taps]
    return [dict create ext [ext $devices] mag [mag $layers] lambda {1 2} microns 0.005]
}

# the two devices of a pair at x 0 and 200, which a ring around the box from -100 -100 to 400 500
# encloses
proc rings_test::pair {{model {}} {first INP} {second INN}} {
    variable pfet
    if {$model eq {}} {
        set model $pfet
    }
    return [list [list $model $first 0 0] [list $model $second 200 0]]
}

proc rings_test::check {args} {
    variable root
    variable scratch
    run_check $scratch [file join $root checks rings.tcl] {*}$args
}

# exit status, and the line of each cell from one run of the check
proc rings_test::lines {args} {
    lassign [check {*}$args] code text
    set lines [dict create]
    foreach line [split $text \n] {
        dict set lines [lindex $line 1] $line
    }
    return [list $code $lines]
}

file delete -force $rings_test::scratch

tcltest::test rings-1.1 {a device line of the extraction is read} -body {
    rings::devices [rings_test::ext [list [list $rings_test::pfet INP 690 -20]]]
} -result {{sky130_fd_pr__pfet_g5v0d10v5 INP 690 -20 100 400}}

tcltest::test rings-1.2 {a MIM capacitor on an input is not a transistor} -body {
    rings::devices {device csubckt sky130_fd_pr__cap_mim_m3_1 54020 17066 54021 17067 w=2500 l=2500 "None" "INP" 9872 0 "INN" 0 28460256,33824}
} -result {}

tcltest::test rings-1.3 {a garbled device line is an error} -body {
    rings::devices "device msubckt $rings_test::pfet x0 0 1 1 l=100 w=400"
} -returnCodes error -result "rings: unparsed device line: device msubckt $rings_test::pfet x0 0 1 1 l=100 w=400"

tcltest::test rings-1.4 {a transistor without a width is an error} -body {
    rings::devices "device msubckt $rings_test::pfet 0 0 1 1 l=100 \"B\" \"INP\" 0 0 \"S\" 0 0 \"D\" 0 0"
} -returnCodes error -match glob -result {rings: device line without l and w: *}

tcltest::test rings-1.5 {a transistor without its drain is an error} -body {
    rings::devices "device msubckt $rings_test::pfet 0 0 1 1 l=100 w=400 \"B\" \"INP\" 0 0 \"S\" 0 0"
} -returnCodes error -match glob -result {rings: device line without its terminals: *}

tcltest::test rings-2.1 {rectangles of a layout at magscale 1 2 are in internal units} -body {
    rings::layers [rings_test::mag {mvnsubdiff {{-29 0 0 400} {0 0 5 5}} metal1 {{0 0 1 1}}}] {1 2} mvnsubdiff
} -result {mvnsubdiff {{-29 0 0 400} {0 0 5 5}}}

tcltest::test rings-2.2 {a layout saved without magscale is in lambda, two internal units} -body {
    rings::layers [rings_test::mag {mvnsubdiff {{-29 0 0 400}}} {}] {1 2} mvnsubdiff
} -result {mvnsubdiff {{-58 0 0 800}}}

tcltest::test rings-2.3 {a garbled rect line of a tap layer is an error} -body {
    rings::layers [rings_test::mag {mvnsubdiff {{0 0 5 5} {0 0 5}}}] {1 2} mvnsubdiff
} -returnCodes error -result {rings: unparsed rect line in << mvnsubdiff >>: rect 0 0 5}

tcltest::test rings-2.4 {a file that is not a Magic layout is an error} -body {
    rings::layers "q8 lz0\nrect 0 0 1 1\n" {1 2} mvnsubdiff
} -returnCodes error -result {rings: the flattened layout is not a Magic layout}

tcltest::test rings-2.5 {a magscale finer than Magic's grid is an error} -body {
    rings::layers [rings_test::mag {mvnsubdiff {{0 0 5 5}}} {{magscale 1 4}}] {1 2} mvnsubdiff
} -returnCodes error -result {rings: magscale 1 4 of the flattened layout is finer than Magic's grid}

tcltest::test rings-3.1 {a box inside a closed ring is enclosed} -body {
    rings::enclosed [rings_test::ring 0 0 100 100] {{50 50 51 51}}
} -result 1

tcltest::test rings-3.2 {a ring with a gap of one unit in a side is open} -body {
    lassign [rings_test::ring 0 0 100 100] bottom top left right
    rings::enclosed [list $bottom $top $left {100 0 158 49} {100 50 158 100}] {{50 50 51 51}}
} -result 0

tcltest::test rings-3.3 {sides that touch only at a corner leave the ring open} -body {
    rings::enclosed {{-58 -58 100 0} {-58 100 158 158} {-58 0 0 100} {100 0 158 100}} {{50 50 51 51}}
} -result 0

tcltest::test rings-3.4 {a box outside a closed ring is not enclosed} -body {
    rings::enclosed [rings_test::ring 0 0 100 100] {{300 50 301 51}}
} -result 0

tcltest::test rings-3.5 {a box inside and one outside are told apart in both orders} -body {
    set ring [rings_test::ring 0 0 100 100]
    list [rings::enclosed $ring {{50 50 51 51} {300 50 301 51}}] [rings::enclosed $ring {{300 50 301 51} {50 50 51 51}}]
} -result {{1 0} {0 1}}

tcltest::test rings-3.6 {a ring of overlapping rectangles is closed} -body {
    rings::enclosed {{-58 -58 120 0} {60 -58 158 10} {-58 100 158 158} {-58 -30 0 130} {100 -10 158 101}} {{50 50 51 51}}
} -result 1

tcltest::test rings-3.7 {a box in a hole of a tap plate is enclosed} -body {
    rings::enclosed {{-58 -58 158 0} {-58 100 158 158} {-58 0 0 100} {100 0 158 100} {-300 -300 300 -58}} {{50 50 51 51}}
} -result 1

tcltest::test rings-4.1 {a p pair inside an n-tap ring passes} -body {
    rings::judge [rings_test::layout [rings_test::pair] [list mvnsubdiff [rings_test::ring -100 -100 400 500]]]
} -result {PASS: pair of 2 devices on INP and INN inside a closed n-tap ring}

tcltest::test rings-4.2 {an n pair inside a p-tap ring passes} -body {
    rings::judge [rings_test::layout [rings_test::pair $rings_test::nfet] [list mvpsubdiff [rings_test::ring -100 -100 400 500]]]
} -result {PASS: pair of 2 devices on INP and INN inside a closed p-tap ring}

tcltest::test rings-4.3 {a ring of the 1.8 V tap layers and contacts counts} -body {
    lassign [rings_test::ring -100 -100 400 500] bottom top left right
    rings::judge [rings_test::layout [rings_test::pair] [list nsubdiff [list $bottom $top $left] nsubdiffcont [list $right]]]
} -result {PASS: pair of 2 devices on INP and INN inside a closed n-tap ring}

tcltest::test rings-4.4 {a p pair inside a p-tap ring alone fails} -body {
    rings::judge [rings_test::layout [rings_test::pair] \
        [list mvpsubdiff [rings_test::ring -100 -100 400 500] mvnsubdiff {{-100 -300 400 -242}}]]
} -result {FAIL: 2 of 2 devices on INP and INN outside a closed n-tap ring, first the INN gate at 1.250, 1.000 um}

tcltest::test rings-4.5 {a p pair with no n-tap layer is an error} -body {
    rings::judge [rings_test::layout [rings_test::pair] [list mvpsubdiff [rings_test::ring -100 -100 400 500]]]
} -returnCodes error -result {rings: the flattened layout has no n-tap layer (mvnsubdiff, mvnsubdiffcont, nsubdiff, nsubdiffcont)}

tcltest::test rings-4.6 {INP outside the ring and INN inside fails on INP} -body {
    rings::judge [rings_test::layout [list [list $rings_test::pfet INP 1000 0] [list $rings_test::pfet INN 200 0]] \
        [list mvnsubdiff [rings_test::ring -100 -100 400 500]]]
} -result {FAIL: 1 of 2 devices on INP and INN outside a closed n-tap ring, first the INP gate at 5.250, 1.000 um}

tcltest::test rings-4.7 {INN outside the ring and INP inside fails on INN} -body {
    rings::judge [rings_test::layout [list [list $rings_test::pfet INP 0 0] [list $rings_test::pfet INN 1000 0]] \
        [list mvnsubdiff [rings_test::ring -100 -100 400 500]]]
} -result {FAIL: 1 of 2 devices on INP and INN outside a closed n-tap ring, first the INN gate at 5.250, 1.000 um}

tcltest::test rings-4.8 {no device on INN fails} -body {
    rings::judge [rings_test::layout [rings_test::pair {} INP INB] [list mvnsubdiff [rings_test::ring -100 -100 400 500]]]
} -result {FAIL: no device gated by INN}

tcltest::test rings-4.9 {no device on INP fails} -body {
    rings::judge [rings_test::layout [rings_test::pair {} INA INN] [list mvnsubdiff [rings_test::ring -100 -100 400 500]]]
} -result {FAIL: no device gated by INP}

tcltest::test rings-4.10 {no device on either input fails} -body {
    rings::judge [rings_test::layout [rings_test::pair {} GA GB] [list mvnsubdiff [rings_test::ring -100 -100 400 500]]]
} -result {FAIL: no device gated by INP or INN}

tcltest::test rings-4.11 {a MIM capacitor on INP is no device of the pair} -body {
    set layout [rings_test::layout [rings_test::pair {} INB INN] [list mvnsubdiff [rings_test::ring -100 -100 400 500]]]
    dict append layout ext "device csubckt sky130_fd_pr__cap_mim_m3_1 0 0 1 1 w=2500 l=2500 \"None\" \"INP\" 0 0 \"INN\" 0 0\n"
    rings::judge $layout
} -result {FAIL: no device gated by INP}

tcltest::test rings-4.12 {a gate that lies on no gate paint is an error} -body {
    set layout [rings_test::layout [rings_test::pair] [list mvnsubdiff [rings_test::ring -100 -100 400 500]]]
    dict set layout lambda {1 4}
    rings::judge $layout
} -returnCodes error -result {rings: the gate on INN at 200 0 lies on no gate layer of the flattened layout}

tcltest::test rings-4.13 {a garbled extraction is an error} -body {
    set layout [rings_test::layout [rings_test::pair] [list mvnsubdiff [rings_test::ring -100 -100 400 500]]]
    dict append layout ext "device msubckt $rings_test::pfet 0 0 1\n"
    rings::judge $layout
} -returnCodes error -result "rings: unparsed device line: device msubckt $rings_test::pfet 0 0 1"

# a folder of one cell's results, with the files named
proc rings_test::results {name files} {
    variable scratch
    set folder [file join $scratch results $name]
    file delete -force $folder
    file mkdir $folder
    dict for {file text} $files {
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

tcltest::test rings-5.1 {a cell of which Magic wrote no extraction fails} -body {
    rings::collect /cases/a.mag [rings_test::results nothing {}] a_flat "rings: cell /cases/a.mag\n" magic.out
} -returnCodes error -result {Magic wrote no extraction of /cases/a.mag, see magic.out}

tcltest::test rings-5.2 {a format error fails the cell in whose part of the log it stands} -body {
    set folder [rings_test::results written {a_flat.ext {} a_flat.mag magic scale {lambda {1 2} microns 0.005}}]
    set output "rings: cell /cases/a.mag\nrings: cell /cases/b.mag\nMalformed line\nFile b contained format error\n"
    list [catch {rings::collect /cases/a.mag $folder a_flat $output magic.out} message] \
        [catch {rings::collect /cases/b.mag $folder a_flat $output magic.out} message] $message
} -result {0 1 {Magic could not read the layout of b: Malformed line}}

tcltest::test rings-5.3 {an error of Magic on a cell fails it} -body {
    rings::collect /cases/a.mag [rings_test::results error {error {Cell a_flat already exists}}] a_flat "" magic.out
} -returnCodes error -result {Magic could not flatten /cases/a.mag: Cell a_flat already exists}

tcltest::test rings-5.4 {an unparsed scale fails} -body {
    rings::collect /cases/a.mag [rings_test::results scale {a_flat.ext {} a_flat.mag magic scale {lambda 1}}] \
        a_flat "" magic.out
} -returnCodes error -result {rings: unparsed scale of Magic: lambda 1}

tcltest::test rings-6.1 {the test layouts are built by one Magic run} -body {
    set script [file join $rings_test::root tests cases rings cases.tcl]
    set status [run_magic $rings_test::cases build "if {\[catch {source [list $script]} message\]} {
    puts stderr \$message
    exit 1
}"]
    list $status [lmap cell $rings_test::built {file exists [file join $rings_test::cases $cell.mag]}]
} -result [list 0 [lrepeat 13 1]]

# one run of the check on every case, with a missing layout, a garbled one and one whose
# subcells are missing, and a cell whose subcell has the name of another cell's
proc rings_test::run_cases {} {
    variable root
    variable scratch
    variable cases
    variable built
    set lonely [file join $scratch lonely]
    set other [file join $scratch other]
    file mkdir $lonely $other
    file copy -force [file join $cases rings_pass_p.mag] [file join $lonely rings_lonely.mag]
    file copy -force [file join $cases rings_dp_p_open.mag] [file join $other rings_dp_p.mag]
    set handle [open [file join $cases rings_no_ring.mag]]
    set text [read $handle]
    close $handle
    set handle [open [file join $other rings_swap.mag] w]
    puts -nonewline $handle [string map {{use rings_dp_p_open } {use rings_dp_p }} $text]
    close $handle
    lines {*}[lmap cell $built {file join $cases $cell.mag}] [file join $scratch nothere.mag] \
        [file join $root tests cases rings rings_garbled.mag] [file join $lonely rings_lonely.mag] \
        [file join $other rings_swap.mag]
}

if {[catch {rings_test::run_cases} outcome]} {
    set outcome [list "the check did not run: $outcome" {}]
}
lassign $outcome rings_test::code rings_test::results

# the named gate nets of the transistors of a case's flattened cell
proc rings_test::named_gates {cell} {
    variable scratch
    set handle [open [file join $scratch build rings $cell ${cell}_flat.ext]]
    set devices [rings::devices [read $handle]]
    close $handle
    lsort -unique [lmap device $devices {
        set gate [lindex $device 1]
        if {[string match *# $gate]} continue
        set gate
    }]
}

proc rings_test::result {cell} {
    variable results
    if {![dict exists $results $cell]} {
        return "no line for $cell"
    }
    dict get $results $cell
}

tcltest::test rings-6.2 {a run with failing cells exits 1} -body {
    set rings_test::code
} -result 1

tcltest::test rings-6.3 {a p pair in its n-tap ring inside a p-tap ring passes} -body {
    rings_test::result rings_pass_p
} -result {rings rings_pass_p PASS: pair of 4 devices on INP and INN inside a closed n-tap ring}

tcltest::test rings-6.4 {an n pair in its p-tap ring passes} -body {
    rings_test::result rings_pass_n
} -result {rings rings_pass_n PASS: pair of 4 devices on INP and INN inside a closed p-tap ring}

tcltest::test rings-6.5 {an open pair inside an n-tap ring of its parent passes} -body {
    rings_test::result rings_closed_ntap
} -result {rings rings_closed_ntap PASS: pair of 4 devices on INP and INN inside a closed n-tap ring}

tcltest::test rings-6.6 {an n-tap ring with its right side missing fails} -body {
    rings_test::result rings_open_side
} -match glob -result {rings rings_open_side FAIL: 4 of 4 devices on INP and INN outside a closed n-tap ring, first the INN gate at * um}

tcltest::test rings-6.7 {a p pair inside a p-tap ring alone fails} -body {
    rings_test::result rings_wrong_type
} -match glob -result {rings rings_wrong_type FAIL: 4 of 4 devices on INP and INN outside a closed n-tap ring, first the INN gate at * um}

tcltest::test rings-6.8 {a pair with tap strips open at the sides and no ring fails} -body {
    rings_test::result rings_no_ring
} -match glob -result {rings rings_no_ring FAIL: 4 of 4 devices on INP and INN outside a closed n-tap ring, first the INN gate at * um}

tcltest::test rings-6.9 {a pair whose second part is outside the ring fails} -body {
    rings_test::result rings_part
} -match glob -result {rings rings_part FAIL: 4 of 8 devices on INP and INN outside a closed n-tap ring, first the INN gate at * um}

tcltest::test rings-6.10 {INP outside the ring and INN inside fails on INP} -body {
    rings_test::result rings_inp_out
} -match glob -result {rings rings_inp_out FAIL: 4 of 8 devices on INP and INN outside a closed n-tap ring, first the INP gate at * um}

tcltest::test rings-6.11 {INN outside the ring and INP inside fails on INN} -body {
    rings_test::result rings_inn_out
} -match glob -result {rings rings_inn_out FAIL: 4 of 8 devices on INP and INN outside a closed n-tap ring, first the INN gate at * um}

tcltest::test rings-6.12 {the place of the gate outside is in um, right of the ringed part} -body {
    regexp {at ([0-9.]+), ([0-9.]+) um$} [rings_test::result rings_inp_out] -> x y
    list [expr {$x > 14.0}] $y
} -result {1 1.000}

tcltest::test rings-6.13 {gates labelled with other nets fail} -body {
    rings_test::result rings_other_nets
} -result {rings rings_other_nets FAIL: no device gated by INP or INN}

tcltest::test rings-6.14 {gates on INP alone fail} -body {
    rings_test::result rings_one_net
} -result {rings rings_one_net FAIL: no device gated by INN}

tcltest::test rings-6.15 {the labels of a cell name its nets when it is checked itself} -body {
    rings_test::result rings_inner
} -result {rings rings_inner PASS: pair of 4 devices on INP and INN inside a closed n-tap ring}

tcltest::test rings-6.16 {the labels of a subcell name no net of its parent} -body {
    list [rings_test::result rings_sublabel] [rings_test::named_gates rings_sublabel]
} -result {{rings rings_sublabel FAIL: no device gated by INP or INN} {}}

tcltest::test rings-6.17 {the gates of the flattened cell carry the labels of the parent and not those of the pair} -body {
    rings_test::named_gates rings_pass_p
} -result {INN INP}

tcltest::test rings-6.18 {a missing layout fails} -body {
    rings_test::result nothere
} -match glob -result {rings nothere FAIL: no layout */build/tests/rings/nothere.mag}

tcltest::test rings-6.19 {a garbled layout fails} -body {
    rings_test::result rings_garbled
} -match glob -result {rings rings_garbled FAIL: Magic could not read the layout of rings_garbled: *}

tcltest::test rings-6.20 {a layout whose subcells are missing fails} -body {
    rings_test::result rings_lonely
} -match glob -result {rings rings_lonely FAIL: no layout */lonely/rings_dp_p.mag of subcell rings_dp_p in */lonely/rings_lonely.mag}

tcltest::test rings-6.21 {a subcell named as one of another cell is read from its own folder} -body {
    rings_test::result rings_swap
} -match glob -result {rings rings_swap FAIL: 4 of 4 devices on INP and INN outside a closed n-tap ring, first the INN gate at * um}

tcltest::test rings-6.22 {the passing cells alone exit 0} -body {
    rings_test::check [file join $rings_test::cases rings_pass_p.mag] [file join $rings_test::cases rings_pass_n.mag]
} -result {0 {rings rings_pass_p PASS: pair of 4 devices on INP and INN inside a closed n-tap ring
rings rings_pass_n PASS: pair of 4 devices on INP and INN inside a closed p-tap ring}}

tcltest::test rings-6.23 {no layout given exits 2} -body {
    rings_test::check
} -result {2 {usage: tclsh checks/rings.tcl CELL.mag ...}}

tcltest::test rings-ota {the input pair of the placed OTA is inside a closed n-tap ring} -body {
    rings_test::check $rings_test::ota
} -match glob -result {0 {rings ota_classab PASS: pair of * devices on INP and INN inside a closed n-tap ring}}

tcltest::cleanupTests
