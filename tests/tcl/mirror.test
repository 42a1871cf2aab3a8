package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set good {-dev sg13_hv_nmos -w 4 -l 2 -ratio {1 2 4 8 16} -pattern centroid -dummy 1 -ring psub}

proc badcall {args} {
    lassign [refused coalt::mirror bad {*}$args] failed message left
    return [list $failed [expr {$left eq ""}] $message]
}

test layout-patch-offgrid {a via centred off the 5 nm grid keeps its full size} -body {
    coalt::layout::reset
    coalt::layout::patch via1 56.66 8.8325 0.20
    coalt::layout::patch via1 56.66 8.8375 0.20
    set sizes [lmap shape [coalt::layout::shapes via1] {
        lassign $shape layer a b c d
        list [expr {$c - $a}] [expr {$d - $b}]
    }]
    coalt::layout::reset
    set sizes
} -result {{200 200} {200 200}}

test mirror-ring-none-grid {without a ring the cell still starts at 0 0 and its pins sit on the 0.48 um grid} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror bare -dev sg13_hv_nmos -w 2 -l 1 -ratio {1 2} -ring none
    coalt::outdir ""
    set xs {}
    set ys {}
    dict for {layer rects} [coalt::check::read_mag [file join $folder bare.mag]] {
        foreach rect $rects {
            lassign $rect a b c d
            lappend xs $a $c
            lappend ys $b $d
        }
    }
    set channel [open [file join $folder bare.mag]]
    set steps {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^rlabel \S+ (-?\d+) \S+ (-?\d+) } $line -> left right]} {
            set centre [expr {($left + $right) / 200.0}]
            lappend steps [expr {abs($centre / 0.48 - round($centre / 0.48)) < 1e-6}]
        }
    }
    close $channel
    list [format %.3f [tcl::mathfunc::min {*}$xs]] [format %.3f [tcl::mathfunc::min {*}$ys]] [lsort -unique $steps] [llength $steps]
} -result {0.000 0.000 1 7}

# bad calls: each names its option and writes nothing

test mirror-dev-unknown {a device that is not in the library} -body {
    badcall -dev nokit -w 4 -l 2 -ratio {1 2}
} -match glob -result {1 1 {coalt::mirror: -dev nokit is not a device*}}

test mirror-l-under {L just under the kit's 0.45 um} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 0.44 -ratio {1 2}
} -match glob -result {1 1 {*-l 0.44 is under the kit's minimum length of 0.45 um}}

test mirror-l-at {L at the kit's minimum is drawn} -body {
    lassign [refused coalt::mirror ok -dev sg13_hv_nmos -w 4 -l 0.45 -ratio {1 2}] failed message left
    list $failed $left
} -result {0 {ok.mag ok.spice}}

test mirror-w-under-kit {W just under the kit's 0.15 um} -body {
    badcall -dev sg13_hv_pmos -w 0.145 -l 1 -ratio {1 2}
} -match glob -result {1 1 {*-w 0.145 is under the kit's minimum width of 0.15 um}}

test mirror-w-under-unit {W just under one contact and its enclosure} -body {
    badcall -dev sg13_hv_nmos -w 0.295 -l 1 -ratio {1 2}
} -match glob -result {1 1 {*-w 0.295 is under the smallest unit width*0.3 um}}

test mirror-w-at-unit {W at the smallest unit width is drawn} -body {
    lassign [refused coalt::mirror ok -dev sg13_hv_pmos -w 0.3 -l 1 -ratio {1 2}] failed message left
    list $failed $left
} -result {0 {ok.mag ok.spice}}

test mirror-w-offgrid {W off the 5 nm grid} -body {
    badcall -dev sg13_hv_nmos -w 4.001 -l 1 -ratio {1 2}
} -match glob -result {1 1 {*-w 4.001 is off the kit's 0.005 um grid}}

test mirror-w-text {W that is not a number} -body {
    badcall -dev sg13_hv_nmos -w 4um -l 1 -ratio {1 2}
} -match glob -result {1 1 {*-w 4um is not a number of um}}

test mirror-ratio-zero {a ratio of 0} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 2 -ratio {1 0 4}
} -match glob -result {1 1 {*-ratio 0 must be a whole number of at least 1}}

test mirror-ratio-negative {a negative ratio} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 2 -ratio {1 -2 4}
} -match glob -result {1 1 {*-ratio -2 must be a whole number*}}

test mirror-ratio-fraction {a ratio that is not whole} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 2 -ratio {1 2.5}
} -match glob -result {1 1 {*-ratio 2.5 must be a whole number*}}

test mirror-ratio-empty {an empty ratio list} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 2 -ratio { }
} -match glob -result {1 1 {*-ratio needs*}}

test mirror-pattern-unknown {an unknown pattern} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 2 -ratio {1 2} -pattern spiral
} -match glob -result {1 1 {*-pattern spiral is not one of centroid, interdigit, abba, abab, row}}

test mirror-ring-wrong {a p+ ring around PMOS} -body {
    badcall -dev sg13_hv_pmos -w 4 -l 2 -ratio {1 2} -ring psub
} -match glob -result {1 1 {*-ring psub is not one of nwell, none}}

test mirror-value-missing {an option at the end without its value} -body {
    badcall -dev sg13_hv_nmos -w 4 -ratio {1 2} -l
} -match glob -result {1 1 {*-l needs a value}}

test mirror-required {a required option left out} -body {
    badcall -w 4 -l 2 -ratio {1 2}
} -match glob -result {1 1 {*-dev is required}}

test mirror-option-unknown {an option the command does not have} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 2 -ratio {1 2} -fingers 2
} -match glob -result {1 1 {*unknown option -fingers*}}

test mirror-dummy-negative {a negative dummy count} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 2 -ratio {1 2} -dummy -1
} -match glob -result {1 1 {*-dummy -1 must be a whole number of at least 0}}

test mirror-name-bad {a cell name Magic and SPICE cannot share} -body {
    lassign [refused coalt::mirror 9bad -dev sg13_hv_nmos -w 4 -l 2 -ratio {1 2}] failed message left
    list $failed $left [string match {*cell name "9bad"*} $message]
} -result {1 {} 1}

# the call exactly as the requirements type it

test mirror-sinkdac-files {the sinkdac call writes the cell and its subcircuit} -body {
    lassign [refused coalt::mirror sinkdac {*}$good] failed message left
    list $failed $message $left
} -result {0 sinkdac {sinkdac.mag sinkdac.spice}}

test mirror-sinkdac-ports {ports in order, dummies and the ring tap in the subcircuit} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror sinkdac {*}$good
    coalt::outdir ""
    set text [read [set channel [open [file join $folder sinkdac.spice]]]]
    close $channel
    list [regexp -line {^\.subckt sinkdac D0 D1 D2 D3 D4 DREF G S B$} $text] \
        [regexp -all -line {^XD\S+ S S S body sg13_hv_nmos w=4u l=2u ng=1$} $text] \
        [regexp -all -line {^XTAP body B ptap1$} $text]
} -result {1 28 1}

test mirror-sinkdac-drawn {units drawn in each group equal the subcircuit's, read back from extraction} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror sinkdac {*}$good
    coalt::outdir ""
    set drawn [sorted [drawn_units $folder sinkdac]]
    set listed [sorted [schematic_units [file join $folder sinkdac.spice]]]
    list [expr {$drawn eq $listed}] $drawn
} -result {1 {D0 1 D1 2 D2 4 D3 8 D4 16 DREF 1 dummy 28}}

test mirror-pmos-drawn {a PMOS mirror in an n-well ring, read back from extraction} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror pm -dev sg13_hv_pmos -w 1 -l 0.5 -ratio {3 1} -ref 0 -ring nwell
    coalt::outdir ""
    set drawn [sorted [drawn_units $folder pm]]
    list [expr {$drawn eq [sorted [schematic_units [file join $folder pm.spice]]]}] $drawn
} -result {1 {D0 3 D1 1 dummy 12}}

test mirror-pins-grid {every pin sits on the 0.48 um routing grid at the top edge} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror sinkdac {*}$good
    coalt::outdir ""
    set text [read [set channel [open [file join $folder sinkdac.mag]]]]
    close $channel
    set scale 1
    regexp {magscale 1 (\d+)} $text -> scale
    set unit [expr {0.01 / $scale}]
    set top -1e9
    set layer ""
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>$} $line -> layer
        if {$layer ne "checkpaint" && [regexp {^rect -?\d+ -?\d+ -?\d+ (-?\d+)$} $line -> y]} {
            set top [expr {max($top, $y)}]
        }
    }
    set bad {}
    foreach {-> layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        set centre [expr {($x1 + $x2) / 2.0 * $unit}]
        set steps [expr {$centre / 0.48}]
        if {$layer ne "metal2" || abs($steps - round($steps)) > 1e-6 || $y2 != $top} {
            lappend bad $name
        }
    }
    set bad
} -result {}

# the source rail: a 1 um Metal3 bus with a 1 um Metal2 pin at each end

proc rail {name args} {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror $name {*}$args
    coalt::outdir ""
    set text [read [set channel [open [file join $folder $name.mag]]]]
    close $channel
    set pins {}
    foreach {-> x1 x2 label} [regexp -all -inline -line \
            {^rlabel metal2 (-?\d+) -?\d+ (-?\d+) -?\d+ \d+ (\S+)$} $text] {
        dict lappend pins $label [list [expr {$x1 * 10}] [expr {$x2 * 10}]]
    }
    return [list $folder $pins]
}

# Metal2 shapes closer than the wide spacing to a 1 um riser, other than those it overlaps
proc crowding {} {
    set shapes [coalt::layout::shapes metal2]
    set crowded {}
    foreach riser $shapes {
        lassign $riser -> a b c d
        if {$c - $a != 1000} {
            continue
        }
        foreach shape $shapes {
            lassign $shape -> e f g h
            set dx [expr {max($e - $c, $a - $g)}]
            set dy [expr {max($f - $d, $b - $h)}]
            if {($dx < 0 && $dy < 0) || $shape eq $riser} {
                continue
            }
            if {max($dx, $dy) < 240} {
                lappend crowded [list $a $e $dx $dy]
            }
        }
    }
    return $crowded
}

test mirror-rail-pins {S leaves the cell twice, 1 um wide at both ends of its bus, and once in the subcircuit} -body {
    lassign [rail sinkdac {*}$good] folder pins
    set text [read [set channel [open [file join $folder sinkdac.spice]]]]
    close $channel
    set widths [lmap pin [dict get $pins S] {expr {[lindex $pin 1] - [lindex $pin 0]}}]
    set bus [lsearch -all -inline -index 0 [coalt::layout::shapes metal3] metal3]
    set tall [lmap shape $bus {expr {[lindex $shape 4] - [lindex $shape 2] == 1000 ? [lrange $shape 1 3] : [continue]}}]
    lassign [lsort -integer -index 0 [dict get $pins S]] left right
    list $widths [llength $tall] [expr {[lindex $tall 0 0] == [lindex $left 0]}] \
        [expr {[lindex $tall 0 2] == [lindex $right 1]}] \
        [regexp -line {^\.subckt sinkdac D0 D1 D2 D3 D4 DREF G S B$} $text] [llength [crowding]]
} -result {{1000 1000} 1 1 1 1 0}

test mirror-rail-neighbours {the right S pin keeps 0.24 um from the G and B pins beside it} -body {
    lassign [rail sinkdac {*}$good] folder pins
    set right [lindex [lsort -integer -index 0 [dict get $pins S]] 1]
    list [expr {[lindex $right 0] - [lindex [dict get $pins G] 0 1]}] \
        [expr {[lindex [dict get $pins B] 0 0] - [lindex $right 1]}]
} -result {360 360}

test mirror-rail-no-dummies {without dummy columns the array moves right of the left S riser, and no drain touches S} -body {
    lassign [rail bare0 -dev sg13_hv_nmos -w 1 -l 0.5 -ratio {2 2} -pattern interdigit -dummy 0 -ring psub] folder pins
    set crowded [crowding]
    list [llength $crowded] [sorted [drawn_units $folder bare0]]
} -result {0 {D0 2 D1 2 DREF 1}}

test mirror-rail-pmos-pair {a PMOS pair in its n-well keeps the rail's spacing} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::pair railpair -dev sg13_hv_pmos -w 8 -l 1 -pattern abba -ring nwell
    coalt::outdir ""
    llength [crowding]
} -result 0

scratch_cleanup
cleanupTests
