lappend auto_path [pwd]
package require lathecells

# Magic exits 0 after an error in a script, so the error is turned into exit 1 here.
if {[catch {
    source layout/sweep.tcl
    foreach {primitive cell parameters} $sweep {
        lathecells::make $primitive $cell $parameters
    }
} message]} {
    puts stderr "primitives: $message"
    exit 1
}
exit 0
