namespace eval coalt::layout {
    # shapes are kept in nm until the cell is painted
    variable shapes {}
    variable labels {}
    variable uses {}

    # Magic composes some layers when they overlap, so wells and diffusion
    # go down before gates, and contacts before the metal above them.
    variable order {
        nwell
        hvndiff hvpdiff hvpsd hvnsd
        hvnfet hvpfet
        poly
        hvndc hvpdc hvpsc hvnsc pc
        metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5
        mimcap mimcc metal6
    }
}

proc coalt::layout::reset {} {
    variable shapes {}
    variable labels {}
    variable uses {}
}

proc coalt::layout::nm {value} {
    return [expr {5 * round($value / 0.005)}]
}

# rectangle in um, corners in any order
proc coalt::layout::rect {layer x1 y1 x2 y2} {
    variable shapes
    variable order
    if {$layer ni $order} {
        return -code error "coalt::layout: no paint order for layer $layer"
    }
    set a [nm [expr {min($x1, $x2)}]]
    set b [nm [expr {min($y1, $y2)}]]
    set c [nm [expr {max($x1, $x2)}]]
    set d [nm [expr {max($y1, $y2)}]]
    if {$c <= $a || $d <= $b} {
        return -code error "coalt::layout: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    lappend shapes [list $layer $a $b $c $d]
}

# centred square or rectangle. The lower left corner is snapped and the size
# added to it, because a centre off the grid would otherwise round both edges
# inwards and leave a via too small for Magic to write a cut into the GDS.
proc coalt::layout::patch {layer x y width {height ""}} {
    if {$height eq ""} {
        set height $width
    }
    set left [expr {[nm [expr {$x - $width / 2.0}]] / 1000.0}]
    set bottom [expr {[nm [expr {$y - $height / 2.0}]] / 1000.0}]
    rect $layer $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]
}

proc coalt::layout::pin {name layer index x1 y1 x2 y2} {
    variable labels
    lappend labels [list $name $layer $index \
        [nm [expr {min($x1, $x2)}]] [nm [expr {min($y1, $y2)}]] \
        [nm [expr {max($x1, $x2)}]] [nm [expr {max($y1, $y2)}]]]
}

# a subcell placed by Magic's transform: x' = a x + b y + c, y' = d x + e y + f,
# with c and f in nm on the 10 nm grid. Its .mag is in SOURCE, by default the
# folder that the cell is written to.
proc coalt::layout::use {cell instance a b c d e f {source ""}} {
    variable uses
    if {$c % 10 || $f % 10} {
        return -code error "coalt::layout: $instance is placed off the 10 nm grid"
    }
    lappend uses [list $cell $instance $a $b $c $d $e $f $source]
}

proc coalt::layout::bbox {} {
    variable shapes
    if {![llength $shapes]} {
        return -code error "coalt::layout: nothing drawn"
    }
    lassign [lrange [lindex $shapes 0] 1 end] left bottom right top
    foreach shape $shapes {
        lassign $shape layer a b c d
        set left [expr {min($left, $a)}]
        set bottom [expr {min($bottom, $b)}]
        set right [expr {max($right, $c)}]
        set top [expr {max($top, $d)}]
    }
    return [list $left $bottom $right $top]
}

proc coalt::layout::shapes {{layer ""}} {
    variable shapes
    if {$layer eq ""} {
        return $shapes
    }
    return [lsearch -all -inline -index 0 $shapes $layer]
}

proc coalt::layout::um {value} {
    return [format %.3fum [expr {$value / 1000.0}]]
}

# paint everything into a fresh cell and save it as FOLDER/CELL.mag
proc coalt::layout::write {cell folder {properties {}}} {
    variable shapes
    variable labels
    variable order
    if {[info commands ::magic::paint] eq ""} {
        return -code error "coalt: cells are drawn inside Magic; paint is not available here"
    }

    # start from an empty cell even if one of this name is loaded. A cell read
    # back from its file by path (as the checks do) carries the path as its
    # name, and Magic then refuses to save the new cell under that path.
    magic::load coalt_scratch -silent
    set path [file join $folder $cell]
    foreach old [lsort -unique [list $cell $path [file normalize $path]]] {
        if {$old in [magic::cellname list allcells]} {
            magic::cellname delete $old
        }
    }
    file delete -force $path.mag
    magic::cellname create $cell
    magic::load $cell -silent
    magic::box values 0 0 0 0

    foreach layer $order {
        foreach shape [lsearch -all -inline -index 0 $shapes $layer] {
            lassign $shape layer a b c d
            magic::box values [um $a] [um $b] [um $c] [um $d]
            magic::paint $layer
        }
    }
    foreach label $labels {
        lassign $label name layer index a b c d
        magic::box values [um $a] [um $b] [um $c] [um $d]
        magic::label $name c $layer
        magic::port make $index
    }
    dict for {key value} $properties {
        magic::property $key $value
    }
    magic::select clear
    magic::save $path
    magic::load coalt_scratch -silent
    if {![file exists $path.mag]} {
        return -code error "coalt: Magic did not save $cell in $folder"
    }
    variable uses
    if {[llength $uses]} {
        insert_uses $path.mag $folder $uses

        # the copy in memory has no subcells, so the next load reads the file
        magic::cellname delete $cell
    }
    return $cell
}

# the header fields of a saved cell: nm per unit, timestamp and bounding box
# in its own units, a subcell counted by its box under its transform
proc coalt::layout::header {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set unit 10.0
    set stamp 0
    set box {}
    set layer ""
    set transform ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {10.0 * $numerator / $denominator}]
        } elseif {$stamp == 0 && [regexp {^timestamp (\d+)$} $line -> stamp]} {
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[regexp {^transform (.*)$} $line -> transform]} {
        } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            lassign $transform ta tb tc td te tf
            set xs [list [expr {$ta * $a + $tb * $b + $tc}] [expr {$ta * $c + $tb * $d + $tc}]]
            set ys [list [expr {$td * $a + $te * $b + $tf}] [expr {$td * $c + $te * $d + $tf}]]
            set box [grow $box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
        } elseif {$layer ni {checkpaint labels properties} &&
                [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            set box [grow $box [list $a $b $c $d]]
        }
    }
    return [list $unit $stamp $box]
}

proc coalt::layout::grow {box rect} {
    if {![llength $box]} {
        return $rect
    }
    lassign $box a b c d
    lassign $rect e f g h
    return [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
}

# Magic's own getcell would place each subcell by its corners, so the use
# lines are written into the saved file with their transforms.
proc coalt::layout::insert_uses {path folder uses} {
    lassign [header $path] unit
    set text ""
    foreach use $uses {
        lassign $use child instance a b c d e f source
        if {$source eq ""} {
            set source $folder
        }
        lassign [header [file join $source $child.mag]] childunit stamp box
        set box [lmap value $box {expr {round($value * $childunit / $unit)}}]
        append text "use $child $instance\ntimestamp $stamp\n"
        append text "transform $a $b [expr {round($c / $unit)}] $d $e [expr {round($f / $unit)}]\n"
        append text "box [join $box]\n"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set at [lsearch -regexp $lines {^<< (labels|properties|end) >>$}]
    set lines [linsert $lines $at {*}[split [string trimright $text \n] \n]]
    set channel [open $path.part w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
}
