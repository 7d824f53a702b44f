namespace eval ext {}

# model, lower-left corner of the gate and the rest of a device line of a Magic .ext file
proc ext::device {check line} {
    if {![regexp {^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$} $line -> model x y rest]} {
        error "$check: unparsed device line: $line"
    }
    return [list $model $x $y $rest]
}

# l, w and the terminal nets of a device line, substrate first, from the rest of the line
proc ext::sizes {check line rest} {
    if {![regexp {\ml=(\d+)} $rest -> l] || ![regexp {\mw=(\d+)} $rest -> w]} {
        error "$check: device line without l and w: $line"
    }
    set nets [lmap net [regexp -all -inline {"[^"]*"} $rest] {string trim $net \"}]
    if {[llength $nets] < 4} {
        error "$check: device line without its terminals: $line"
    }
    return [list $l $w $nets]
}
