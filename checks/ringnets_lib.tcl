namespace eval ringnets {}

# a ring cell extracts to its labelled nets alone, one net each, with no device
proc ringnets::judge {text expected} {
    set ports {}
    set nodes {}
    foreach line [split $text \n] {
        switch -glob -- $line {
            "device *" {
                return "FAIL: a ring holds a device: $line"
            }
            "port *" - "node *" - "substrate *" {
                if {![regexp {^(\S+)\s+"([^"]*)"} $line -> kind name]} {
                    error "ringnets: unparsed line: $line"
                }
                if {$kind eq "port"} {
                    lappend ports $name
                } elseif {$kind eq "node" || $name ne "VSUBS"} {
                    lappend nodes $name
                }
            }
        }
    }
    if {[lsort $ports] ne [lsort $expected]} {
        return "FAIL: ports [lsort $ports], expected [lsort $expected]"
    }
    if {[lsort $nodes] ne [lsort $expected]} {
        return "FAIL: nets [lsort $nodes], expected one net for each of [lsort $expected]"
    }
    return "PASS: nets [lsort $nodes]"
}
