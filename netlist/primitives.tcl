lappend auto_path [pwd]
package require lathecells

source layout/sweep.tcl
foreach {primitive cell parameters} $sweep {
    set parameters [lathecells::${primitive}_check [dict merge [lathecells::${primitive}_defaults] $parameters]]
    lathecells::write_netlist netlist/prim/$cell.spice "tclsh netlist/primitives.tcl" \
        [lathecells::${primitive}_netlist $parameters $cell]
}
