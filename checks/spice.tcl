namespace eval spice {}

# the PDK's folder, which the Makefile sets
proc spice::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; run through make, which sets it"
    }
    return $::env(PDK_ROOT)
}

# the combined model library of the PDK
proc spice::models {} {
    return [file join [spice::pdk_root] sky130A libs.tech combined sky130.lib.spice]
}

# ngspice in batch mode on one deck in its own folder; its output
proc spice::run {folder text} {
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.spice] w]
    puts -nonewline $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice < /dev/null 2>@1} output options]
    cd $here
    set handle [open [file join $folder ngspice.out] w]
    puts -nonewline $handle $output
    close $handle
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice did not run: $output"
        }
        error "ngspice exited with status [lindex $code 2] in $folder"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {\yerror\y|aborted|singular|timestep too small} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    return $output
}
