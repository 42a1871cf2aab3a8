namespace eval coalt::pair {}

proc coalt::pair {name args} {
    set command coalt::pair
    lassign [coalt::draw::begin $command $name $args {
        -dev "" -w "" -l "" -nf 2 -pattern abba -dummy 1 -ring ""
    } {-dev -w -l}] call options
    dict with options {}

    # checks, all before anything is drawn
    set device [coalt::kit::device $command ${-dev}]
    set w [coalt::options::length $command -w ${-w} [dict get $device wmin] \
        "kit's minimum width"]
    set l [coalt::draw::length $command ${-l} $device]
    set units [coalt::options::count $command -nf ${-nf} 1]
    set unit [coalt::options::pieces $command $w $units unit]
    set pattern [coalt::options::oneof $command -pattern ${-pattern} {abba abab centroid}]
    if {$pattern eq "centroid" && $units % 2} {
        return -code error "$command: -nf $units is odd, and -pattern centroid draws quads of\
            two units of each half"
    }
    set dummy [coalt::options::count $command -dummy ${-dummy} 0]
    set ring [coalt::draw::ring_option $command $device ${-ring}]

    set rows 1
    set order [coalt::pair::order $pattern $units]
    if {$pattern eq "centroid"} {
        set rows 2
    }
    set columns [expr {[llength $order] / $rows}]
    set places {}
    foreach half $order index [lsearch -all $order *] {
        dict set places [list [expr {$index / $columns}] [expr {$index % $columns}]] D$half
    }
    coalt::unit::array $name $call ${-dev} $unit $l $rows $columns $places $dummy $ring \
        {DA DB GA GB S B} {{DA GA} {DB GB}} [dict create coalt_command pair coalt_pattern $pattern \
        coalt_groups "DA $units DB $units"]
    return $name
}

# Halves A and B of UNITS units each, row by row from the lower left.
# abba mirrors each half about the row's centre, and with an odd count the
# two middle units differ, so each half keeps a single unit next to the centre.
proc coalt::pair::order {pattern units} {
    switch -- $pattern {
        abab {
            return [lrepeat $units A B]
        }
        centroid {
            set lower [lrepeat [expr {$units / 2}] A B]
            return [concat $lower [lreverse $lower]]
        }
    }
    set sequence {}
    while {[llength $sequence] < $units} {
        lappend sequence A B B A
    }
    if {$units % 2 == 0} {
        set left [lrange $sequence 0 [expr {$units - 1}]]
        return [concat $left [lreverse $left]]
    }
    set left [lrange $sequence 0 [expr {$units - 2}]]
    set next [lindex $sequence [expr {$units - 1}]]
    return [concat $left $next [expr {$next eq "A" ? "B" : "A"}] [lreverse $left]]
}
