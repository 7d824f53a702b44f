# exit status and output of a check script, run in folder
# A check writes its extractions under build/ of the working folder, so tests run it in a
# scratch folder to leave the project's build/ alone.
proc run_check {folder script args} {
    file mkdir $folder
    set output [file join $folder output.txt]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec tclsh $script {*}$args >& $output} message options]
    } finally {
        cd $here
    }
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "the check did not run: $message"
        }
        set code [lindex $errorcode 2]
    }
    set handle [open $output]
    set text [string trimright [read $handle] \n]
    close $handle
    return [list $code $text]
}
