namespace eval coalt::capbank {}

proc coalt::capbank {name args} {
    set command coalt::capbank
    lassign [coalt::draw::begin $command $name $args {
        -dev "" -total "" -unit "" -dummy 1
    } {-dev -total -unit}] call options
    dict with options {}
    coalt::draw::rules via half pinpitch margin
    set plate [coalt::kit::mim_rule plate]
    set pad [coalt::kit::mim_rule topvia_pad]
    set bridge [coalt::kit::mim_rule topmetal_width]
    set link [coalt::kit::mim_rule link_width]
    set metalpad [coalt::kit::mim_rule metal_pad]

    # the steps below run in this frame and share its variables
    coalt::capbank::count
    coalt::capbank::plan
    coalt::capbank::draw_units
    coalt::capbank::draw_terminals

    set ports {TOP BOT}
    coalt::draw::ports $ports [dict create TOP $xpin BOT $xbot] $top
    return [coalt::draw::save $name $call $ports $lines [dict create coalt_command capbank \
        coalt_device ${-dev} coalt_grid "$allrows $allcolumns $dummy" coalt_units $units]]
}

# a step of coalt::capbank: the unit's size and capacitance, and the count of
# units, all checked before anything is drawn; runs in capbank's frame
proc coalt::capbank::count {} {
    uplevel 1 {
        set capacitor [coalt::kit::capacitor $command ${-dev}]
        lassign [coalt::capbank::unit $command ${-unit} $capacitor] w l
        if {[catch {coalt::spice::value ${-total}} total]} {
            return -code error "$command: -total ${-total} is not a capacitance (a SPICE number such as 4p)"
        }
        if {$total <= 0} {
            return -code error "$command: -total ${-total} must be above zero"
        }
        set dummy [coalt::options::count $command -dummy ${-dummy} 0]
        if {[catch {coalt::kit::mim_model ${-dev}} model]} {
            return -code error "$command: -dev ${-dev}: cannot read the kit's model: $model"
        }
        set each [coalt::capbank::each $model $w $l]
        set size "[coalt::spice::number $w]x[coalt::spice::number $l]"
        set femto [format %.2f [expr {$each * 1e15}]]

        # a total halfway between two counts takes the larger one
        set units [expr {int(floor($total / $each + 0.5 + 1e-9))}]
        if {$units < 1} {
            return -code error "$command: -total ${-total} gives no unit, because one $size unit\
                is $femto fF by the kit's model"
        }
        if {$units < 2} {
            return -code error "$command: -total ${-total} gives one $size unit of $femto fF, and a bank\
                needs at least two, because TOP leaves the array between two units"
        }
        set area [expr {$units * $w * $l}]
        set chip [dict get $capacitor chip_area_max]
        if {$area > $chip} {
            return -code error "$command: -total ${-total} needs $units units of $size, [format %.0f $area] um2\
                of MIM, over the kit's recommended MIM area per chip of $chip um2 (MIM.gR)"
        }
        lassign [coalt::capbank::grid $units] rows columns
    }
}

# a step of coalt::capbank: the pitch, the kind of every place and the place
# of TOP's island; runs in capbank's frame
proc coalt::capbank::plan {} {
    uplevel 1 {
        set frame [coalt::capbank::frame $w $l]

        # the gap holds TOP's Metal5 island between two plates, and keeps TOP and BOT apart in TopMetal1
        set gap [expr {max(2 * $plate + $pad + 2 * [coalt::kit::mim_rule metal5_space],
            2 * $frame + [coalt::kit::mim_rule topmetal_space])}]
        set xpitch [expr {$w + $gap}]
        set ypitch [expr {$l + $gap}]

        # places of the whole grid, units from the lower left and spares at the end of the top row
        set allrows [expr {$rows + 2 * $dummy}]
        set allcolumns [expr {$columns + 2 * $dummy}]
        set kinds {}
        for {set r 0} {$r < $allrows} {incr r} {
            for {set c 0} {$c < $allcolumns} {incr c} {
                set row [expr {$r - $dummy}]
                set column [expr {$c - $dummy}]
                set active [expr {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns
                    && $row * $columns + $column < $units}]
                dict set kinds [list $r $c] [expr {$active ? "unit" : "dummy"}]
            }
        }

        # TOP goes down between two units of the highest row that has two, near the middle
        set row [expr {($units - 2) / $columns}]
        set count [expr {min($columns, $units - $row * $columns)}]
        set column [expr {min($columns / 2 - 1, $count - 2)}]
        set island [list [expr {$row + $dummy}] [expr {$column + $dummy}]]
    }
}

# a step of coalt::capbank: every unit and dummy with its links to its
# neighbours, and its subcircuit line; runs in capbank's frame
proc coalt::capbank::draw_units {} {
    uplevel 1 {
        coalt::layout::reset
        set lines [list "* $units units of $femto fF by the kit's model,\
            [format %.2f [expr {$units * $each * 1e15}]] fF in all"]
        set value "w=[coalt::spice::number $w]u l=[coalt::spice::number $l]u"
        for {set r 0} {$r < $allrows} {incr r} {
            for {set c 0} {$c < $allcolumns} {incr c} {
                set x [expr {$plate + $c * $xpitch}]
                set y [expr {$plate + $r * $ypitch}]
                set kind [dict get $kinds [list $r $c]]
                coalt::layout::rect metal5 [expr {$x - $plate}] [expr {$y - $plate}] \
                    [expr {$x + $w + $plate}] [expr {$y + $l + $plate}]
                coalt::layout::rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]

                # Vmim covers the whole plate, and Magic writes its cuts 0.36 um
                # inside (MIM.d). TopMetal1 over bare MIM would count as unrelated
                # metal in Magic's own MIM.e check.
                coalt::layout::rect mimcc $x $y [expr {$x + $w}] [expr {$y + $l}]
                coalt::layout::rect metal6 [expr {$x - $frame}] [expr {$y - $frame}] \
                    [expr {$x + $w + $frame}] [expr {$y + $l + $frame}]
                if {$kind eq "unit"} {
                    lappend lines "XC${r}_$c TOP BOT ${-dev} $value"
                } else {
                    lappend lines "XD${r}_$c BOT BOT ${-dev} $value"
                }

                # Metal5 to the neighbours right and above, TopMetal1 where both
                # are of one net, and a TopVia1 on it where both are dummies
                foreach {dr dc} {0 1 1 0} {
                    set other [list [expr {$r + $dr}] [expr {$c + $dc}]]
                    if {![dict exists $kinds $other]} {
                        continue
                    }
                    set same [expr {[dict get $kinds $other] eq $kind}]
                    if {$dc} {
                        set cx [expr {$x + $w + $gap / 2.0}]
                        set cy [expr {$y + $l / 2.0}]
                    } else {
                        set cx [expr {$x + $w / 2.0}]
                        set cy [expr {$y + $l + $gap / 2.0}]
                    }
                    if {$dc && [list $r $c] eq $island} {
                        coalt::capbank::ends $x $y $w $l $gap $plate
                    } else {
                        coalt::capbank::across metal5 $dc $cx $cy [expr {$gap - 2 * $plate}] $link
                    }
                    if {$same} {
                        coalt::capbank::across metal6 $dc $cx $cy [expr {$gap - 2 * $frame}] $bridge
                    }
                    if {$same && $kind eq "dummy"} {
                        coalt::layout::patch via5 $cx $cy $pad
                    }
                }

                # a dummy with no dummy beside it is tied down on its right
                if {$kind eq "dummy" && ![coalt::capbank::paired $kinds $r $c]} {
                    set cx [expr {$x + $w + $gap / 2.0}]
                    set cy [expr {$y + $l / 2.0}]
                    set reach [expr {$cx + [coalt::kit::mim_rule topvia_cut] / 2.0
                        + [coalt::kit::mim_rule topvia_enclosure]}]
                    coalt::layout::rect metal6 [expr {$x + $w}] [expr {$cy - $bridge / 2.0}] \
                        $reach [expr {$cy + $bridge / 2.0}]
                    coalt::layout::rect metal5 [expr {$x + $w}] [expr {$cy - $link / 2.0}] \
                        [expr {$cx + $pad / 2.0}] [expr {$cy + $link / 2.0}]
                    coalt::layout::patch via5 $cx $cy $pad
                }
            }
        }
    }
}

# a step of coalt::capbank: TOP and BOT brought down to Metal2 and up to
# their pins at the top edge; runs in capbank's frame
proc coalt::capbank::draw_terminals {} {
    uplevel 1 {
        # TOP from TopMetal1 down to Metal2 on an island of Metal5
        lassign $island r c
        set xtop [expr {$plate + ($c + 1) * $xpitch - $gap / 2.0}]
        set ytop [expr {$plate + $r * $ypitch + $l / 2.0}]
        coalt::layout::patch metal5 $xtop $ytop $pad
        coalt::layout::patch via5 $xtop $ytop $pad
        coalt::capbank::stack $xtop $ytop $via $metalpad

        # BOT from a Metal5 tab above the top row, on the pin grid
        set c [expr {$c + 1}]
        set ymim [expr {$plate + ($allrows - 1) * $ypitch + $l}]
        set xbot [coalt::kit::snap [expr {$pinpitch * round(($plate + $c * $xpitch + $w / 2.0) / $pinpitch)}]]
        set ybot [expr {$ymim + [coalt::kit::mim_rule stack_offset]}]
        coalt::layout::rect metal5 [expr {$xbot - $metalpad / 2.0}] [expr {$ymim + $plate / 2.0}] \
            [expr {$xbot + $metalpad / 2.0}] [expr {$ybot + $metalpad / 2.0}]
        coalt::capbank::stack $xbot $ybot $via $metalpad

        # Metal2 risers to the pins at the top edge, TOP's with a jog onto the pin grid
        set jog [expr {[lindex [coalt::layout::bbox] 3] / 1000.0 + $margin}]
        set top [expr {$jog + $half + $margin}]
        set xpin [coalt::kit::snap [expr {$pinpitch * round($xtop / $pinpitch)}]]
        coalt::draw::riser $xtop $ytop [expr {$jog + $half}]
        coalt::layout::rect metal2 [expr {min($xtop, $xpin) - $half}] [expr {$jog - $half}] \
            [expr {max($xtop, $xpin) + $half}] [expr {$jog + $half}]
        coalt::draw::riser $xpin [expr {$jog - $half}] $top
        coalt::draw::riser $xbot $ybot $top
    }
}

proc coalt::capbank::unit {command text capacitor} {
    if {![regexp -nocase {^([^x]+)x([^x]+)$} $text -> w l] ||
            ![string is double -strict $w] || ![string is double -strict $l]} {
        return -code error "$command: -unit $text is not WxL in um (such as 8x8)"
    }
    if {[catch {limits $w $l $capacitor} sides]} {
        return -code error "$command: -unit $text: $sides"
    }
    return $sides
}

# W and L of one MIM in um, held to the kit's grid, side and area; returns them snapped
proc coalt::capbank::limits {w l capacitor} {
    set minimum [dict get $capacitor side_min]
    foreach side [list $w $l] {
        if {![coalt::kit::ongrid $side]} {
            return -code error "$side um is off the kit's 0.005 um grid"
        }
        if {$side < $minimum - 1e-9} {
            return -code error "$side um is under the kit's minimum MIM width of $minimum um (MIM.a)"
        }
    }
    set w [coalt::kit::snap $w]
    set l [coalt::kit::snap $l]
    set area [expr {$w * $l}]
    set shown [string trimright [string trimright [format %.4f $area] 0] .]
    if {$area < [dict get $capacitor area_min] - 1e-9} {
        return -code error "$shown um2 is under the kit's minimum MIM area of\
            [dict get $capacitor area_min] um2 (MIM.f)"
    }
    if {$area > [dict get $capacitor area_max] + 1e-9} {
        return -code error "$shown um2 is over the kit's maximum MIM area of\
            [dict get $capacitor area_max] um2 (MIM.g)"
    }
    return [list $w $l]
}

# TopMetal1 covers a MIM with a frame, wider on a narrow MIM to keep TopMetal1 1.64 um wide
proc coalt::capbank::frame {w l} {
    set bridge [coalt::kit::mim_rule topmetal_width]
    return [expr {max([coalt::kit::mim_rule frame], 0.005 * ceil(($bridge - min($w, $l)) / 0.01 - 1e-9))}]
}

# capacitance of one unit in F, as the model's C element computes it
proc coalt::capbank::each {model w l} {
    return [expr {[dict get $model area] * $w * $l + 2 * [dict get $model perimeter] * ($w + $l)}]
}

# Rows and columns with the fewest spare places, then the squarest, with no
# more rows than columns and at most twice as many columns as rows
proc coalt::capbank::grid {units} {
    set best {}
    for {set rows 1} {($rows - 1) * ($rows - 1) < $units} {incr rows} {
        set columns [expr {max($rows, ($units + $rows - 1) / $rows)}]
        if {$columns > 2 * $rows} {
            continue
        }
        set key [list [expr {$rows * $columns - $units}] [expr {$columns - $rows}]]
        if {$best eq "" || [lindex $key 0] < [lindex $best 0] ||
                ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1])} {
            set best [concat $key $rows $columns]
        }
    }
    return [lrange $best 2 3]
}

# whether a dummy has another dummy beside it
proc coalt::capbank::paired {kinds r c} {
    foreach {dr dc} {0 1 1 0 0 -1 -1 0} {
        set other [list [expr {$r + $dr}] [expr {$c + $dc}]]
        if {[dict exists $kinds $other] && [dict get $kinds $other] eq "dummy"} {
            return 1
        }
    }
    return 0
}

# a bar of WIDTH across a gap of LENGTH centred at X Y, along x when ALONGX
proc coalt::capbank::across {layer alongx x y length width} {
    if {$alongx} {
        coalt::layout::patch $layer $x $y $length $width
    } else {
        coalt::layout::patch $layer $x $y $width $length
    }
}

# Around TOP's island the two plates are joined by bars flush with their
# ends, which keeps a one-row bank in one piece of BOT
proc coalt::capbank::ends {x y w l gap plate} {
    set left [expr {$x + $w + $plate}]
    set right [expr {$x + $w + $gap - $plate}]
    set bar [expr {$plate / 2.0}]
    coalt::layout::rect metal5 $left [expr {$y - $plate}] $right [expr {$y - $plate + $bar}]
    coalt::layout::rect metal5 $left [expr {$y + $l + $plate - $bar}] $right [expr {$y + $l + $plate}]
}

# Via4, Via3 and Via2 stacked from Metal5 to Metal2, with pads for the area rules
proc coalt::capbank::stack {x y via pad} {
    foreach cut {via4 via3 via2} metal {metal4 metal3 metal2} {
        coalt::layout::patch $cut $x $y $via
        coalt::layout::patch $metal $x $y $pad
    }
}
