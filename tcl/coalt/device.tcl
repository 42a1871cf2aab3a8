namespace eval coalt::device {}

proc coalt::device {name args} {
    set command coalt::device
    lassign [coalt::draw::begin $command $name $args {
        -dev "" -w "" -l "" -nf 1 -ring "" -wide ""
    } {-dev -w -l}] call options
    dict with options {}

    # checks, all before anything is drawn
    set device [coalt::kit::device $command ${-dev}]
    set w [coalt::options::length $command -w ${-w} [dict get $device wmin] \
        "kit's minimum width"]
    set l [coalt::draw::length $command ${-l} $device]
    set fingers [coalt::options::count $command -nf ${-nf} 1]
    set finger [coalt::options::pieces $command $w $fingers finger]
    set ring [coalt::draw::ring_option $command $device ${-ring}]
    set wide [coalt::options::subset $command -wide ${-wide} {D S}]

    coalt::draw::rules contact enclosure spacing endcap via metalend buswidth buspitch half viaend \
        pinpitch margin
    set pad [expr {$contact + 2 * $metalend}]
    set pitch [expr {$l + 2 * $spacing + $contact}]
    set length [expr {2 * $enclosure + $contact + $fingers * $pitch}]
    set inset [coalt::kit::snap [expr {$finger >= 0.40 ? 0.12 : ($finger - $contact) / 2.0}]]

    # the steps below run in this frame and share its variables
    coalt::device::plan
    coalt::layout::reset
    coalt::device::draw_fingers
    coalt::device::draw_gate_bar

    set array [list $x0 [expr {$y0 - $endcap}] [expr {[dict get $pins S] + [dict get $halves S]}] \
        [expr {[dict get $buses D] + [dict get $widths D] / 2.0}]]
    lassign [coalt::draw::ring $device $array $ring] outer tapbar tapend
    set top [expr {[lindex $outer 3] + $margin}]

    coalt::device::draw_buses
    coalt::draw::body_pin [dict get $pins B] $tapbar $top $tapend
    set ports {D G S B}
    set pinwidths {}
    foreach net $wide {
        dict set pinwidths $net [expr {2 * [dict get $halves $net]}]
    }
    coalt::draw::ports $ports $pins $top $pinwidths

    set body body
    set lines [list "XM D G S $body ${-dev} w=[coalt::spice::number $w]u\
        l=[coalt::spice::number $l]u ng=$fingers"]
    lappend lines "XTAP $body B [dict get $device tapdevice]"
    return [coalt::draw::save $name $call $ports $lines [dict create \
        coalt_command device coalt_device ${-dev} coalt_fingers $fingers]]
}

# a step of coalt::device: the origin, the width and level of each bus and
# the x of each pin; runs in device's frame
proc coalt::device::plan {} {
    uplevel 1 {
        # the lower left of the well, ring or tap bar sits at 0 0
        lassign [coalt::draw::margins $device $ring] xmargin ymargin
        set x0 [coalt::kit::snap $xmargin]
        set y0 [coalt::kit::snap [expr {$ymargin + $endcap}]]
        set y1 [expr {$y0 + $finger}]

        # bus and pin widths by net
        set widths {}
        set halves {}
        foreach net {D G S B} {
            if {$net in $wide} {
                dict set widths $net [coalt::kit::rule wide_width]
                dict set halves $net [expr {[coalt::kit::rule wide_width] / 2.0}]
            } else {
                dict set widths $net $buswidth
                dict set halves $net $half
            }
        }

        # poly bar above the diffusion, then the S, G and D buses
        set contactbottom [expr {$y1 + [coalt::kit::rule polycontact_activ]}]
        set barbottom [expr {$contactbottom - [coalt::kit::rule poly_contact]}]
        set bartop [expr {$contactbottom + $contact + [coalt::kit::rule poly_contact]}]
        set buses {}
        set y $bartop
        foreach net {S G D} {
            set y [expr {$y + [dict get $widths $net] / 2.0}]
            dict set buses $net $y
            set y [expr {$y + [dict get $widths $net] / 2.0 + $buspitch - $buswidth}]
        }

        # pins right of the diffusion. The lowest bus reaches furthest right, so
        # that no riser crosses a bus of another net. A wide pin keeps the gap of
        # two narrow neighbours (0.28 um, above the 0.24 um that wide Metal2 needs)
        # on both sides, and moves on by whole slots to stay on the grid.
        set gap [expr {$pinpitch - 2 * $half}]
        set slot [expr {ceil(($x0 + $length + $margin) / $pinpitch)}]
        set pins {}
        set previous ""
        foreach net {D G S B} {
            if {$previous ne ""} {
                set reach [expr {[dict get $halves $previous] + [dict get $halves $net] + $gap}]
                set slot [expr {$slot + ceil($reach / $pinpitch - 1e-6)}]
            }
            dict set pins $net [coalt::kit::snap [expr {$slot * $pinpitch}]]
            set previous $net
        }
    }
}

# a step of coalt::device: the diffusion, and contact columns, source first,
# alternating with the gates; runs in device's frame
proc coalt::device::draw_fingers {} {
    uplevel 1 {
        coalt::layout::rect [dict get $device diffusion] $x0 $y0 [expr {$x0 + $length}] $y1
        set columns {S {} D {}}
        set gates {}
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 ? "D" : "S"}]
            set left [expr {$x0 + $enclosure + $k * $pitch}]
            set centre [expr {$left + $contact / 2.0}]
            set bus [dict get $buses $net]
            set netwidth [dict get $widths $net]
            dict lappend columns $net $centre
            coalt::layout::rect [dict get $device contact] $left [expr {$y0 + $inset}] \
                [expr {$left + $contact}] [expr {$y1 - $inset}]
            coalt::layout::rect metal1 $left [expr {$y0 + $inset - $metalend}] [expr {$left + $contact}] $bus
            coalt::layout::patch metal1 $centre $bus $pad $netwidth

            # a wide bus takes a via as tall as it can hold, two cuts
            set cut [expr {$net in $wide ? $netwidth - 2 * $viaend : $via}]
            coalt::layout::patch via1 $centre $bus $via $cut
            if {$k == $fingers} {
                break
            }

            # half of an odd L is off the grid, so the gate contact is centred on the nearest step
            set gate [expr {$left + $contact + $spacing}]
            lappend gates [coalt::kit::snap [expr {$gate + $l / 2.0}]]
            coalt::layout::rect [dict get $device gate] $gate $y0 [expr {$gate + $l}] $y1
            coalt::layout::rect poly $gate [expr {$y0 - $endcap}] [expr {$gate + $l}] $y0
            coalt::layout::rect poly $gate $y1 [expr {$gate + $l}] $barbottom
        }
    }
}

# a step of coalt::device: the gate bar with a contact and a Metal1 riser
# over each finger; runs in device's frame
proc coalt::device::draw_gate_bar {} {
    uplevel 1 {
        set bus [dict get $buses G]
        set inside [expr {$enclosure + $contact + $spacing}]
        coalt::layout::rect poly [expr {$x0 + $inside}] $barbottom \
            [expr {$x0 + $length - $inside}] $bartop
        foreach x $gates {
            coalt::layout::rect pc [expr {$x - $contact / 2.0}] $contactbottom \
                [expr {$x + $contact / 2.0}] [expr {$contactbottom + $contact}]
            coalt::layout::rect metal1 [expr {$x - $contact / 2.0}] [expr {$contactbottom - $metalend}] \
                [expr {$x + $contact / 2.0}] $bus
            coalt::layout::patch metal1 $x $bus $pad $buswidth
            coalt::layout::patch via1 $x $bus $via
        }
        dict set columns G $gates
    }
}

# a step of coalt::device: the Metal2 buses, and a riser from each to the top
# edge; runs in device's frame
proc coalt::device::draw_buses {} {
    uplevel 1 {
        foreach net {D G S} {
            set y [dict get $buses $net]
            set pin [dict get $pins $net]
            set low [expr {$y - [dict get $widths $net] / 2.0}]
            set pinhalf [dict get $halves $net]
            coalt::layout::rect metal2 [expr {[lindex [dict get $columns $net] 0] - $buswidth / 2.0}] \
                $low [expr {$pin + $pinhalf}] [expr {$y + [dict get $widths $net] / 2.0}]
            coalt::draw::riser $pin $low $top [expr {2 * $pinhalf}]
        }
    }
}
