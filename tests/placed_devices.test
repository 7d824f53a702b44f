package require tcltest

namespace eval placed_devices_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests placed_devices]
    variable check [file join $root checks placed_devices.tcl]
}
source [file join $placed_devices_test::root tests helpers.tcl]
source [file join $placed_devices_test::root checks placed_devices.tcl]

# a netlist in the scratch folder
proc placed_devices_test::netlist {name text} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name.spice]
    set out [open $path w]
    puts $out $text
    close $out
    return $path
}

proc placed_devices_test::read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

namespace eval placed_devices_test {
    variable drawn [netlist drawn {* a schematic with a pair of m=2 and a diode
.subckt top A B G VSS
XM1 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=0 as=0 pd=0 ps=0 mult=2 m=2
XM2 G G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0 as=0 pd=0 ps=0 m=1
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 B G VSS sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
.ends}]

    # the layout splits each device, its diode named from the other end, with one dummy each kind
    variable placed [netlist placed {* a layout of the same, with dummies
.subckt top A B G VSS
X0 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0 as=0 pd=0 ps=0
X1 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0 as=0 pd=0 ps=0
X2 S G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=0 as=0 pd=0 ps=0
X3 VSS G G VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0 as=0 pd=0 ps=0
X4 A VSS A VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=0 as=0 pd=0 ps=0
X5 A B sky130_fd_pr__cap_mim_m3_1 w=5 l=10
X6 A B sky130_fd_pr__cap_mim_m3_1 w=5 l=10
X7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=10
X8 B n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X9 n1 G VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X10 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
C0 A VSS 1f
.ends}]

    tcltest::test placed_devices-1.1 "a split layout with its dummies agrees with its schematic" -body {
        lassign [placed_devices::compare $drawn $placed] failed lines
        list $failed [lindex $lines end]
    } -result {0 {dummies left out: 0 of the schematic, 3 of the layout}}

    tcltest::test placed_devices-1.2 "the totals are the widths, the MIM area and the resistor length" -body {
        lassign [placed_devices::compare $drawn $placed] failed lines
        lmap line [lrange $lines 0 end-1] {lrange $line 1 end}
    } -result {{mim schematic 100.000 placed 100.000} {nfet l=1.000 schematic 10.000 placed 10.000} {sky130_fd_pr__res_xhigh_po_0p35 schematic 100.000 placed 100.000}}

    tcltest::test placed_devices-2.1 "a unit missing from the layout fails" -body {
        set short [netlist short [string map {"X1 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0 as=0 pd=0 ps=0\n" ""} \
            [read_text $placed]]]
        lindex [placed_devices::compare $drawn $short] 0
    } -result 1

    tcltest::test placed_devices-2.2 "a unit more in the layout than in the schematic fails" -body {
        set long [netlist long [string map {"C0 A VSS 1f" "X11 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0 as=0 pd=0 ps=0\nC0 A VSS 1f"} \
            [read_text $placed]]]
        lassign [placed_devices::compare $drawn $long] failed lines
        list $failed [lindex $lines 1]
    } -result {1 {DIFFER nfet l=1.000                   schematic       10.000 placed       12.000}}

    tcltest::test placed_devices-2.3 "a device of another length differs from both sides" -body {
        set other [netlist other [string map {"X2 S G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=0 as=0 pd=0 ps=0" \
            "X2 S G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=0 as=0 pd=0 ps=0"} [read_text $placed]]]
        lassign [placed_devices::compare $drawn $other] failed lines
        list $failed [lmap line [lrange $lines 1 2] {lindex $line 0}]
    } -result {2 {DIFFER DIFFER}}

    tcltest::test placed_devices-3.1 "a garbled device line fails" -body {
        exec tclsh $check $drawn [netlist garbled ".subckt top A B G VSS\nX0 A G sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0 as=0 pd=0 ps=0\n.ends"]
    } -returnCodes error -match glob -result "placed devices FAIL: *"

    tcltest::test placed_devices-3.2 "a missing netlist fails" -body {
        exec tclsh $check $drawn [file join $scratch nowhere.spice]
    } -returnCodes error -match glob -result "placed devices FAIL: *"

    tcltest::test placed_devices-3.3 "the command passes the agreeing pair" -body {
        lindex [split [exec tclsh $check $drawn $placed] \n] end
    } -result "placed devices PASS: every kind of device agrees"

    # the placed OTA of make layout against the schematic
    tcltest::test placed_devices-ota "every device of the schematic is placed in the OTA" -body {
        set folder [file join $scratch ota]
        file delete -force $folder
        file mkdir [file join $folder build]
        file link -symbolic [file join $folder build mag] [file join $root build mag]
        set rc [pdk_root]/sky130A/libs.tech/magic/sky130A.magicrc
        set here [pwd]
        cd $folder
        try {
            exec magic -dnull -noconsole -rcfile $rc [file join $root layout extract_placed.tcl] < /dev/null >& extract.out
        } finally {
            cd $here
        }
        lindex [split [exec tclsh $check [file join $root netlist ota_classab.spice] \
            [file join $folder build pex_placed ota_classab.spice]] \n] end
    } -result "placed devices PASS: every kind of device agrees"
}

tcltest::cleanupTests
