# tclsh checks/rings.tcl CELL.mag ...
set here [file dirname [info script]]
source [file join $here spice.tcl]
source [file join $here rings_lib.tcl]

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh checks/rings.tcl CELL.mag ..."
    exit 2
}
set failed 0
foreach path $argv result [rings::flatten $argv [file join [pwd] build rings]] {
    lassign $result kind value
    if {$kind eq "error"} {
        set line "FAIL: $value"
    } elseif {[catch {rings::judge $value} line]} {
        set line "FAIL: $line"
    }
    puts "rings [file rootname [file tail $path]] $line"
    if {![string match "PASS*" $line]} {
        incr failed
    }
}
exit [expr {$failed ? 1 : 0}]
