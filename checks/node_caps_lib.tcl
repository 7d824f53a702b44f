set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing size_ota.tcl]
source [file join $root checks spice.tcl]
source [file join $root checks text.tcl]

namespace eval node_caps {
    variable root $::root
    variable mosfets {sky130_fd_pr__nfet_g5v0d10v5 nfet sky130_fd_pr__pfet_g5v0d10v5 pfet}
    variable mims {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2}
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable functions {int abs sqrt min max}
    # vacuum permittivity in F/m
    variable permittivity 8.8541878128e-12
}

# a SPICE number with its scale suffix
proc node_caps::number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $suffixes [string tolower $suffix]]}]
}

# a parameter value, a number or an expression of the device's own parameters
proc node_caps::evaluate {text environment} {
    variable functions
    if {![catch {number $text} value]} {
        return $value
    }
    if {![regexp {[-+*/()]} $text]} {
        error "not a number: $text"
    }
    set expression ""
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} {
            append expression " "
        } elseif {[regexp {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(.*)$} $rest -> token rest]} {
            # every number is real, so that W/nf does not divide as integers
            append expression [expr {double($token)}]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> token rest]} {
            set name [string tolower $token]
            if {$name in $functions && [string index [string trimleft $rest] 0] eq "("} {
                append expression $name
            } elseif {[dict exists $environment $name]} {
                append expression [dict get $environment $name]
            } else {
                error "'$text' names $token, which the check cannot evaluate"
            }
        } elseif {[regexp {^([-+*/(),])(.*)$} $rest -> token rest]} {
            append expression $token
        } else {
            error "'$text' is not an expression that the check reads"
        }
    }
    if {[catch {expr $expression} value] || ![string is double -strict $value]} {
        error "'$text' does not evaluate: $value"
    }
    return [expr {double($value)}]
}

# the fields of an element line before its first parameter, and its parameters by lower-case name
proc node_caps::fields {line} {
    set positional {}
    set parameters {}
    set rest [string trim $line]
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\{[^\}]*\}|"[^"]*"|[^\s'"\{\}=]+)\s*(.*)$} $rest -> name value rest]} {
            set name [string tolower $name]
            if {[dict exists $parameters $name]} {
                error "$name is given twice"
            }
            if {[string index $value 0] in {' \{ \"}} {
                set value [string range $value 1 end-1]
            }
            dict set parameters $name $value
        } elseif {[dict size $parameters] == 0 && [regexp {^([^\s='"\{\}]+)\s*(.*)$} $rest -> field rest]} {
            lappend positional $field
        } else {
            error "cannot read '$rest'"
        }
    }
    return [list $positional $parameters]
}

# the subcircuits of a netlist by lower-case name, each with its ports and element lines
proc node_caps::read_netlist {path} {
    set text [text::slurp $path]
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set subckts {}
    set current ""
    foreach line $lines {
        regexp {^(\S+)} $line -> word
        switch -glob -- [string tolower $word] {
            .subckt {
                if {$current ne ""} {
                    error "$path: a .subckt inside $current: $line"
                }
                if {[catch {fields $line} result] || [dict size [lindex $result 1]]} {
                    error "$path: a .subckt line that the check cannot read: $line"
                }
                set ports [lmap port [lrange [lindex $result 0] 2 end] {string tolower $port}]
                set current [string tolower [lindex $result 0 1]]
                if {$current eq "" || [dict exists $subckts $current]} {
                    error "$path: a .subckt line that the check cannot read: $line"
                }
                dict set subckts $current [dict create ports $ports lines {}]
            }
            .ends {
                if {$current eq ""} {
                    error "$path: .ends outside any subcircuit"
                }
                set current ""
            }
            .end {
            }
            .* {
                error "$path: a line that the check does not read: $line"
            }
            default {
                if {$current eq ""} {
                    error "$path: a device outside any subcircuit: $line"
                }
                set body [dict get $subckts $current lines]
                lappend body $line
                dict set subckts $current lines $body
            }
        }
    }
    if {$current ne ""} {
        error "$path: subcircuit $current has no .ends"
    }
    if {![dict size $subckts]} {
        error "$path has no subcircuit"
    }
    return $subckts
}

# the number of devices that one line stands for; mult and MF must agree with m
proc node_caps::count {parameters} {
    set count 1.0
    if {[dict exists $parameters m]} {
        set count [evaluate [dict get $parameters m] {}]
    }
    foreach name {mult mf} {
        if {[dict exists $parameters $name] && [evaluate [dict get $parameters $name] {}] != $count} {
            error "$name=[dict get $parameters $name] differs from m=[format %g $count]"
        }
    }
    if {$count <= 0} {
        error "m=[format %g $count] is not a count"
    }
    return $count
}

# one kit device as an element, its sizes unscaled
proc node_caps::device {model nodes parameters} {
    variable mosfets
    variable mims
    set environment {}
    dict for {name text} $parameters {
        if {![catch {number $text} value]} {
            dict set environment $name $value
        }
    }
    if {[dict exists $mosfets $model]} {
        set names {w l ad as pd ps}
        set shape 4
        set element [dict create kind mos type [dict get $mosfets $model]]
    } elseif {$model in $mims} {
        set names {w l}
        set shape 2
        set element [dict create kind mim]
    } elseif {[string match sky130_fd_pr__res_xhigh_po* $model]} {
        if {[llength $nodes] != 3} {
            error "$model has [llength $nodes] nodes, not 3"
        }
        if {![dict exists $parameters l]} {
            error "$model has no l"
        }
        return [dict create kind resistor model $model nodes $nodes \
            l [evaluate [dict get $parameters l] $environment] count [count $parameters]]
    } else {
        error "a device that the check does not model: $model"
    }
    if {[llength $nodes] != $shape} {
        error "$model has [llength $nodes] nodes, not $shape"
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "$model has no $name"
        }
        dict set element $name [evaluate [dict get $parameters $name] $environment]
    }
    dict set element count [count $parameters]
    dict set element nodes $nodes
    return $element
}

# the elements of subcircuit name, appended to elements with nets named from the top
proc node_caps::expand {path subckts name prefix map stack elementsName} {
    upvar 1 $elementsName elements
    foreach line [dict get $subckts $name lines] {
        if {[catch {fields $line} result]} {
            error "$path: $result in $line"
        }
        lassign $result positional parameters
        set nets {}
        foreach node [lrange $positional 1 end] {
            set node [string tolower $node]
            lappend nets [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        switch -- [string tolower [string index $line 0]] {
            x {
                set model [string tolower [lindex $positional end]]
                set nets [lrange $nets 0 end-1]
                if {![dict exists $subckts $model]} {
                    if {[catch {device $model $nets $parameters} element]} {
                        error "$path: $element in $line"
                    }
                    lappend elements $element
                    continue
                }
                set ports [dict get $subckts $model ports]
                if {[llength $ports] != [llength $nets] || [dict size $parameters]} {
                    error "$path: an instance of $model that does not match its [llength $ports] ports: $line"
                }
                if {$model in $stack} {
                    error "$path: subcircuit $model contains itself"
                }
                set inner {}
                foreach port $ports net $nets {
                    dict set inner $port $net
                }
                set instance [string tolower [lindex $positional 0]]
                expand $path $subckts $model "$prefix${instance}_" $inner [concat $stack $model] elements
            }
            c {
                if {[llength $positional] != 4 || [dict size $parameters] || [catch {number [lindex $positional 3]} value]} {
                    error "$path: a capacitor line that the check cannot read: $line"
                }
                lappend elements [dict create kind wire nodes [lrange $nets 0 1] value [expr {$value * 1e15}]]
            }
            r {
                if {[llength $positional] != 4 || [catch {number [lindex $positional 3]}]} {
                    error "$path: a resistor line that the check cannot read: $line"
                }
                lappend elements [dict create kind resistor nodes [lrange $nets 0 1]]
            }
            default {
                error "$path: a line that the check does not read: $line"
            }
        }
    }
}

# A netlist gives its sizes either in metres or in the um of the kit's .option scale=1u. No
# device is under 10 nm or over 1 mm, so the sizes tell which, and a netlist that mixes them fails.
proc node_caps::unit {path elements} {
    set metres 0
    set microns 0
    foreach element $elements {
        if {[dict get $element kind] in {mos mim}} {
            foreach name {w l} {
                set value [dict get $element $name]
                if {$value > 0 && $value < 1e-3} {
                    incr metres
                } elseif {$value >= 0.01} {
                    incr microns
                } else {
                    error "$path: a device with $name=$value, which is neither metres nor um"
                }
            }
        }
    }
    if {$metres && $microns} {
        error "$path gives some sizes in metres and some in um"
    }
    return [expr {$metres ? 1e6 : 1.0}]
}

# the flattened netlist: its elements, their sizes in um and um2, and every net it names
proc node_caps::flatten {path} {
    set subckts [read_netlist $path]
    set instantiated {}
    dict for {name subckt} $subckts {
        foreach line [dict get $subckt lines] {
            if {[string match -nocase x* $line] && ![catch {fields $line} result]} {
                lappend instantiated [string tolower [lindex $result 0 end]]
            }
        }
    }
    set tops {}
    foreach name [dict keys $subckts] {
        if {$name ni $instantiated} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        error "$path has [llength $tops] top subcircuits ([join $tops {, }]), not one"
    }
    set top [lindex $tops 0]
    set map {}
    foreach port [dict get $subckts $top ports] {
        dict set map $port $port
    }
    set elements {}
    expand $path $subckts $top "" $map [list $top] elements

    set scale [unit $path $elements]
    set nets [dict keys $map]
    set scaled {}
    foreach element $elements {
        lappend nets {*}[dict get $element nodes]
        foreach name {w l pd ps} {
            if {[dict exists $element $name]} {
                dict set element $name [expr {[dict get $element $name] * $scale}]
            }
        }
        foreach name {ad as} {
            if {[dict exists $element $name]} {
                dict set element $name [expr {[dict get $element $name] * $scale * $scale}]
            }
        }
        lappend scaled $element
    }
    return [dict create top $top elements $scaled nets [lsort -unique $nets]]
}

# the one value of a parameter in every bin of a BSIM4 model file; toxe carries a mismatch term
# that is zero outside Monte Carlo, so its value is the number before +MC_MM_SWITCH
proc node_caps::card_value {path text name} {
    set bins [regexp -all -line {^\.model\s} $text]
    set values {}
    foreach {match value} [regexp -all -inline -line -nocase "^\\+(?:\[^\\n\]*\\s)?$name\\s*=\\s*(\\S+)" $text] {
        regexp {^\{([^+*]+)\+MC_MM_SWITCH\*.*\}$} $value -> value
        if {[catch {number $value} number]} {
            error "$name in $path is not a number: $value"
        }
        lappend values $number
    }
    if {![llength $values]} {
        error "$path has no $name"
    }
    if {[llength $values] != $bins} {
        error "$path gives $name in [llength $values] of its $bins bins"
    }
    if {[llength [lsort -unique -real $values]] != 1} {
        error "the bins of $path differ in $name"
    }
    return [lindex $values 0]
}

# the one value of a .param of a file
proc node_caps::param_value {path text name} {
    set found [regexp -all -inline -line -nocase "^\\+\\s*$name\\s*=\\s*(\\S+)" $text]
    if {[llength $found] != 2} {
        error "$path gives $name [expr {[llength $found] / 2}] times, not once"
    }
    if {[catch {number [lindex $found 1]} value]} {
        error "$name in $path is not a number: [lindex $found 1]"
    }
    return $value
}

# a corner of the OTA's sign-off: its process and its resistor and capacitor corners
proc node_caps::corner {name} {
    variable root
    foreach block [sizing::blocks [file join $root signoff ota.limits.toml] corner] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> found] || $found ne $name} {
            continue
        }
        set corner [dict create res typical cap typical]
        foreach key {process res cap} {
            if {[regexp -line "^$key\\s*=\\s*\"(\[^\"\]+)\"" $block -> value]} {
                dict set corner $key $value
            }
        }
        if {![dict exists $corner process]} {
            error "corner $name has no process"
        }
        return $corner
    }
    error "there is no corner $name"
}

# The kit's zero-bias unit values at a corner, in fF, um and um2. The junction is cjs per area
# and cjsws per perimeter of each 5 V device, the gate epsrox eps0 / toxe per area, all from the
# corner's BSIM4 cards, and the MIM camimc per area and cpmimc per perimeter.
proc node_caps::kit {corner} {
    variable permittivity
    set library [file join [spice::pdk_root] sky130A libs.ref sky130_fd_pr spice]
    set kit {}
    foreach {type model} {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5} {
        set path [file join $library ${model}__[dict get $corner process].pm3.spice]
        set text [text::slurp $path]
        set cjs [card_value $path $text cjs]
        set cjsws [card_value $path $text cjsws]
        set toxe [card_value $path $text toxe]
        set epsrox [card_value $path $text epsrox]
        dict set kit $type [dict create cj [expr {$cjs * 1e3}] cjsw [expr {$cjsws * 1e9}] \
            cox [expr {$epsrox * $permittivity / $toxe * 1e3}]]
    }
    set path [file join [spice::pdk_root] sky130A libs.tech ngspice r+c \
        res_[dict get $corner res]__cap_[dict get $corner cap]__lin.spice]
    set text [text::slurp $path]
    dict set kit mim [dict create area [expr {[param_value $path $text camimc] * 1e15}] \
        perimeter [expr {[param_value $path $text cpmimc] * 1e15}]]
    return $kit
}

# value added to one of the sums, which starts at zero
proc node_caps::add {sumsName key value} {
    upvar 1 $sumsName sums
    if {![dict exists $sums $key]} {
        dict set sums $key 0.0
    }
    dict set sums $key [expr {[dict get $sums $key] + $value}]
}

# what the devices of a flattened netlist put on one net
proc node_caps::tally {elements net kit} {
    set sums [dict create area 0.0 perimeter 0.0 gate 0.0 devices 0.0 wiring 0.0 mim 0.0]
    foreach element $elements {
        set nodes [dict get $element nodes]
        switch -- [dict get $element kind] {
            mos {
                lassign $nodes drain gate source body
                set units [dict get $kit [dict get $element type]]
                set count [dict get $element count]
                # a junction whose body is on the net too is shorted and holds nothing
                foreach {terminal area_name perimeter_name} [list $drain ad pd $source as ps] {
                    if {$terminal eq $net && $body ne $net} {
                        set area [expr {$count * [dict get $element $area_name]}]
                        set perimeter [expr {$count * [dict get $element $perimeter_name]}]
                        add sums area $area
                        add sums perimeter $perimeter
                        add sums devices [expr {[dict get $units cj] * $area + [dict get $units cjsw] * $perimeter}]
                    }
                }
                if {$gate eq $net} {
                    set area [expr {$count * [dict get $element w] * [dict get $element l]}]
                    add sums gate $area
                    add sums devices [expr {[dict get $units cox] * $area}]
                }
            }
            mim {
                if {($net in $nodes) && [lindex $nodes 0] ne [lindex $nodes 1]} {
                    set width [dict get $element w]
                    set length [dict get $element l]
                    add sums mim [expr {[dict get $element count] * ([dict get $kit mim area] * $width * $length \
                        + [dict get $kit mim perimeter] * 2 * ($width + $length))}]
                }
            }
            wire {
                if {($net in $nodes) && [lindex $nodes 0] ne [lindex $nodes 1]} {
                    add sums wiring [dict get $element value]
                }
            }
        }
    }
    return $sums
}

# for each net, the tallies of the schematic and of the extraction
proc node_caps::compare {kit schematic extracted nets} {
    set netlists {}
    foreach path [list $schematic $extracted] {
        lappend netlists [flatten $path]
    }
    set rows {}
    foreach net $nets {
        set row [list $net]
        foreach path [list $schematic $extracted] netlist $netlists kind {schematic extracted} {
            if {[string tolower $net] ni [dict get $netlist nets]} {
                error "net $net is not in the $kind netlist $path"
            }
            lappend row [tally [dict get $netlist elements] [string tolower $net] $kit]
        }
        lappend rows $row
    }
    return $rows
}
