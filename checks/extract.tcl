source [file join [file dirname [file normalize [info script]]] spice.tcl]

# Magic's .ext of one cell, extracted into folder
proc extract_cell {path folder} {
    if {![file readable $path]} {
        error "no layout $path"
    }
    file delete -force $folder
    file mkdir $folder
    set rc [spice::pdk_root]/sky130A/libs.tech/magic/sky130A.magicrc
    set script [file join $folder extract.tcl]
    set out [open $script w]
    puts $out "if {\[catch {"
    puts $out "    load [list [file rootname [file normalize $path]]] -silent"
    puts $out "    extract path [list $folder]"
    puts $out "    extract all"
    puts $out "} message\]} {puts stderr \$message; exit 1}"
    puts $out "exit 0"
    close $out
    exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >& [file join $folder magic.out]
    set ext [file join $folder [file rootname [file tail $path]].ext]
    if {![file exists $ext]} {
        error "Magic wrote no extraction of $path"
    }
    set in [open $ext]
    set text [read $in]
    close $in
    return $text
}

# runs judge on the .ext text of each layout; exit 1 when one fails
proc run_on_layouts {check paths judge} {
    if {[llength $paths] == 0} {
        puts stderr "usage: tclsh checks/$check.tcl CELL.mag ..."
        exit 2
    }
    set failed 0
    foreach path $paths {
        set cell [file rootname [file tail $path]]
        if {[catch {
            set line [{*}$judge $cell [extract_cell $path [file join [pwd] build $check $cell]]]
        } message]} {
            puts "$check $cell FAIL: $message"
            incr failed
            continue
        }
        puts "$check $cell $line"
        if {![string match "PASS*" $line]} {
            incr failed
        }
    }
    exit [expr {$failed ? 1 : 0}]
}
