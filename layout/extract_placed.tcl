# The placed cell is flattened with its top labels alone, so that the schematic's net names of
# the placement name every node, and is extracted with every capacitance. Nodes of one name
# that routing has not joined yet become one net of that name in the netlist.
if {[catch {
    set folder [file normalize build/pex_placed]
    file mkdir $folder
    addpath [file normalize build/mag]
    load ota_classab -silent
    flatten -nolabels -dotoplabels ota_classab_flat
    load ota_classab_flat -silent
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -p $folder -o [file join $folder ota_classab.spice]
} message]} {
    puts stderr "extract_placed: $message"
    exit 1
}
exit 0
