namespace eval coalt::draw {
    # variables that coalt::draw::rules sets, each with its kit rule
    variable rules {
        via via
        contact contact
        enclosure activ_contact
        spacing contact_gate
        endcap poly_endcap
        metalend metal1_contact
        viaend via_endcap
        tap tap_width
        clearance ring_clearance
        well nwell_margin
        margin pin_margin
        pinpitch pin_pitch
        buswidth bus_width
        buspitch bus_pitch
        wide wide_width
        widespace wide_space
        grid grid
    }
}

# Set the named kit rules as variables of the caller, by the names above;
# half is half a Metal2 track
proc coalt::draw::rules {args} {
    variable rules
    foreach name $args {
        upvar 1 $name value
        if {$name eq "half"} {
            set value [expr {[coalt::kit::rule metal2_width] / 2.0}]
        } else {
            set value [coalt::kit::rule [dict get $rules $name]]
        }
    }
}

# the call as written and its options, once the cell name is checked
proc coalt::draw::begin {command name arguments defaults required} {
    set call [concat [list $command $name] $arguments]
    coalt::options::cellname $command $name
    return [list $call [coalt::options::parse $command $defaults $required $arguments]]
}

# -ring as given, or the device's own ring when it is empty
proc coalt::draw::ring_option {command device ring} {
    if {$ring eq ""} {
        set ring [dict get $device ring]
    }
    coalt::options::oneof $command -ring $ring [list [dict get $device ring] none]
    return $ring
}

proc coalt::draw::length {command value device} {
    return [coalt::options::length $command -l $value [dict get $device lmin] "kit's minimum length"]
}

# W of a unit, at the kit's minimum width and wide enough for one contact
proc coalt::draw::unit_width {command option value device} {
    set w [coalt::options::length $command $option $value [dict get $device wmin] \
        "kit's minimum width"]
    return [coalt::options::length $command $option $w $coalt::kit::unit_wmin \
        "smallest unit width (one contact and its enclosure)"]
}

# x and y of the array's lower left inside the cell: the ring and its
# clearance, or one tap width without a ring, and the n-well of a PMOS
proc coalt::draw::margins {device ring} {
    rules tap clearance well
    if {$ring ne "none"} {
        set xmargin [expr {$clearance + $tap}]
        set ymargin $xmargin
    } else {
        set xmargin $tap
        set ymargin 0.0
    }
    if {[dict get $device polarity] eq "p"} {
        set xmargin [expr {$xmargin + $well}]
        set ymargin [expr {$ymargin + $well}]
    }
    return [list $xmargin $ymargin]
}

# A tap ring of the device's tap type around a box, or only its top side
# when SIDES is "top". Returns the outer box of what was drawn.
proc coalt::draw::taps {device box sides} {
    lassign $box left bottom right top
    set width [coalt::kit::rule tap_width]
    set outer [list [expr {$left - $width}] [expr {$bottom - $width}] \
        [expr {$right + $width}] [expr {$top + $width}]]
    lassign $outer l b r t
    set bars [list [list $l $top $r $t]]
    if {$sides eq "all"} {
        lappend bars [list $l $b $r $bottom] [list $l $b $left $t] [list $right $b $r $t]
    } else {
        set outer [list $l $bottom $r $t]
    }
    foreach bar $bars {
        lassign $bar x1 y1 x2 y2
        coalt::layout::rect [dict get $device tap] $x1 $y1 $x2 $y2
        coalt::layout::rect [dict get $device tapcontact] \
            [expr {$x1 + 0.10}] [expr {$y1 + 0.10}] [expr {$x2 - 0.10}] [expr {$y2 - 0.10}]
        coalt::layout::rect metal1 \
            [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    }
    return $outer
}

# The ring round BOX at the ring clearance, or with RING none a tap bar above
# it, and the n-well round a PMOS ring. Returns the outer box, well included,
# the centre of the ring's top bar and the right end of its Metal1.
proc coalt::draw::ring {device box ring} {
    rules tap clearance well
    lassign $box left bottom right top
    if {$ring ne "none"} {
        set inner [list [expr {$left - $clearance}] [expr {$bottom - $clearance}] \
            [expr {$right + $clearance}] [expr {$top + $clearance}]]
        set outer [taps $device $inner all]
    } else {
        set inner [list $left $bottom $right [expr {$top + $clearance}]]
        set outer [taps $device $inner top]
    }
    set tapbar [expr {[lindex $outer 3] - $tap / 2.0}]
    set tapend [expr {[lindex $outer 2] - 0.02}]
    if {[dict get $device polarity] eq "p"} {
        lassign $outer left bottom right top
        set outer [list [expr {$left - $well}] [expr {$bottom - $well}] \
            [expr {$right + $well}] [expr {$top + $well}]]
        coalt::layout::rect nwell {*}$outer
    }
    return [list $outer $tapbar $tapend]
}

# a vertical Metal2 wire at X from Y1 to Y2, one track wide unless WIDTH is given
proc coalt::draw::riser {x y1 y2 {width ""}} {
    if {$width eq ""} {
        set width [coalt::kit::rule metal2_width]
    }
    coalt::layout::rect metal2 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# a Metal2 track at X from FROM to a Metal3 bus at Y, with a Via2 on the bus
proc coalt::draw::track {x from y} {
    set up [expr {$from < $y ? 1 : -1}]
    riser $x $from [expr {$y + $up * 0.15}]
    coalt::layout::patch via2 $x $y [coalt::kit::rule via]
}

# A Metal3 bus at Y from the first of the tracks XS to the pin at PIN, and
# the pin's riser from the bus to TO
proc coalt::draw::bus {xs pin y to} {
    rules via buswidth
    coalt::layout::rect metal3 [expr {min(0.0 + [lindex $xs 0], $pin) - 0.15}] [expr {$y - $buswidth / 2.0}] \
        [expr {$pin + 0.15}] [expr {$y + $buswidth / 2.0}]
    coalt::layout::patch via2 $pin $y $via
    set up [expr {$to > $y ? 1 : -1}]
    riser $pin [expr {$y - $up * 0.15}] $to
}

# The body pin at X over the ring's top bar at TAPBAR, and its riser to TOP.
# From a pin right of the ring a Metal1 arm reaches back to REACH, the right
# end of the ring's Metal1.
proc coalt::draw::body_pin {x tapbar top {reach ""}} {
    if {$reach ne ""} {
        coalt::layout::rect metal1 [expr {min($reach, $x - 0.15)}] [expr {$tapbar - 0.13}] \
            [expr {$x + 0.15}] [expr {$tapbar + 0.13}]
    }
    coalt::layout::patch via1 $x $tapbar [coalt::kit::rule via]
    riser $x [expr {$tapbar - 0.15}] $top
}

# Metal2 pins of PORTS, numbered in that order, 0.2 um deep at the top edge
# TOP, or at the lower edge y = 0 for the ports in BOTTOM. PINS holds the x of
# each port, or of each of its pins, and WIDTHS the pin width of a port
# wider than one track.
proc coalt::draw::ports {ports pins top {widths {}} {bottom {}}} {
    set index 1
    foreach net $ports {
        set width [coalt::kit::rule metal2_width]
        if {[dict exists $widths $net]} {
            set width [dict get $widths $net]
        }
        foreach x [dict get $pins $net] {
            set left [expr {$x - $width / 2.0}]
            set right [expr {$x + $width / 2.0}]
            if {$net in $bottom} {
                coalt::layout::pin $net metal2 $index $left 0.0 $right 0.2
            } else {
                coalt::layout::pin $net metal2 $index $left [expr {$top - 0.2}] $right $top
            }
        }
        incr index
    }
}

# write the drawn layout and its subcircuit into the output folder
proc coalt::draw::save {name call ports lines properties} {
    set folder [coalt::outdir]
    coalt::layout::write $name $folder $properties
    coalt::spice::write $name $folder $call $ports $lines
    return $name
}
