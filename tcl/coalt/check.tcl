namespace eval coalt::check {
    # Magic's layer names in a saved cell
    variable taps {
        p {psubdiff psubdiffcont hvpsubdiff hvpsubdiffcont}
        n {nsubdiff nsubdiffcont hvnsubdiff hvnsubdiffcont}
    }
    variable gates {
        n {nmos hvnmos}
        p {pmos hvpmos}
    }
    variable tapname {p p+ n n+}
}

# Run one layout check on a drawn cell. Every finding is printed on its own
# line, then PASS or FAIL; FAIL is also returned as an error, so a batch run
# stops with a non-zero status. A check that cannot run fails.
proc coalt::check {kind name args} {
    switch -- $kind {
        centroid -
        neighbours -
        ring {}
        default {
            return -code error "coalt::check: unknown check $kind (known: centroid, neighbours, ring)"
        }
    }
    if {[catch {coalt::check::$kind $name {*}$args} result]} {
        set findings [list "cannot run: $result"]
        set summary ""
    } else {
        lassign $result findings summary
    }
    foreach finding $findings {
        puts "$kind $name: $finding"
    }
    if {[llength $findings]} {
        puts "$kind $name: FAIL"
        return -code error "coalt::check $kind $name: FAIL, [llength $findings] findings"
    }
    puts "$kind $name: PASS$summary"
    return PASS
}

proc coalt::check::cellfile {name extension} {
    set path [file join [coalt::outdir] $name.$extension]
    if {![file readable $path]} {
        return -code error "no readable $name.$extension in [coalt::outdir]"
    }
    return $path
}

proc coalt::check::um {value} {
    return [format %.3f $value]
}

# Load the cell from its file, never from a copy already in memory
proc coalt::check::reload {name} {
    set layout [cellfile $name mag]
    magic::load coalt_scratch -silent
    if {$name in [magic::cellname list allcells]} {
        magic::cellname delete $name
    }
    magic::load [file rootname $layout] -silent
}

# Extract the cell from its file with Magic; returns the .ext path
proc coalt::check::extract {name} {
    set folder [file join [coalt::outdir] check]
    file mkdir $folder
    file delete -force [file join $folder $name.ext]
    reload $name
    magic::select top cell
    magic::extract path $folder
    magic::extract all
    magic::extract path .
    magic::load coalt_scratch -silent
    return [cellfile check/$name ext]
}

# Devices of a flat .ext file, each a dict of kind (mos, cap or res), model,
# position in um, and terminals; a transistor also has its body and gate.
# Every device line must be read, or the file fails with that line.
proc coalt::check::read_ext {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set scale ""
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^scale \S+ \S+ (\S+)$} $line -> scale]} {
            if {![string is double -strict $scale] || $scale <= 0} {
                return -code error "[file tail $path] line $number: unreadable scale"
            }
            continue
        }
        if {![string match "device *" $line]} {
            continue
        }
        if {$scale eq ""} {
            return -code error "[file tail $path] line $number: device before the scale line"
        }
        set names [lmap {all name} [regexp -all -inline {"([^"]*)"} $line] {set name}]
        set unread "[file tail $path] line $number: unreadable device line \"$line\""
        if {![regexp {^device (\S+) (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ } $line -> class model x y]} {
            return -code error $unread
        }
        set device [dict create model $model x [expr {$x * $scale / 100.0}] y [expr {$y * $scale / 100.0}]]
        switch -- $class {
            msubckt - mosfet - fet {
                if {[llength $names] != 4} {
                    return -code error $unread
                }
                lassign $names body gate first second
                dict set device kind mos
                dict set device body $body
                dict set device gate $gate
                dict set device terminals [list $first $second]
            }
            csubckt - cap {
                if {[llength $names] != 3} {
                    return -code error $unread
                }
                dict set device kind cap
                dict set device terminals [lrange $names 1 2]
            }
            rsubckt - resist {
                if {[llength $names] ni {3 4}} {
                    return -code error $unread
                }
                dict set device kind res
                dict set device terminals [lrange $names end-1 end]
            }
            default {
                return -code error $unread
            }
        }
        lappend devices $device
    }
    if {$scale eq ""} {
        return -code error "[file tail $path]: no scale line"
    }
    if {![llength $devices]} {
        return -code error "[file tail $path]: no devices in the cell"
    }
    return $devices
}

# the transistors among DEVICES
proc coalt::check::transistors {devices} {
    return [lmap device $devices {expr {[dict get $device kind] eq "mos" ? $device : [continue]}}]
}

# properties of a saved .mag file that coalt wrote
proc coalt::check::properties {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach {-> key value} [regexp -all -inline -line {^string (coalt_\S+) (.*)$} $text] {
        dict set result $key $value
    }
    return $result
}

# Units of each group in a coalt subcircuit: every transistor whose gate is
# not tied to its drain and source, counted by drain
proc coalt::check::read_subckt {path name} {
    lassign [coalt::spice::cards $path] cards
    set start [lsearch -nocase -regexp -index 1 $cards "^\\.subckt\\s+${name}(\\s|$)"]
    if {$start < 0} {
        return -code error "[file tail $path]: no subcircuit $name"
    }
    set counts {}
    foreach card [lrange $cards $start+1 end] {
        set text [lindex $card 1]
        if {[regexp -nocase {^\.ends} $text]} {
            break
        }
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_\S+)} $text -> drain gate source model]} {
            continue
        }
        if {$drain eq $gate && $gate eq $source} {
            continue
        }
        dict incr counts $drain
    }
    return $counts
}

# The column and row of each device on the array's grid
proc coalt::check::grid {devices} {
    set result {}
    foreach axis {x y} {
        set values [lsort -real -unique [lmap device $devices {dict get $device $axis}]]
        set pitch 0.0
        for {set i 1} {$i < [llength $values]} {incr i} {
            set step [expr {[lindex $values $i] - [lindex $values $i-1]}]
            if {$step > 0.001 && ($pitch == 0.0 || $step < $pitch)} {
                set pitch $step
            }
        }
        dict set result $axis [list [lindex $values 0] $pitch]
    }
    return $result
}

# row and column of a device on the grid of PITCHES, or "" off it
proc coalt::check::place {pitches device} {
    lassign [dict get $pitches x] x0 xpitch
    lassign [dict get $pitches y] y0 ypitch
    set column [expr {$xpitch > 0 ? ([dict get $device x] - $x0) / $xpitch : 0.0}]
    set row [expr {$ypitch > 0 ? ([dict get $device y] - $y0) / $ypitch : 0.0}]
    if {abs($column - round($column)) > 0.01 || abs($row - round($row)) > 0.01} {
        return ""
    }
    return [list [expr {round($row)}] [expr {round($column)}]]
}

# Findings of the centroid check on extracted DEVICES against the subcircuit's
# unit COUNTS. STEP is the routing grid in um.
proc coalt::check::centroid_judge {devices counts step} {
    set source [common_source $devices]
    if {$source eq ""} {
        return [list [list "no active units, only dummies"] ""]
    }
    set pitches [grid $devices]
    lassign [group_units $devices $counts $source $pitches] findings units occupied
    lassign [centroid_offsets $units $pitches $step] offsets worst
    lappend findings {*}$offsets {*}[symmetry $units] {*}[unit_counts $units $counts]
    foreach group [lsort [dict keys $units]] {
        lappend findings {*}[surrounded $group [dict get $units $group] $occupied]
    }

    lassign $worst excess group offset tolerance
    set summary " (worst group $group, [um $offset] um from the centre, tolerance [um $tolerance] um)"
    return [list $findings $summary]
}

# failing a group name, the common source is the diffusion net that most
# active units share; "" when there are only dummies
proc coalt::check::common_source {devices} {
    set shared {}
    foreach device $devices {
        lassign [dict get $device terminals] first second
        if {$first eq $second && $first eq [dict get $device gate]} {
            continue
        }
        foreach net [lsort -unique [list $first $second]] {
            dict incr shared $net
        }
    }
    if {![dict size $shared]} {
        return ""
    }
    return [lindex [lsort -stride 2 -index 1 -integer -decreasing $shared] 0]
}

# The active units by group, each as row, column, x and y, the places that
# hold a unit or a dummy, and a finding for each device off the grid
proc coalt::check::group_units {devices counts source pitches} {
    set findings {}
    set occupied {}
    set units {}
    foreach device $devices {
        set x [dict get $device x]
        set y [dict get $device y]
        set place [place $pitches $device]
        if {$place eq ""} {
            lappend findings "unit at ([um $x], [um $y]) is off the array's grid"
            continue
        }
        dict set occupied $place 1
        lassign [dict get $device terminals] first second
        if {$first eq $second && $first eq [dict get $device gate]} {
            continue
        }
        # the drain is the terminal that names a group of the subcircuit
        if {[dict exists $counts $first] && ![dict exists $counts $second]} {
            set group $first
        } elseif {[dict exists $counts $second] && ![dict exists $counts $first]} {
            set group $second
        } else {
            set group [expr {$first eq $source ? $second : $first}]
        }
        dict lappend units $group [list {*}$place $x $y]
    }
    return [list $findings $units $occupied]
}

# Findings of each group's centroid against the centre of the active units,
# and the group furthest over its best offset as {excess group offset tolerance}
proc coalt::check::centroid_offsets {units pitches step} {
    set xpitch [lindex [dict get $pitches x] 1]
    set ypitch [lindex [dict get $pitches y] 1]
    set all [concat {*}[dict values $units]]
    set rows [lsort -integer -unique [lmap unit $all {lindex $unit 0}]]
    set columns [lsort -integer -unique [lmap unit $all {lindex $unit 1}]]
    set xs [lsort -real [lmap unit $all {lindex $unit 2}]]
    set ys [lsort -real [lmap unit $all {lindex $unit 3}]]
    set xc [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set yc [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
    set evenx [expr {([lindex $columns end] - [lindex $columns 0] + 1) % 2 == 0}]
    set eveny [expr {([lindex $rows end] - [lindex $rows 0] + 1) % 2 == 0}]

    set findings {}
    set worst ""
    foreach group [lsort [dict keys $units]] {
        set members [dict get $units $group]
        set n [llength $members]
        set sx 0.0
        set sy 0.0
        foreach unit $members {
            set sx [expr {$sx + [lindex $unit 2]}]
            set sy [expr {$sy + [lindex $unit 3]}]
        }
        set offset [expr {hypot($sx / $n - $xc, $sy / $n - $yc)}]

        # an odd group cannot do better than half a pitch over n on each even axis
        set best 0.0
        if {$n % 2} {
            set best [expr {hypot($evenx * $xpitch / (2.0 * $n), $eveny * $ypitch / (2.0 * $n))}]
        }
        set tolerance [expr {$best + $step}]
        if {$offset > $tolerance + 1e-6} {
            lappend findings "$group centroid is [um $offset] um from the array centre,\
                over its tolerance of [um $tolerance] um"
        }
        set excess [expr {$offset - $best}]
        if {$worst eq "" || $excess > [lindex $worst 0] + 1e-9} {
            set worst [list $excess $group $offset $tolerance]
        }
    }
    return [list $findings $worst]
}

# Point symmetry through the array centre: a unit whose mirror image belongs
# to another group counts, and only the odd unit of an odd group may do so
proc coalt::check::symmetry {units} {
    set all [concat {*}[dict values $units]]
    set rows [lsort -integer -unique [lmap unit $all {lindex $unit 0}]]
    set columns [lsort -integer -unique [lmap unit $all {lindex $unit 1}]]
    set owner {}
    dict for {group members} $units {
        foreach unit $members {
            dict set owner [lrange $unit 0 1] $group
        }
    }
    set rowsum [expr {[lindex $rows 0] + [lindex $rows end]}]
    set columnsum [expr {[lindex $columns 0] + [lindex $columns end]}]
    set findings {}
    foreach group [lsort [dict keys $units]] {
        set members [dict get $units $group]
        set crossed 0
        foreach unit $members {
            lassign $unit row column
            set mirror [list [expr {$rowsum - $row}] [expr {$columnsum - $column}]]
            if {[dict exists $owner $mirror] && [dict get $owner $mirror] ne $group} {
                incr crossed
            }
        }
        set allowed [expr {[llength $members] % 2}]
        if {$crossed > $allowed} {
            lappend findings "$group has $crossed units whose mirror image through the array\
                centre belongs to another group, over the $allowed allowed"
        }
    }
    return $findings
}

# unit counts by group against the subcircuit
proc coalt::check::unit_counts {units counts} {
    set findings {}
    foreach group [lsort -unique [concat [dict keys $units] [dict keys $counts]]] {
        set drawn [expr {[dict exists $units $group] ? [llength [dict get $units $group]] : 0}]
        set listed [expr {[dict exists $counts $group] ? [dict get $counts $group] : 0}]
        if {$drawn != $listed} {
            lappend findings "$group has $drawn units drawn and $listed in the subcircuit"
        }
    }
    return $findings
}

# every active unit needs a unit or a dummy on all eight sides; UNITS are
# lists that begin with row and column, OCCUPIED holds every drawn place
proc coalt::check::surrounded {group units occupied} {
    set findings {}
    foreach unit $units {
        lassign $unit row column
        foreach dr {-1 0 1} {
            foreach dc {-1 0 1} {
                set place [list [expr {$row + $dr}] [expr {$column + $dc}]]
                if {($dr || $dc) && ![dict exists $occupied $place]} {
                    lappend findings "$group unit at row $row column $column has no unit\
                        or dummy at row [lindex $place 0] column [lindex $place 1]"
                }
            }
        }
    }
    return $findings
}

# a device with both diffusions, or both plates, on one net
proc coalt::check::onenet {device} {
    lassign [dict get $device terminals] first second
    return [expr {$first eq $second}]
}

# a dummy of an array or bank: every terminal, the gate too, on one net
proc coalt::check::idle {device} {
    return [expr {[onenet $device] &&
        ([dict get $device kind] ne "mos" || [dict get $device gate] eq [lindex [dict get $device terminals] 0])}]
}

# Findings of the neighbour rule. DEVICES are the units of an array, bank or
# pair: each active unit has a unit or a dummy on each of its eight places.
proc coalt::check::neighbours_judge {devices} {
    set findings {}
    set pitches [grid $devices]
    set occupied {}
    set active {}
    set dummies 0
    foreach device $devices {
        set place [place $pitches $device]
        if {$place eq ""} {
            lappend findings "unit at ([um [dict get $device x]], [um [dict get $device y]]) is off\
                the array's grid"
            continue
        }
        dict set occupied $place 1
        if {[idle $device]} {
            incr dummies
            continue
        }
        dict lappend active [dict get $device terminals] $place
    }

    # a group is named by its terminal that the active units do not all share
    set shared {}
    foreach terminals [dict keys $active] {
        foreach net [lsort -unique $terminals] {
            dict incr shared $net
        }
    }
    set common [lindex [lsort -stride 2 -index 1 -integer -decreasing $shared] 0]
    set groups {}
    dict for {terminals places} $active {
        lassign $terminals first second
        dict lappend groups [expr {$first eq $common ? $second : $first}] {*}$places
    }
    set active $groups
    if {![dict size $active]} {
        return [list [list "no active units, only dummies"] ""]
    }
    set count 0
    foreach group [lsort [dict keys $active]] {
        incr count [llength [dict get $active $group]]
        lappend findings {*}[surrounded $group [dict get $active $group] $occupied]
    }
    return [list $findings " ($count active units and $dummies dummies, each active unit surrounded)"]
}

# Findings of a transmission gate's rule: along its row, the unit beside each
# pass device is its compensation device.
proc coalt::check::compensated_judge {devices} {
    set findings {}
    set rows {}
    foreach device $devices {
        dict lappend rows [format %.3f [dict get $device y]] $device
    }
    set count 0
    dict for {y row} $rows {
        set row [lsort -real -command {apply {{a b} {
            expr {[dict get $a x] < [dict get $b x] ? -1 : [dict get $a x] > [dict get $b x]}
        }}} $row]
        foreach device $row next [lrange $row 1 end] {
            if {[onenet $device]} {
                continue
            }
            incr count
            if {$next eq "" || ![onenet $next] || [dict get $next model] ne [dict get $device model]} {
                lappend findings "[dict get $device model] at ([um [dict get $device x]], [um $y])\
                    has no compensation device beside it"
            }
        }
    }
    if {!$count} {
        return [list [list "no pass devices"] ""]
    }
    return [list $findings " ($count pass devices, each with its compensation device)"]
}

# whether a cell that coalt drew was drawn with dummies
proc coalt::check::dummied {properties} {
    switch -- [dict get $properties coalt_command] {
        tgate {
            return [expr {[dict exists $properties coalt_dummy] && [dict get $properties coalt_dummy] ne "none"}]
        }
        mirror - pair - capbank {
            return [expr {[dict exists $properties coalt_grid] && [lindex [dict get $properties coalt_grid] 2] > 0}]
        }
    }
    return 0
}

# The neighbour rule on a block: every cell that it places, at any depth, and
# that was drawn with dummies is judged as it would be alone
proc coalt::check::placed_neighbours {name} {
    set findings {}
    set judged {}
    set queue [list $name]
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        set channel [open [cellfile $cell mag]]
        set text [read $channel]
        close $channel
        foreach {-> child} [regexp -all -inline -line {^use (\S+) \S+} $text] {
            if {[dict exists $seen $child]} {
                continue
            }
            dict set seen $child 1
            set properties [properties [cellfile $child mag]]
            if {![dict exists $properties coalt_command]} {
                continue
            }
            if {[dummied $properties]} {
                lassign [neighbours $child] found
                lappend findings {*}[lmap finding $found {string cat "$child: " $finding}]
                lappend judged $child
            } elseif {[dict get $properties coalt_command] in {block hold} &&
                    ![dict exists $properties coalt_device]} {
                lappend queue $child
            }
        }
    }
    if {![llength $judged]} {
        return -code error "$name places no cell drawn with dummies"
    }
    return [list $findings " ([join [lsort $judged] {, }] judged, each as drawn alone)"]
}

proc coalt::check::neighbours {name args} {
    if {[llength $args]} {
        return -code error "coalt::check neighbours takes no options"
    }
    set properties [properties [cellfile $name mag]]
    if {![dict exists $properties coalt_command]} {
        return -code error "$name.mag was not drawn by a coalt command"
    }
    if {[dict get $properties coalt_command] in {block hold} && ![dict exists $properties coalt_device]} {
        return [placed_neighbours $name]
    }
    set devices [read_ext [extract $name]]
    switch -- [dict get $properties coalt_command] {
        tgate {
            return [compensated_judge [transistors $devices]]
        }
        capbank {
            return [neighbours_judge [lmap device $devices {
                expr {[dict get $device kind] eq "cap" ? $device : [continue]}}]]
        }
        mirror - pair {
            return [neighbours_judge [transistors $devices]]
        }
        default {
            return -code error "$name is drawn by coalt::[dict get $properties coalt_command],\
                which places no dummies"
        }
    }
}

proc coalt::check::centroid {name args} {
    if {[llength $args]} {
        return -code error "coalt::check centroid takes no options"
    }
    set devices [transistors [read_ext [extract $name]]]
    if {![llength $devices]} {
        return -code error "no transistors in the cell"
    }
    set counts [read_subckt [cellfile $name spice] $name]
    return [centroid_judge $devices $counts [coalt::kit::rule pin_pitch]]
}

# Rectangles of a saved .mag file by layer, in um
proc coalt::check::read_mag {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        return -code error "[file tail $path] is not a Magic cell"
    }
    set unit 0.01
    set layer ""
    set layers {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            if {$layer ni {checkpaint labels properties}} {
                dict lappend layers $layer [lmap value [list $a $b $c $d] {expr {$value * $unit}}]
            }
        } elseif {[string match "use *" $line]} {
            return -code error "[file tail $path] still holds subcells"
        }
    }
    return $layers
}

# Target rectangles that can be reached from outside all barriers without
# crossing one; rectangles in um, compared on the 5 nm grid
proc coalt::check::reachable {barriers targets} {
    set rects [concat $barriers $targets]
    if {![llength $rects]} {
        return {}
    }
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign [lmap value $rect {expr {round($value * 200)}}] a b c d
        lappend xs $a $c
        lappend ys $b $d
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set i 0
    foreach x $xs {
        set xindex($x) $i
        incr i
    }
    set j 0
    foreach y $ys {
        set yindex($y) $j
        incr j
    }
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    foreach rect $barriers {
        lassign [lmap value $rect {expr {round($value * 200)}}] a b c d
        for {set i $xindex($a)} {$i < $xindex($c)} {incr i} {
            for {set j $yindex($b)} {$j < $yindex($d)} {incr j} {
                set blocked($i,$j) 1
            }
        }
    }

    # flood from the border cells, which lie outside every rectangle
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend queue $i 0 $i [expr {$ny - 1}]
    }
    for {set j 0} {$j < $ny} {incr j} {
        lappend queue 0 $j [expr {$nx - 1}] $j
    }
    while {[llength $queue]} {
        set next {}
        foreach {i j} $queue {
            if {$i < 0 || $j < 0 || $i >= $nx || $j >= $ny ||
                [info exists blocked($i,$j)] || [info exists seen($i,$j)]} {
                continue
            }
            set seen($i,$j) 1
            lappend next [expr {$i + 1}] $j [expr {$i - 1}] $j $i [expr {$j + 1}] $i [expr {$j - 1}]
        }
        set queue $next
    }

    set reached {}
    foreach rect $targets {
        lassign [lmap value $rect {expr {round($value * 200)}}] a b c d
        set hit 0
        for {set i $xindex($a)} {$i < $xindex($c) && !$hit} {incr i} {
            for {set j $yindex($b)} {$j < $yindex($d)} {incr j} {
                if {[info exists seen($i,$j)]} {
                    set hit 1
                    break
                }
            }
        }
        if {$hit} {
            lappend reached $rect
        }
    }
    return $reached
}

# Findings of the ring check. LAYERS are the flattened rectangles by layer,
# DEVICES the extracted transistors, RAILS the net each tap kind must be on.
proc coalt::check::ring_judge {layers devices rails} {
    variable taps
    variable gates
    variable tapname
    set findings {}
    set count 0
    foreach kind {n p} {
        set barrier [expr {$kind eq "n" ? "p" : "n"}]
        set tap {}
        foreach layer [dict get $taps $barrier] {
            if {[dict exists $layers $layer]} {
                lappend tap {*}[dict get $layers $layer]
            }
        }
        set channel {}
        foreach layer [dict get $gates $kind] {
            if {[dict exists $layers $layer]} {
                lappend channel {*}[dict get $layers $layer]
            }
        }
        incr count [llength $channel]
        foreach rect [reachable $tap $channel] {
            lassign $rect a b
            lappend findings "${kind}MOS gate at ([um $a], [um $b]) can be reached from outside\
                its ring without crossing [dict get $tapname $barrier] tap"
        }
    }
    if {!$count} {
        if {[llength [transistors $devices]]} {
            return -code error "transistors extracted, but no gate drawn"
        }
        return [list $findings " (no transistors, [llength $devices] other devices)"]
    }

    # the body of every transistor is the net of the ring around it
    foreach device $devices {
        set model [dict get $device model]
        if {[string match *nmos* $model]} {
            set rail [dict get $rails psub]
        } elseif {[string match *pmos* $model]} {
            set rail [dict get $rails nwell]
        } else {
            continue
        }
        if {[dict get $device body] ne $rail} {
            lappend findings "$model at ([um [dict get $device x]], [um [dict get $device y]])\
                has its body on [dict get $device body], not on the rail $rail"
        }
    }
    return [list $findings " ([llength [transistors $devices]] transistors inside their rings)"]
}

# Rails of a cell's rings from its subcircuit: a block's p+ rings are on VSS
# and its n+ rings on VDD; a library cell's on B, or on VSS and VDD where its
# subcircuit has no B
proc coalt::check::rails {name} {
    set path [cellfile $name spice]
    lassign [coalt::spice::cards $path] cards
    set card [lsearch -inline -nocase -regexp -index 1 $cards "^\\.subckt\\s+$name\\s"]
    if {$card eq ""} {
        return -code error "[file tail $path] holds no subcircuit $name"
    }
    set ports [lmap port [lrange [lindex $card 1] 2 end] {string toupper $port}]
    set properties [properties [cellfile $name mag]]
    set block [expr {[dict exists $properties coalt_command] && [dict get $properties coalt_command] eq "block"}]
    if {!$block && "B" in $ports} {
        return [dict create psub B nwell B]
    }
    if {"VSS" in $ports || "VDD" in $ports} {
        return [dict create psub VSS nwell VDD]
    }
    return -code error "the subcircuit $name has no port B, VSS or VDD to take its rails from"
}

proc coalt::check::ring {name args} {
    set rails ""
    if {[llength $args]} {
        set rails [coalt::options::parse "coalt::check ring" {-psub B -nwell B} {} $args]
        set rails [dict create psub [dict get $rails -psub] nwell [dict get $rails -nwell]]
    }

    # A block's transistors sit in its subcells, so the cell is flattened
    # before it is extracted. Only the top cell's labels are kept, because the
    # subcells' B labels would compete with the rail names.
    set folder [file join [coalt::outdir] check]
    file mkdir $folder
    set flat coalt_flat_$name
    file delete -force [file join $folder $flat.ext]
    magic::load coalt_scratch -silent
    if {$flat in [magic::cellname list allcells]} {
        magic::cellname delete $flat
    }
    reload $name
    magic::flatten -dotoplabels $flat
    magic::load $flat -silent
    magic::select top cell
    magic::extract path $folder
    magic::extract all
    magic::extract path .
    magic::save [file join $folder $flat]
    magic::load coalt_scratch -silent
    magic::cellname delete $flat
    set devices [read_ext [cellfile check/$flat ext]]
    if {$rails eq "" && [llength [transistors $devices]]} {
        set rails [rails $name]
    }
    return [ring_judge [read_mag [file join $folder $flat.mag]] $devices $rails]
}
