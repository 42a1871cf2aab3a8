proc coalt::device {name args} {
    set command coalt::device
    set call [concat [list $command $name] $args]
    coalt::options::cellname $command $name
    set options [coalt::options::parse $command {
        -dev "" -w "" -l "" -nf 1 -ring "" -wide ""
    } {-dev -w -l} $args]
    dict with options {}

    # checks, all before anything is drawn
    set device [coalt::kit::device $command ${-dev}]
    set w [coalt::options::length $command -w ${-w} [dict get $device wmin] \
        "kit's minimum width"]
    set l [coalt::options::length $command -l ${-l} [dict get $device lmin] \
        "kit's minimum length"]
    set fingers [coalt::options::count $command -nf ${-nf} 1]
    set finger [coalt::options::pieces $command $w $fingers finger]
    set ring ${-ring}
    if {$ring eq ""} {
        set ring [dict get $device ring]
    }
    coalt::options::oneof $command -ring $ring [list [dict get $device ring] none]
    set wide [coalt::options::subset $command -wide ${-wide} {D S}]

    set contact [coalt::kit::rule contact]
    set enclosure [coalt::kit::rule activ_contact]
    set spacing [coalt::kit::rule contact_gate]
    set endcap [coalt::kit::rule poly_endcap]
    set via [coalt::kit::rule via]
    set metalend [coalt::kit::rule metal1_contact]
    set pad [expr {$contact + 2 * $metalend}]
    set width [coalt::kit::rule bus_width]
    set buspitch [coalt::kit::rule bus_pitch]
    set half [expr {[coalt::kit::rule metal2_width] / 2.0}]
    set viaend [coalt::kit::rule via_endcap]
    set tap [coalt::kit::rule tap_width]
    set clearance [coalt::kit::rule ring_clearance]
    set pinpitch [coalt::kit::rule pin_pitch]
    set pitch [expr {$l + 2 * $spacing + $contact}]
    set length [expr {2 * $enclosure + $contact + $fingers * $pitch}]
    set inset [coalt::kit::snap [expr {$finger >= 0.40 ? 0.12 : ($finger - $contact) / 2.0}]]

    # the lower left of the well, ring or tap bar sits at 0 0
    if {$ring ne "none"} {
        set xmargin [expr {$clearance + $tap}]
        set ymargin $xmargin
    } else {
        set xmargin $tap
        set ymargin 0.0
    }
    if {[dict get $device polarity] eq "p"} {
        set xmargin [expr {$xmargin + [coalt::kit::rule nwell_margin]}]
        set ymargin [expr {$ymargin + [coalt::kit::rule nwell_margin]}]
    }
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
            dict set widths $net $width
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
        set y [expr {$y + [dict get $widths $net] / 2.0 + $buspitch - $width}]
    }

    # pins right of the diffusion. The lowest bus reaches furthest right, so
    # that no riser crosses a bus of another net. A wide pin keeps the gap of
    # two narrow neighbours (0.28 um, above the 0.24 um that wide Metal2 needs)
    # on both sides, and moves on by whole slots to stay on the grid.
    set gap [expr {$pinpitch - 2 * $half}]
    set slot [expr {ceil(($x0 + $length + [coalt::kit::rule pin_margin]) / $pinpitch)}]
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

    coalt::layout::reset
    coalt::layout::rect [dict get $device diffusion] $x0 $y0 [expr {$x0 + $length}] $y1

    # contact columns, source first, alternating with the gates
    set columns {S {} D {}}
    set gates {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set net [expr {$k % 2 ? "D" : "S"}]
        set left [expr {$x0 + $enclosure + $k * $pitch}]
        set centre [expr {$left + $contact / 2.0}]
        set bus [dict get $buses $net]
        set buswidth [dict get $widths $net]
        dict lappend columns $net $centre
        coalt::layout::rect [dict get $device contact] $left [expr {$y0 + $inset}] \
            [expr {$left + $contact}] [expr {$y1 - $inset}]
        coalt::layout::rect metal1 $left [expr {$y0 + $inset - $metalend}] [expr {$left + $contact}] $bus
        coalt::layout::patch metal1 $centre $bus $pad $buswidth

        # a wide bus takes a via as tall as it can hold, two cuts
        set cut [expr {$net in $wide ? $buswidth - 2 * $viaend : $via}]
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

    # gate bar with a contact and a Metal1 riser over each finger
    set bus [dict get $buses G]
    set inside [expr {$enclosure + $contact + $spacing}]
    coalt::layout::rect poly [expr {$x0 + $inside}] $barbottom \
        [expr {$x0 + $length - $inside}] $bartop
    foreach x $gates {
        coalt::layout::rect pc [expr {$x - $contact / 2.0}] $contactbottom \
            [expr {$x + $contact / 2.0}] [expr {$contactbottom + $contact}]
        coalt::layout::rect metal1 [expr {$x - $contact / 2.0}] [expr {$contactbottom - $metalend}] \
            [expr {$x + $contact / 2.0}] $bus
        coalt::layout::patch metal1 $x $bus $pad $width
        coalt::layout::patch via1 $x $bus $via
    }
    dict set columns G $gates

    # ring or tap bar
    set array [list $x0 [expr {$y0 - $endcap}] [expr {[dict get $pins S] + [dict get $halves S]}] \
        [expr {[dict get $buses D] + [dict get $widths D] / 2.0}]]
    lassign $array left bottom right top
    if {$ring ne "none"} {
        set inner [list [expr {$left - $clearance}] [expr {$bottom - $clearance}] \
            [expr {$right + $clearance}] [expr {$top + $clearance}]]
        set outer [coalt::unit::ring $device $inner all]
    } else {
        set inner [list $left $bottom $right [expr {$top + $clearance}]]
        set outer [coalt::unit::ring $device $inner top]
    }
    set tapbar [expr {[lindex $outer 3] - $tap / 2.0}]
    set tapend [expr {[lindex $outer 2] - 0.02}]
    if {[dict get $device polarity] eq "p"} {
        set well [coalt::kit::rule nwell_margin]
        lassign $outer left bottom right top
        set outer [list [expr {$left - $well}] [expr {$bottom - $well}] \
            [expr {$right + $well}] [expr {$top + $well}]]
        coalt::layout::rect nwell {*}$outer
    }
    set top [expr {[lindex $outer 3] + [coalt::kit::rule pin_margin]}]

    # Metal2 buses, and a riser from each to the top edge
    foreach net {D G S} {
        set y [dict get $buses $net]
        set pin [dict get $pins $net]
        set low [expr {$y - [dict get $widths $net] / 2.0}]
        set pinhalf [dict get $halves $net]
        coalt::layout::rect metal2 [expr {[lindex [dict get $columns $net] 0] - $width / 2.0}] \
            $low [expr {$pin + $pinhalf}] [expr {$y + [dict get $widths $net] / 2.0}]
        coalt::layout::rect metal2 [expr {$pin - $pinhalf}] $low [expr {$pin + $pinhalf}] $top
    }

    # body pin, from the top side of the ring
    set pin [dict get $pins B]
    coalt::layout::rect metal1 [expr {min($tapend, $pin - 0.15)}] [expr {$tapbar - 0.13}] \
        [expr {$pin + 0.15}] [expr {$tapbar + 0.13}]
    coalt::layout::patch via1 $pin $tapbar $via
    coalt::layout::rect metal2 [expr {$pin - $half}] [expr {$tapbar - 0.15}] [expr {$pin + $half}] $top

    set ports {D G S B}
    set index 1
    foreach net $ports {
        set x [dict get $pins $net]
        set pinhalf [dict get $halves $net]
        coalt::layout::pin $net metal2 $index [expr {$x - $pinhalf}] [expr {$top - 0.2}] \
            [expr {$x + $pinhalf}] $top
        incr index
    }

    set body body
    set lines [list "XM D G S $body ${-dev} w=[coalt::spice::number $w]u\
        l=[coalt::spice::number $l]u ng=$fingers"]
    lappend lines "XTAP $body B [dict get $device tapdevice]"

    set folder [coalt::outdir]
    coalt::layout::write $name $folder [dict create \
        coalt_command device coalt_device ${-dev} coalt_fingers $fingers]
    coalt::spice::write $name $folder $call $ports $lines
    return $name
}
