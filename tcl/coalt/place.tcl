namespace eval coalt::place {}

# Shapes for COUNT units, best first. A centroid array has no more rows than
# columns and at most twice as many columns as rows; of those, the fewest spare
# places first, then the squarest. Up to two columns more than the fewest that
# fit are offered too, for lists whose odd groups need more room near the
# centre. The other patterns are one row.
proc coalt::place::shapes {pattern count singles} {
    if {$pattern in {row abab}} {
        return [list [list 1 $count]]
    }
    if {$pattern ne "centroid"} {
        set columns $count
        while {![fits 1 $columns $count $singles]} {
            incr columns
        }
        return [list [list 1 $columns]]
    }
    set scored {}
    for {set rows 1} {$rows <= $count} {incr rows} {
        set columns [expr {($count + $rows - 1) / $rows}]
        if {$columns < $rows} {
            break
        }
        while {![fits $rows $columns $count $singles]} {
            incr columns
        }
        for {set extra 0} {$extra <= 2} {incr extra} {
            set wide [expr {$columns + $extra}]
            if {$wide > 2 * $rows} {
                continue
            }
            lappend scored [list [expr {$rows * $wide - $count}] [expr {$wide - $rows}] $rows $wide]
        }
    }
    set order [lsort -integer -index 1 $scored]
    set order [lsort -integer -index 0 $order]
    return [lmap item $order {lrange $item 2 3}]
}

proc coalt::place::shape {pattern count singles} {
    return [lindex [shapes $pattern $count $singles] 0]
}

proc coalt::place::fits {rows columns count singles} {
    set places [expr {$rows * $columns}]
    return [expr {$places >= $count + [spares $places $singles]}]
}

# An odd array has a centre place that no pair can use, and an odd number
# of single units leaves one place of a pair empty.
proc coalt::place::spares {places singles} {
    if {$places % 2} {
        return [expr {$singles % 2 ? 0 : 1}]
    }
    return [expr {$singles % 2}]
}

# Places paired by a half turn about the array centre, nearest first.
proc coalt::place::pairs {rows columns} {
    set seen {}
    set list {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mate [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
            if {[dict exists $seen $mate]} {
                continue
            }
            dict set seen [list $r $c] 1
            set dr [expr {$r - ($rows - 1) / 2.0}]
            set dc [expr {$c - ($columns - 1) / 2.0}]
            lappend list [list [expr {$dr * $dr + $dc * $dc}] $r $c {*}$mate]
        }
    }
    set order {}
    foreach item [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $list]]] {
        lassign $item distance r c mr mc
        lappend order [list [list $r $c] [list $mr $mc]]
    }
    return $order
}

# Assign groups to places. GROUPS is a list of {net count}; the result is
# {rows columns places}, with places a dict from {row column} to net and spare
# places left out. A centroid placement is tried on each shape in turn until
# one meets coalt::check centroid for units at PITCH {x y} and a routing grid
# of STEP, all in um.
proc coalt::place::assign {pattern groups {pitch {1.0 1.0}} {step 0.0}} {
    set count 0
    set singles {}
    foreach group $groups {
        lassign $group net units
        incr count $units
        if {$units % 2} {
            lappend singles $group
        }
    }
    set shapes [shapes $pattern $count [llength $singles]]

    switch -- $pattern {
        row {
            return [list {*}[lindex $shapes 0] [sequence $groups]]
        }
        abab {
            return [list {*}[lindex $shapes 0] [roundrobin $groups]]
        }
    }

    # the odd units of the smallest groups go nearest the centre
    set singles [lsort -integer -index 1 $singles]
    foreach shape $shapes {
        set places [centred {*}$shape $groups $singles]
        if {![llength [lindex [judge {*}$shape $places $groups $pitch $step] 0]]} {
            return [list {*}$shape $places]
        }
    }

    # one row cannot centre more than two odd groups, and an interdigitated
    # row is drawn all the same
    if {$pattern eq "interdigit"} {
        return [list {*}[lindex $shapes 0] [centred {*}[lindex $shapes 0] $groups $singles]]
    }
    return -code error "coalt::place: no centroid placement on the grid meets the centroid check"
}

# Places by half-turn pairs: odd units first, nearest the centre, then
# whole pairs of each group
proc coalt::place::centred {rows columns groups singles} {
    set pairs [pairs $rows $columns]
    set places {}

    # odd units take the centre place, if there is one, then share the
    # nearest pairs two groups to a pair
    set singles [lmap group $singles {lindex $group 0}]
    if {[llength $pairs] && [lindex $pairs 0 0] eq [lindex $pairs 0 1]} {
        set centre [lindex $pairs 0 0]
        set pairs [lrange $pairs 1 end]
        if {[llength $singles] % 2} {
            dict set places $centre [lindex $singles 0]
            set singles [lrange $singles 1 end]
        }
    }
    foreach {first second} $singles {
        lassign [lindex $pairs 0] a b
        set pairs [lrange $pairs 1 end]
        dict set places $a $first
        if {$second ne ""} {
            dict set places $b $second
        }
    }

    # the rest by pairs; next goes the group with the largest fraction of its
    # pairs still to place, the smaller group first on a tie
    set need {}
    foreach group $groups {
        lassign $group net units
        dict set need $net [list [expr {$units / 2}] [expr {$units / 2}]]
    }
    foreach pair $pairs {
        set pick ""
        set pickshare -1
        set picksize 0
        foreach group $groups {
            set net [lindex $group 0]
            lassign [dict get $need $net] left total
            if {$left == 0} {
                continue
            }
            set share [expr {double($left) / $total}]
            if {$share > $pickshare + 1e-12 ||
                (abs($share - $pickshare) < 1e-12 && $total < $picksize)} {
                set pick $net
                set pickshare $share
                set picksize $total
            }
        }
        if {$pick eq ""} {
            break
        }
        lassign $pair a b
        dict set places $a $pick
        dict set places $b $pick
        lassign [dict get $need $pick] left total
        dict set need $pick [list [expr {$left - 1}] $total]
    }
    dict for {net state} $need {
        if {[lindex $state 0] > 0} {
            return -code error "coalt::place: no room left for $net"
        }
    }
    return $places
}

# The centroid check's findings on a placement, with a ring of dummies
# around the grid and every spare place a dummy, as the mirror draws them
proc coalt::place::judge {rows columns places groups pitch step} {
    lassign $pitch xpitch ypitch
    set devices {}
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set place [list $r $c]
            if {[dict exists $places $place]} {
                set net [dict get $places $place]
                set terminals [list $net S]
                set gate G
            } else {
                set terminals {S S}
                set gate S
            }
            lappend devices [dict create model unit x [expr {$c * $xpitch}] y [expr {$r * $ypitch}] \
                body B gate $gate terminals $terminals]
        }
    }
    set counts {}
    foreach group $groups {
        dict set counts {*}$group
    }
    return [coalt::check::centroid_judge $devices $counts $step]
}

proc coalt::place::sequence {groups} {
    set places {}
    set c 0
    foreach group $groups {
        lassign $group net units
        for {set i 0} {$i < $units} {incr i} {
            dict set places [list 0 $c] $net
            incr c
        }
    }
    return $places
}

proc coalt::place::roundrobin {groups} {
    set left {}
    foreach group $groups {
        dict set left {*}$group
    }
    set places {}
    set c 0
    while {[dict size $left]} {
        foreach net [dict keys $left] {
            dict set places [list 0 $c] $net
            incr c
            dict incr left $net -1
            if {[dict get $left $net] == 0} {
                dict unset left $net
            }
        }
    }
    return $places
}
