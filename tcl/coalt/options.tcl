namespace eval coalt::options {}

# Parse "-key value" pairs against a dict of defaults. Every failure names
# the command and the option.
proc coalt::options::parse {command defaults required arguments} {
    if {[llength $arguments] % 2} {
        set last [lindex $arguments end]
        if {[dict exists $defaults $last]} {
            return -code error "$command: $last needs a value"
        }
        return -code error "$command: expected -option value pairs, got \"$arguments\""
    }
    set values $defaults
    set given {}
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            return -code error "$command: unknown option $key\
                (known: [join [dict keys $defaults] {, }])"
        }
        if {$value eq ""} {
            return -code error "$command: $key needs a value"
        }
        dict set values $key $value
        lappend given $key
    }
    foreach key $required {
        if {$key ni $given} {
            return -code error "$command: $key is required"
        }
    }
    return $values
}

proc coalt::options::cellname {command name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        return -code error "$command: cell name \"$name\" must be a letter or _ followed by letters, digits or _"
    }
}

# a length in um, at or above a minimum, on the kit grid
proc coalt::options::length {command option value minimum what} {
    if {![string is double -strict $value]} {
        return -code error "$command: $option $value is not a number of um"
    }
    if {$value < $minimum - 1e-9} {
        return -code error "$command: $option $value is under the $what of\
            [coalt::spice::number $minimum] um"
    }
    if {![coalt::kit::ongrid $value]} {
        return -code error "$command: $option $value is off the kit's 0.005 um grid"
    }
    return [coalt::kit::snap $value]
}

proc coalt::options::count {command option value minimum} {
    if {![string is integer -strict $value] || $value < $minimum} {
        return -code error "$command: $option $value must be a whole number of at least $minimum"
    }
    return [expr {int($value)}]
}

proc coalt::options::oneof {command option value choices} {
    if {$value ni $choices} {
        return -code error "$command: $option $value is not one of [join $choices {, }]"
    }
    return $value
}

# a list of distinct choices, possibly empty
proc coalt::options::subset {command option value choices} {
    if {[catch {llength $value}]} {
        return -code error "$command: $option \"$value\" is not a Tcl list"
    }
    set seen {}
    foreach item $value {
        if {$item ni $choices} {
            return -code error "$command: $option $item is not one of [join $choices {, }]"
        }
        if {$item in $seen} {
            return -code error "$command: $option names $item more than once"
        }
        lappend seen $item
    }
    return $seen
}

# W split into COUNT equal pieces (fingers or units, as NOUN), each on the kit
# grid and wide enough for one contact; returns the width of one piece
proc coalt::options::pieces {command w count noun} {
    set piece [expr {$w / $count}]
    set text "-w [coalt::spice::number $w] over -nf $count gives ${noun}s of [format %.4g $piece] um"
    if {![coalt::kit::ongrid $piece]} {
        return -code error "$command: $text, off the kit's 0.005 um grid"
    }
    set piece [coalt::kit::snap $piece]
    if {$piece < $coalt::kit::unit_wmin - 1e-9} {
        return -code error "$command: $text, under the smallest $noun width\
            (one contact and its enclosure) of [coalt::spice::number $coalt::kit::unit_wmin] um"
    }
    return $piece
}
