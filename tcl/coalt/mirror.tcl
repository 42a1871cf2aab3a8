namespace eval coalt::unit {}

# Geometry of one unit transistor with W along x and L along y, origin at
# the lower left of its diffusion. Source contacts run along the bottom,
# drain contacts along the top, and the gate contact sits right of the
# diffusion. SLOTS is the number of vertical Metal2 tracks that must cross
# the source and drain straps.
proc coalt::unit::frame {w l slots {gates 1}} {
    set contact [coalt::kit::rule contact]
    set enclosure [coalt::kit::rule activ_contact]
    set end [expr {$enclosure + $contact + [coalt::kit::rule contact_gate]}]
    set height [expr {$l + 2 * $end}]
    set inset [expr {$w >= 0.40 ? 0.12 : ($w - $contact) / 2.0}]
    set inset [coalt::kit::snap $inset]
    set pitch [coalt::kit::rule track_pitch]
    set margin 0.16

    # straps grow to the left when W is too short for the tracks
    set reach [expr {($slots - 1) * $pitch + 2 * $margin}]
    set right [expr {$w - $inset}]
    set left [expr {$inset - max(0.0, $reach - ($w - 2 * $inset))}]

    set polycontact [expr {max($w + [coalt::kit::rule polycontact_activ], $right + 0.25)}]
    set polyend [expr {$polycontact + $contact + [coalt::kit::rule poly_contact]}]
    set tracks {}
    for {set i 0} {$i < $slots} {incr i} {
        lappend tracks [coalt::kit::snap [expr {$left + $margin + $i * $pitch}]]
    }

    # a second gate net runs one track further right, reached by a Metal1 arm
    set gate [expr {$polycontact + $contact / 2.0}]
    set gatetracks {}
    for {set i 0} {$i < $gates} {incr i} {
        lappend gatetracks [coalt::kit::snap [expr {$gate + $i * $pitch}]]
    }
    set xmax $polyend
    if {$gates > 1} {
        set xmax [expr {max($polyend, [lindex $gatetracks end] + [coalt::kit::rule via] / 2.0 + 0.05)}]
    }
    return [dict create w $w l $l end $end height $height inset $inset \
        left $left right $right polycontact $polycontact polyend $polyend \
        gate $gate gatetracks $gatetracks tracks $tracks \
        xmin [expr {min($left, -[coalt::kit::rule poly_endcap])}] xmax $xmax]
}

# Paint one unit at X Y. DRAIN is the index of its drain track, or "" for a
# dummy, whose gate, source and drain all go to track 0. GATE is the index of
# its gate track.
proc coalt::unit::draw {frame device x y drain {gateindex 0}} {
    dict with frame {}
    set diffusion [dict get $device diffusion]
    set contact [dict get $device contact]
    set top [expr {$y + $height}]
    set via [coalt::kit::rule via]
    set gatebottom [expr {$y + $end}]
    set gatetop [expr {$gatebottom + $l}]

    coalt::layout::rect $diffusion $x $y [expr {$x + $w}] $top
    coalt::layout::rect [dict get $device gate] $x $gatebottom [expr {$x + $w}] $gatetop
    coalt::layout::rect poly [expr {$x - [coalt::kit::rule poly_endcap]}] $gatebottom $x $gatetop
    coalt::layout::rect poly [expr {$x + $w}] $gatebottom [expr {$x + $polyend}] $gatetop

    # source and drain contacts with their straps
    coalt::layout::rect $contact [expr {$x + $inset}] [expr {$y + 0.07}] \
        [expr {$x + $right}] [expr {$y + 0.23}]
    coalt::layout::rect $contact [expr {$x + $inset}] [expr {$top - 0.23}] \
        [expr {$x + $right}] [expr {$top - 0.07}]
    coalt::layout::rect metal1 [expr {$x + $left}] [expr {$y + 0.02}] \
        [expr {$x + $right}] [expr {$y + 0.28}]
    coalt::layout::rect metal1 [expr {$x + $left}] [expr {$top - 0.28}] \
        [expr {$x + $right}] [expr {$top - 0.02}]

    # gate contact, and a pad tall enough for the Metal1 area rule
    set padbottom [expr {$gatebottom + 0.07}]
    set padtop [expr {$gatetop - 0.07}]
    coalt::layout::rect pc [expr {$x + $polycontact}] $padbottom \
        [expr {$x + $polycontact + 0.16}] $padtop
    set grow [expr {max(0.0, (0.36 - ($padtop - $padbottom)) / 2.0)}]
    set padbottom [expr {$padbottom - $grow}]
    set padtop [expr {$padtop + $grow}]
    coalt::layout::rect metal1 [expr {$x + $polycontact - 0.05}] $padbottom \
        [expr {$x + $polycontact + 0.21}] $padtop

    set source [expr {$x + [lindex $tracks 0]}]
    coalt::layout::patch via1 $source [expr {$y + 0.15}] $via
    if {$drain eq ""} {
        # dummy: gate pad and drain strap tied to the source
        coalt::layout::rect metal1 [expr {$x + $right}] [expr {$y + 0.02}] \
            [expr {$x + $polycontact + 0.21}] [expr {$y + 0.28}]
        coalt::layout::rect metal1 [expr {$x + $polycontact - 0.05}] [expr {$y + 0.02}] \
            [expr {$x + $polycontact + 0.21}] $padbottom
        coalt::layout::patch via1 $source [expr {$top - 0.15}] $via
        return
    }
    coalt::layout::patch via1 [expr {$x + [lindex $tracks $drain]}] [expr {$top - 0.15}] $via
    set middle [expr {($gatebottom + $gatetop) / 2.0}]
    set track [expr {$x + [lindex $gatetracks $gateindex]}]
    if {$gateindex > 0} {
        coalt::layout::rect metal1 [expr {$x + $polycontact - 0.05}] [expr {$middle - 0.13}] \
            [expr {$track + $via / 2.0 + 0.05}] [expr {$middle + 0.13}]
    }
    coalt::layout::patch via1 $track $middle $via
}

proc coalt::mirror {name args} {
    set command coalt::mirror
    lassign [coalt::draw::begin $command $name $args {
        -dev "" -w "" -l "" -ratio "" -ref 1 -pattern centroid -dummy 1 -ring ""
    } {-dev -w -l -ratio}] call options
    dict with options {}

    # checks, all before anything is drawn
    set device [coalt::kit::device $command ${-dev}]
    set w [coalt::draw::unit_width $command -w ${-w} $device]
    set l [coalt::draw::length $command ${-l} $device]
    if {![llength ${-ratio}]} {
        return -code error "$command: -ratio needs at least one unit count"
    }
    set groups {}
    set index 0
    foreach units ${-ratio} {
        lappend groups [list D$index [coalt::options::count $command -ratio $units 1]]
        incr index
    }
    set ref [coalt::options::count $command -ref ${-ref} 0]
    if {$ref > 0} {
        lappend groups [list DREF $ref]
    }
    set pattern [coalt::options::oneof $command -pattern ${-pattern} \
        {centroid interdigit abba abab row}]
    if {$pattern eq "abba"} {
        set pattern interdigit
    }
    set dummy [coalt::options::count $command -dummy ${-dummy} 0]
    set ring [coalt::draw::ring_option $command $device ${-ring}]

    set drains [lmap group $groups {lindex $group 0}]
    set gates [lmap drain $drains {list $drain G}]
    set pitch [coalt::unit::pitch $w $l [expr {[llength $drains] + 1}] 1]
    if {[catch {coalt::place::assign $pattern $groups $pitch \
            [coalt::kit::rule pin_pitch]} placement]} {
        return -code error "$command: -ratio {${-ratio}} with -ref $ref: $placement"
    }
    lassign $placement rows columns places
    if {$pattern eq "centroid" && $dummy == 0} {
        puts "$command $name: warning: -dummy 0 leaves the outer units without neighbours,\
            so coalt::check centroid will fail the cell on its neighbour rule"
    }
    coalt::unit::array $name $call ${-dev} $w $l $rows $columns $places $dummy $ring \
        [concat $drains G S B] $gates [dict create coalt_command mirror coalt_pattern $pattern \
        coalt_groups [join $groups]]
    return $name
}

# x of the left S pin for the array at X0, or "" when the pin's riser would
# come too close to a track of FIRST, the nets and offsets of the tracks of
# the first two columns
proc coalt::unit::leftpin {x0 first wide space half pitch} {
    set source [expr {$x0 + [lindex $first 1]}]
    set pin [expr {$pitch * max(ceil($wide / 2.0 / $pitch - 1e-9), floor($source / $pitch + 1e-9))}]
    set pin [coalt::kit::snap $pin]
    set left [expr {$pin - $wide / 2.0}]
    set right [expr {$pin + $wide / 2.0}]
    foreach {net offset} $first {
        set x [expr {$x0 + $offset}]
        if {$net eq "S" && $x + $half > $left && $x - $half < $right} {
            continue
        }
        if {$x - $half < $right + $space - 1e-9 && $x + $half > $left - $space + 1e-9} {
            return ""
        }
    }
    return $pin
}

# x and y pitch of units with SLOTS nets over their straps and GATES gate nets
proc coalt::unit::pitch {w l slots gates} {
    set frame [frame $w $l $slots $gates]
    set gap [coalt::kit::rule unit_gap]
    return [list [coalt::kit::snap [expr {[dict get $frame xmax] - [dict get $frame xmin] + $gap}]] \
        [coalt::kit::snap [expr {[dict get $frame height] + $gap}]]]
}

# Draw and write an array of units: PLACES maps {row column} of the ROWS by
# COLUMNS grid to a drain net, DUMMY rows and columns of dummies go round it,
# and GATES lists {drain gate} for every drain net. PORTS are the cell's ports
# in order, drains first and the gate nets after them, then S and B.
proc coalt::unit::array {name call dev w l rows columns places dummy ring ports gates properties} {
    set device [coalt::kit::device coalt::unit $dev]
    set drains [lmap pair $gates {lindex $pair 0}]
    set gatenets {}
    foreach port $ports {
        if {$port in [lmap pair $gates {lindex $pair 1}]} {
            lappend gatenets $port
        }
    }
    set nets [concat S $drains]
    set frame [frame $w $l [llength $nets] [llength $gatenets]]
    lassign [pitch $w $l [llength $nets] [llength $gatenets]] xpitch ypitch
    set allrows [expr {$rows + 2 * $dummy}]
    set allcolumns [expr {$columns + 2 * $dummy}]
    coalt::draw::rules wide widespace pinpitch half grid via buswidth buspitch margin

    # the steps below run in this frame and share its variables
    origin
    draw_units
    collect_tracks

    set array [list [expr {$x0 + [dict get $frame xmin]}] $y0 \
        [expr {$x0 + ($allcolumns - 1) * $xpitch + [dict get $frame xmax]}] \
        [expr {$y0 + ($allrows - 1) * $ypitch + [dict get $frame height]}]]
    lassign [coalt::draw::ring $device $array $ring] outer tapbar tapend
    lappend lines "XTAP $body B [dict get $device tapdevice]"

    draw_buses
    coalt::draw::body_pin [dict get $pins B] $tapbar $top $tapend
    coalt::draw::ports $ports [dict replace $pins S [list $leftpin [dict get $pins S]]] $top \
        [dict create S $wide]
    coalt::draw::save $name $call $ports $lines [dict merge $properties [dict create \
        coalt_device $dev coalt_grid "$allrows $allcolumns $dummy"]]
}

# a step of coalt::unit::array: the array's origin, and the left S pin; runs in array's frame
proc coalt::unit::origin {} {
    uplevel 1 {
        # the lower left of the well, ring or array sits at 0 0; without a ring the
        # tap bar still reaches one tap width left of the array
        lassign [coalt::draw::margins $device $ring] xmargin ymargin
        set x0 [coalt::kit::snap [expr {$xmargin - [dict get $frame xmin]}]]
        set y0 [coalt::kit::snap $ymargin]

        # the left S pin stands over the first source track or clear of every
        # track, and the array moves right until it does
        set first {}
        for {set c 0} {$c < min(2, $allcolumns)} {incr c} {
            set active [expr {$c >= $dummy && $c < $dummy + $columns}]
            foreach net $nets offset [dict get $frame tracks] {
                if {$active || $net eq "S"} {
                    lappend first $net [expr {$c * $xpitch + $offset}]
                }
            }
            if {$active} {
                foreach offset [dict get $frame gatetracks] {
                    lappend first G [expr {$c * $xpitch + $offset}]
                }
            }
        }
        while {[set leftpin [leftpin $x0 $first $wide $widespace $half $pinpitch]] eq ""} {
            set x0 [coalt::kit::snap [expr {$x0 + $grid}]]
        }
    }
}

# a step of coalt::unit::array: every unit and dummy, and its subcircuit line; runs in array's frame
proc coalt::unit::draw_units {} {
    uplevel 1 {
        coalt::layout::reset
        set lines {}
        set model $dev
        set body body
        set size "w=[coalt::spice::number $w]u l=[coalt::spice::number $l]u ng=1"

        for {set r 0} {$r < $allrows} {incr r} {
            for {set c 0} {$c < $allcolumns} {incr c} {
                set x [expr {$x0 + $c * $xpitch}]
                set y [expr {$y0 + $r * $ypitch}]
                set place [list [expr {$r - $dummy}] [expr {$c - $dummy}]]
                if {[dict exists $places $place]} {
                    set net [dict get $places $place]
                    set gate [dict get [concat {*}$gates] $net]
                    coalt::unit::draw $frame $device $x $y [lsearch $nets $net] [lsearch $gatenets $gate]
                    lappend lines "XA${r}_$c $net $gate S $body $model $size"
                } else {
                    coalt::unit::draw $frame $device $x $y ""
                    lappend lines "XD${r}_$c S S S $body $model $size"
                }
            }
        }
    }
}

# a step of coalt::unit::array: the x of every vertical track by net, all nets
# over active columns and the source alone over dummy columns; runs in array's frame
proc coalt::unit::collect_tracks {} {
    uplevel 1 {
        set tracks {}
        for {set c 0} {$c < $allcolumns} {incr c} {
            set x [expr {$x0 + $c * $xpitch}]
            set active [expr {$c >= $dummy && $c < $dummy + $columns}]
            foreach net $nets trackx [dict get $frame tracks] {
                if {$active || $net eq "S"} {
                    dict lappend tracks $net [expr {$x + $trackx}]
                }
            }
            if {$active} {
                foreach gate $gatenets trackx [dict get $frame gatetracks] {
                    dict lappend tracks $gate [expr {$x + $trackx}]
                }
            }
        }
    }
}

# a step of coalt::unit::array: the Metal3 buses over the array, one per net,
# and their Metal2 pins above; runs in array's frame
proc coalt::unit::draw_buses {} {
    uplevel 1 {
        # The source bus is wide and has a pin at each end, and the right one
        # keeps the wide spacing to the pins beside it.
        set bustop [expr {[lindex $outer 3] + $margin}]
        set busnets [concat S $gatenets $drains]
        set firstpin [expr {ceil(([lindex $outer 2] + $margin) / $pinpitch)}]
        set gap [expr {$buspitch - $buswidth}]
        set apart [expr {int(ceil(($wide / 2.0 + $widespace + $half) / $pinpitch - 1e-9))}]
        set pins {}
        set slot $firstpin
        foreach net $ports {
            if {$net eq "S"} {
                set slot [expr {$slot + $apart - 1}]
            }
            dict set pins $net [coalt::kit::snap [expr {$slot * $pinpitch}]]
            set slot [expr {$slot + ($net eq "S" ? $apart : 1)}]
        }
        set top [expr {$bustop + [llength $busnets] * $buspitch + $wide - $buswidth + $margin}]
        foreach net $busnets {
            set xs [dict get $tracks $net]
            set pin [dict get $pins $net]
            if {$net eq "S"} {
                set y [expr {$bustop + $wide / 2.0}]
                set bustop [expr {$bustop + $wide + $gap}]
                set reach [expr {$wide / 2.0 - 0.05}]
                foreach x $xs {
                    coalt::draw::riser $x $y0 [expr {$y + $wide / 2.0}]
                    coalt::layout::rect via2 [expr {$x - $via / 2.0}] [expr {$y - $reach}] [expr {$x + $via / 2.0}] [expr {$y + $reach}]
                }
                coalt::layout::rect metal3 [expr {$leftpin - $wide / 2.0}] [expr {$y - $wide / 2.0}] \
                    [expr {$pin + $wide / 2.0}] [expr {$y + $wide / 2.0}]
                foreach x [list $leftpin $pin] {
                    coalt::layout::rect via2 [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]
                    coalt::draw::riser $x [expr {$y - $wide / 2.0}] $top $wide
                }
                continue
            }
            set y [expr {$bustop + $buswidth / 2.0}]
            set bustop [expr {$bustop + $buspitch}]
            foreach x $xs {
                coalt::draw::track $x $y0 $y
            }
            coalt::draw::bus $xs $pin $y $top
        }
    }
}
