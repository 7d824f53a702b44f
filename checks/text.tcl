namespace eval text {}

# a decimal number as the testbenches print it, and nothing else
proc text::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# the whole of a file that must exist
proc text::slurp {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set content [read $handle]
    close $handle
    return $content
}

# a testbench's post script on the run folder given or in SIGNOFF_DIR; an error exits 1
proc text::post {name main arguments} {
    if {[llength $arguments]} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh benches/$name.tcl FOLDER, or with SIGNOFF_DIR set"
        exit 1
    }
    if {[catch {$main $folder} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
