# tclsh checks/ringnets.tcl gr_KIND_*.mag ...
set here [file dirname [info script]]
source [file join $here extract.tcl]
source [file join $here ringnets_lib.tcl]

proc judge {cell text} {
    if {[string match gr_dnw_* $cell]} {
        set expected {NW PW}
    } else {
        set expected {R}
    }
    ringnets::judge $text $expected
}

run_on_layouts ringnets $argv judge
