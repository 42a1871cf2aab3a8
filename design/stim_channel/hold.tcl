# The hold node of the source as one cell: s5 stands on c1 with its Z pin on
# c1's TOP pin, and MOP, turned over so that its pins face c1, stands beside
# s5. A Metal2 strap along c1's top edge joins MOP's gate to TOP, so HOLD never
# leaves this cell and no router reaches it. MOP's drain, source and body
# leave upwards in Metal3 over MOP, drain and source 1 um wide, because they
# carry the source's current. Needs s5 and c1 in the output folder.

namespace eval hold {
    variable here [file dirname [info script]]
}

proc hold::draw {} {
    variable here
    set folder [coalt::outdir]
    coalt::device hold_mop -dev sg13_hv_pmos -w 90 -l 1 -nf 9 -wide {D S}

    set c1 [coalt::block::outline hold [file join $folder c1.mag] {TOP BOT}]
    set s5 [coalt::block::outline hold [file join $folder s5.mag] {A Z EN ENB VDD VSS}]
    set mop [coalt::block::outline hold [file join $folder hold_mop.mag] {D G S B}]

    # the joins below take one pin of each port
    foreach {cell outline} [list c1 $c1 s5 $s5 hold_mop $mop] {
        dict for {port pins} [dict get $outline pins] {
            if {[llength $pins] != 1} {
                error "hold.tcl: $cell has [llength $pins] pins $port, and the hold cell joins one"
            }
        }
    }
    set grid 480

    # placement, in nm
    lassign [dict get $c1 box] -> -> -> c1top
    set xtop [lindex [dict get $c1 pins TOP] 0 0]
    set xbot [lindex [dict get $c1 pins BOT] 0 0]
    lassign [dict get $s5 box] s5left -> -> s5height
    set s5x [expr {$xtop - [lindex [dict get $s5 pins Z] 0 0]}]
    set s5top [expr {$c1top + $s5height}]
    lassign [dict get $mop box] mopleft mopbottom mopright moptop
    set gap 1000
    set mopx [expr {$grid * int(floor(double($s5x + $s5left - 2000 - $mopright) / $grid))}]
    set mopy [expr {$c1top + $gap + $moptop}]
    set mopupper [expr {$mopy - $mopbottom}]

    coalt::layout::reset
    coalt::layout::use c1 xc1 1 0 0 0 1 0
    coalt::layout::use s5 xs5 1 0 $s5x 0 1 $c1top
    coalt::layout::use hold_mop xmop 1 0 $mopx 0 -1 $mopy

    set um [list {value} {expr {$value / 1000.0}}]
    foreach port {D G S B} {
        lassign [lindex [dict get $mop pins $port] 0] x -> -> -> width
        dict set xmop $port [expr {$mopx + $x}]
        dict set wmop $port $width
    }
    foreach port {A EN ENB VDD VSS} {
        dict set xs5 $port [expr {$s5x + [lindex [dict get $s5 pins $port] 0 0]}]
    }

    # the hold strap: down from MOP's gate pin and along c1's top edge to TOP
    set xg [dict get $xmop G]
    coalt::layout::rect metal2 [apply $um [expr {$xg - 100}]] [apply $um $c1top] [apply $um [expr {$xg + 100}]] [apply $um [expr {$c1top + $gap + 200}]]
    coalt::layout::rect metal2 [apply $um [expr {$xg - 100}]] [apply $um $c1top] [apply $um [expr {$xtop + 100}]] [apply $um [expr {$c1top + 200}]]

    # the supply bus above s5 and MOP, and the top edge above it
    set vdd [expr {max($s5top, $mopupper) + 500}]
    set top [expr {$vdd + 1000}]
    set via [coalt::kit::rule via]

    # MOP's drain, source and body in Metal3 over MOP, each as wide as its pin;
    # drain and source reach pins of their own at the top edge
    foreach port {D S B} {
        set x [dict get $xmop $port]
        set half [expr {[dict get $wmop $port] / 2}]
        set cut [expr {max(200, 2 * $half - 100)}]
        set low [expr {$c1top + $gap + max(250, $cut / 2 + 100)}]
        set end [expr {$port eq "B" ? $vdd : $top - 500}]
        coalt::layout::patch via2 [apply $um $x] [apply $um $low] [apply $um $cut]
        coalt::layout::rect metal3 [apply $um [expr {$x - $half}]] [apply $um [expr {$low - $cut / 2 - 50}]] \
            [apply $um [expr {$x + $half}]] [apply $um [expr {$end + $cut / 2 + 50}]]
        if {$port ne "B"} {
            coalt::layout::patch via2 [apply $um $x] [apply $um $end] [apply $um $cut]
            coalt::layout::rect metal2 [apply $um [expr {$x - $half}]] [apply $um [expr {$end - max(360, $cut / 2 + 50)}]] \
                [apply $um [expr {$x + $half}]] [apply $um $top]
        }
    }
    set xd [dict get $xmop D]
    set xs [dict get $xmop S]

    # s5's pins up to the top edge, and c1's bottom plate up to the supply bus
    foreach port {A EN ENB VDD VSS} {
        set x [dict get $xs5 $port]
        coalt::layout::rect metal2 [apply $um [expr {$x - 100}]] [apply $um [expr {$s5top - 200}]] [apply $um [expr {$x + 100}]] [apply $um $top]
    }
    coalt::layout::rect metal2 [apply $um [expr {$xbot - 100}]] [apply $um [expr {$c1top - 200}]] [apply $um [expr {$xbot + 100}]] [apply $um [expr {$vdd + 150}]]
    set joins [list [dict get $xmop S] [dict get $xmop B] [dict get $xs5 VDD] $xbot]
    foreach x [lrange $joins 2 end] {
        coalt::layout::patch via2 [apply $um $x] [apply $um $vdd] $via
    }
    coalt::layout::rect metal3 [apply $um [expr {[tcl::mathfunc::min {*}$joins] - 150}]] [apply $um [expr {$vdd - 150}]] \
        [apply $um [expr {[tcl::mathfunc::max {*}$joins] + 150}]] [apply $um [expr {$vdd + 150}]]

    # ports at the top edge, in the order of the subcircuit; VDD also at MOP's source
    set index 1
    foreach {port x width} [list O2 [dict get $xs5 A] 200 SG [dict get $xs5 EN] 200 SGB [dict get $xs5 ENB] 200 \
            VY $xd [dict get $wmop D] VDD [dict get $xs5 VDD] 200 VDD $xs [dict get $wmop S] VSS [dict get $xs5 VSS] 200] {
        coalt::layout::pin $port metal2 $index [apply $um [expr {$x - $width / 2}]] [apply $um [expr {$top - 200}]] \
            [apply $um [expr {$x + $width / 2}]] [apply $um $top]
        if {$port ne "VDD" || $x == $xs} {
            incr index
        }
    }
    coalt::layout::write hold $folder [dict create coalt_command hold]

    # the subcircuit is the channel netlist's own
    set netlist [file join $here stim_channel.spice]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp {(?:^|\n)(\.subckt hold .*?\n\.ends hold)} $text -> subcircuit]} {
        error "hold.tcl: $netlist holds no subcircuit hold"
    }
    set channel [open [file join $folder hold.spice] w]
    puts $channel "* copied by design/stim_channel/hold.tcl from stim_channel.spice"
    puts $channel $subcircuit
    close $channel
}

hold::draw
