# tclsh checks/node_caps.tcl [--corner C] SCHEMATIC EXTRACTED NET ...
source [file join [file dirname [file normalize [info script]]] node_caps_lib.tcl]

proc node_caps::main {arguments} {
    set corner tt
    if {[lindex $arguments 0] eq "--corner"} {
        set arguments [lassign $arguments option corner]
    }
    if {[llength $arguments] < 3 || [string match -* [lindex $arguments 0]]} {
        error {usage: tclsh checks/node_caps.tcl [--corner C] SCHEMATIC EXTRACTED NET ...}
    }
    set nets [lassign $arguments schematic extracted]
    set kit [kit [corner $corner]]
    set rows [compare $kit $schematic $extracted $nets]

    set units {}
    foreach type {nfet pfet} {
        lappend units [format "%s cj %.4f fF/um2, cjsw %.5f fF/um, cox %.4f fF/um2" $type \
            [dict get $kit $type cj] [dict get $kit $type cjsw] [dict get $kit $type cox]]
    }
    lappend units [format "MIM %.3f fF/um2 and %.3f fF/um" [dict get $kit mim area] [dict get $kit mim perimeter]]
    puts "node caps at $corner from the kit's zero-bias values, [join $units {, }]"
    puts "schematic $schematic against extracted $extracted, each pair schematic then extracted, the difference extracted less schematic"
    set width [expr {max(4, [tcl::mathfunc::max {*}[lmap net $nets {string length $net}]] + 1)}]
    puts [string trimright [format "%-${width}s %-21s %-21s %-21s %10s %-21s %14s %-21s" net "junction um2" "junction um" \
        "gate um2" "wiring fF" "devices fF" "difference fF" "MIM fF"]]
    foreach row $rows {
        lassign $row net drawing extraction
        # rounded first, so that equal netlists print +0.000 and not -0.000
        set difference [expr {round(([dict get $extraction devices] - [dict get $drawing devices]) * 1000) / 1000.0}]
        puts [format "%-${width}s %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f %+14.3f %10.3f %10.3f" $net \
            [dict get $drawing area] [dict get $extraction area] \
            [dict get $drawing perimeter] [dict get $extraction perimeter] \
            [dict get $drawing gate] [dict get $extraction gate] \
            [dict get $extraction wiring] \
            [dict get $drawing devices] [dict get $extraction devices] \
            $difference \
            [dict get $drawing mim] [dict get $extraction mim]]
    }
}

if {[catch {node_caps::main $argv} message]} {
    puts stderr "node caps: $message"
    exit 1
}
