package ifneeded lathecells 0.1 [list apply {{dir} {
    foreach file {rules.tcl draw.tcl netlist.tcl guardring.tcl diffpair.tcl mirror.tcl mimarray.tcl ladder.tcl units.tcl stack.tcl place.tcl} {
        source [file join $dir $file]
    }
    package provide lathecells 0.1
}} $dir]
