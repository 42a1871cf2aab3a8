namespace eval coalt::tgate {
    # the channel's S5, chosen from leakage at ff, 85 C and injection at tt
    variable defaults {-wn 0.6 -wp 0.6 -l 1.2 -dummy half}

    # n-well edge to the p+ ring of the NMOS side
    variable spacing 0.62
}

proc coalt::tgate {name args} {
    set command coalt::tgate
    lassign [coalt::draw::begin $command $name $args $coalt::tgate::defaults {}] call options
    dict with options {}

    # checks, all before anything is drawn
    set dummy [coalt::options::oneof $command -dummy ${-dummy} {none half}]
    set widths [coalt::tgate::widths $command $options $dummy]
    set device [coalt::kit::device $command sg13_hv_pmos]
    set l [coalt::draw::length $command ${-l} $device]
    coalt::draw::rules clearance tap well via pinpitch buspitch buswidth margin

    # Pass device and dummy sit side by side in one row. Z is the lower strap
    # of every diffusion and leaves downwards to a bus under both rings; A is
    # the upper strap of each pass device and leaves upwards with the enables,
    # so no A wire runs beside a Z wire, and the gate and the rings lie between.
    set rows [list \
        [list sg13_hv_pmos nbody VDD [dict get $widths -wp] {Z A ENB} {Z EN}] \
        [list sg13_hv_nmos pbody VSS [dict get $widths -wn] {Z A EN} {Z ENB}]]

    # the steps below run in this frame and share its variables
    coalt::tgate::draw_rows
    coalt::tgate::draw_buses
    coalt::tgate::draw_supplies

    set ports {A Z EN ENB VDD VSS}
    return [coalt::draw::save $name $call $ports $lines [dict create coalt_command tgate coalt_dummy $dummy]]
}

# W of the NMOS and the PMOS by option, each with a half on the grid for a
# half-width dummy
proc coalt::tgate::widths {command options dummy} {
    set widths {}
    foreach {option model} {-wn sg13_hv_nmos -wp sg13_hv_pmos} {
        set device [coalt::kit::device $command $model]
        set w [coalt::draw::unit_width $command $option [dict get $options $option] $device]
        if {$dummy eq "half"} {
            set steps [expr {$w / 0.02}]
            if {abs($steps - round($steps)) > 1e-6} {
                return -code error "$command: $option [coalt::spice::number $w] has no half on\
                    the 0.01 um grid, so -dummy half needs a multiple of 0.02 um"
            }
            set halfwidth [expr {$w / 2.0}]
            if {$halfwidth < $coalt::kit::unit_wmin - 1e-9} {
                return -code error "$command: $option [coalt::spice::number $w] gives dummies of\
                    [coalt::spice::number $halfwidth] um, under the smallest unit width (one contact\
                    and its enclosure) of [coalt::spice::number $coalt::kit::unit_wmin] um"
            }
        }
        dict set widths $option $w
    }
    return $widths
}

# a step of coalt::tgate: each row's units in their ring, the Metal2 track
# ends by net and the subcircuit lines; runs in tgate's frame
proc coalt::tgate::draw_rows {} {
    uplevel 1 {
        coalt::layout::reset
        set lines {}
        set tracks {}
        set rings {}
        set zbus [expr {$margin + $buswidth / 2.0}]
        set bottom [expr {$zbus + $buswidth / 2.0 + $margin}]
        set y0 [coalt::kit::snap [expr {$bottom + $well + $tap + $clearance}]]
        set left 0.0
        foreach row $rows {
            lassign $row model body rail w pass compensation
            set device [coalt::kit::device $command $model]
            set units [list [list $w $pass]]
            if {$dummy eq "half"} {
                lappend units [list [coalt::kit::snap [expr {$w / 2.0}]] $compensation]
            }
            set ringleft [expr {$left + ([dict get $device polarity] eq "p" ? $well : 0.0)}]
            set x [expr {$ringleft + $tap + $clearance}]
            set first $x
            foreach unit $units {
                lassign $unit width nets
                set diffusions [lrange $nets 0 end-1]
                set gate [lindex $nets end]

                # two tracks over every strap, so the dummy's straps are as long as the
                # pass device's and meet the Metal1 area rule at a width of 0.3 um
                set frame [coalt::unit::frame $width $l 2]
                set origin [coalt::kit::snap [expr {$x - [dict get $frame xmin]}]]
                coalt::unit::draw $frame $device $origin $y0 [expr {[llength $diffusions] - 1}] 0
                set height [dict get $frame height]
                set straps [list [expr {$y0 + 0.15}] [expr {$y0 + $height - 0.15}]]
                foreach net $diffusions trackx [lrange [dict get $frame tracks] 0 [llength $diffusions]-1] \
                        strap [lrange $straps [expr {2 - [llength $diffusions]}] end] {
                    dict lappend tracks $net [list [expr {$origin + $trackx}] $strap]
                }
                set middle [expr {$y0 + [dict get $frame end] + $l / 2.0}]
                dict lappend tracks $gate [list [expr {$origin + [lindex [dict get $frame gatetracks] 0]}] $middle]
                set x [expr {$origin + [dict get $frame xmax] + [coalt::kit::rule unit_gap]}]
            }
            set right [expr {$x - [coalt::kit::rule unit_gap]}]

            # ring, and the n-well round the PMOS ring
            lassign [coalt::draw::ring $device [list $first $y0 $right [expr {$y0 + $height}]] \
                [dict get $device ring]] outer tapbar
            dict set rings $rail [list $ringleft $tapbar $outer]
            set left [expr {[lindex $outer 2] + $coalt::tgate::spacing}]

            # devices, in the order of the rows and units
            set size "l=[coalt::spice::number $l]u ng=1"
            lassign $pass source drain gate
            set kind [string toupper [dict get $device polarity]]
            lappend lines "X$kind $drain $gate $source $body $model w=[coalt::spice::number $w]u $size"
            if {$dummy eq "half"} {
                lappend lines "XD$kind Z [lindex $compensation end] Z $body $model\
                    w=[coalt::spice::number [expr {$w / 2.0}]]u $size"
            }
        }
        lappend lines "XNTAP nbody VDD ntap1" "XPTAP pbody VSS ptap1"
    }
}

# a step of coalt::tgate: the Metal3 buses and their pins; runs in tgate's frame
proc coalt::tgate::draw_buses {} {
    uplevel 1 {
        # Metal3 buses above both rings, A lowest, then a VSS strap that keeps the
        # enables' swing off A, then EN and ENB; and one bus under both rings for
        # Z. The upper pins run right to left in bus order, so no riser crosses a bus.
        set top 0.0
        set far 0.0
        dict for {rail ring} $rings {
            set top [expr {max($top, [lindex $ring 2 3])}]
            set far [expr {max($far, [lindex $ring 2 2])}]
        }
        set bustop [expr {$top + $margin}]
        set nets {A VSS EN ENB}
        set cell [expr {$bustop + [llength $nets] * $buspitch + $margin}]
        set slot [expr {ceil(($far + $margin) / $pinpitch)}]
        set pins {}
        set buses [list Z $zbus $slot]
        set slot [expr {$slot + [llength $nets] - 2}]
        foreach net $nets {
            set y [expr {$bustop + $buswidth / 2.0}]
            set bustop [expr {$bustop + $buspitch}]
            if {$net eq "VSS"} {
                set shield $y
                continue
            }
            lappend buses $net $y $slot
            set slot [expr {$slot - 1}]
        }
        foreach {net y slot} $buses {
            set pin [coalt::kit::snap [expr {$slot * $pinpitch}]]
            dict set pins $net $pin
            set xs {}
            foreach track [lsort -real -index 0 [dict get $tracks $net]] {
                lassign $track x at
                lappend xs $x
                set up [expr {$at < $y ? 1 : -1}]
                coalt::draw::track $x [expr {$at - $up * 0.15}] $y
            }
            coalt::draw::bus $xs $pin $y [expr {$net eq "Z" ? 0.0 : $cell}]
        }
    }
}

# a step of coalt::tgate: the supply pins, and the VSS strap between A and the
# enables; runs in tgate's frame
proc coalt::tgate::draw_supplies {} {
    uplevel 1 {
        # supply pins rise from the top side of each ring, left of the units' tracks
        dict for {rail ring} $rings {
            lassign $ring ringleft tapbar
            set pin [coalt::kit::snap [expr {ceil(($ringleft + 0.17) / $pinpitch) * $pinpitch}]]
            dict set pins $rail $pin
            coalt::draw::body_pin $pin $tapbar $cell
        }

        # the strap spans the tracks and the pins, and meets the VSS riser
        set xs [dict values $pins]
        foreach net {A EN ENB} {
            foreach track [dict get $tracks $net] {
                lappend xs [lindex $track 0]
            }
        }
        coalt::layout::rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$shield - $buswidth / 2.0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$shield + $buswidth / 2.0}]
        coalt::layout::patch via2 [dict get $pins VSS] $shield $via
        coalt::draw::ports {A Z EN ENB VDD VSS} $pins $cell {} Z
    }
}
