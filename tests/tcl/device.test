package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

proc badcall {args} {
    lassign [refused coalt::device bad {*}$args] failed message left
    return [list $failed [expr {$left eq ""}] $message]
}

# a good call in its own folder; returns the folder
proc drawn {name args} {
    set folder [scratch]
    coalt::outdir $folder
    coalt::device $name {*}$args
    coalt::outdir ""
    return $folder
}

proc readfile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# transistors of Magic's flat extraction: count, total width, lengths, and
# the nets on gate and diffusions
proc extracted {folder cell} {
    set here [pwd]
    cd $folder
    magic::load $cell
    magic::select top cell
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice -o $cell.flat.spice
    magic::load coalt_scratch -silent
    cd $here
    set count 0
    set width 0.0
    set lengths {}
    set nets {}
    foreach {-> a gate b body model w l} [regexp -all -inline -line \
            {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_\S+).* w=([0-9.]+)u l=([0-9.]+)u} \
            [readfile [file join $folder $cell.flat.spice]]] {
        incr count
        set width [expr {$width + $w}]
        lappend lengths $l
        lappend nets [list $gate {*}[lsort [list $a $b]] $body $model]
    }
    return [list $count [coalt::spice::number $width] [lsort -unique $lengths] [lsort -unique $nets]]
}

# bad calls: each names its option and writes nothing

test device-dev-capacitor {a kit device that is not a transistor} -body {
    badcall -dev cap_cmim -w 4 -l 2
} -match glob -result {1 1 {coalt::device: -dev cap_cmim is not a device*}}

test device-dev-unknown {a transistor of another kit} -body {
    badcall -dev nokit_nmos -w 4 -l 2
} -match glob -result {1 1 {coalt::device: -dev nokit_nmos is not a device*}}

test device-w-under-kit {W just under the kit's 0.15 um} -body {
    badcall -dev sg13_hv_nmos -w 0.145 -l 1
} -match glob -result {1 1 {*-w 0.145 is under the kit's minimum width of 0.15 um}}

test device-l-under {L just under the kit's 0.45 um} -body {
    badcall -dev sg13_hv_pmos -w 4 -l 0.44
} -match glob -result {1 1 {*-l 0.44 is under the kit's minimum length of 0.45 um}}

test device-w-offgrid {W off the 5 nm grid} -body {
    badcall -dev sg13_hv_nmos -w 4.001 -l 1
} -match glob -result {1 1 {*-w 4.001 is off the kit's 0.005 um grid}}

test device-nf-zero {no fingers} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 1 -nf 0
} -match glob -result {1 1 {*-nf 0 must be a whole number of at least 1}}

test device-nf-fraction {a finger count that is not whole} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 1 -nf 2.5
} -match glob -result {1 1 {*-nf 2.5 must be a whole number*}}

test device-finger-offgrid {W over nf off the grid} -body {
    badcall -dev sg13_hv_nmos -w 1 -l 1 -nf 3
} -match glob -result {1 1 {*-w 1 over -nf 3 gives fingers of 0.3333 um, off the kit's 0.005 um grid}}

test device-finger-narrow {W over nf under one contact and its enclosure} -body {
    badcall -dev sg13_hv_pmos -w 1.16 -l 1 -nf 4
} -match glob -result {1 1 {*-w 1.16 over -nf 4 gives fingers of 0.29 um, under the smallest finger width*0.3 um}}

test device-finger-narrow-one {a single finger within the kit's width but under the contact's} -body {
    badcall -dev sg13_hv_nmos -w 0.2 -l 1
} -match glob -result {1 1 {*-w 0.2 over -nf 1 gives fingers of 0.2 um, under*}}

test device-ring-wrong {a p+ ring around PMOS} -body {
    badcall -dev sg13_hv_pmos -w 4 -l 2 -ring psub
} -match glob -result {1 1 {*-ring psub is not one of nwell, none}}

test device-wide-gate {G is never drawn wide} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 2 -wide {D G}
} -match glob -result {1 1 {coalt::device: -wide G is not one of D, S}}

test device-wide-body {nor is B} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 2 -wide B
} -match glob -result {1 1 {coalt::device: -wide B is not one of D, S}}

test device-wide-unknown {a name that is no port} -body {
    badcall -dev sg13_hv_pmos -w 4 -l 2 -wide {S drain}
} -match glob -result {1 1 {coalt::device: -wide drain is not one of D, S}}

test device-wide-repeated {a port named twice} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 2 -wide {S D S}
} -match glob -result {1 1 {coalt::device: -wide names S more than once}}

test device-wide-garbled {a value that is not a list} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 2 -wide {{D}S}
} -match glob -result {1 1 {coalt::device: -wide "{D}S" is not a Tcl list}}

test device-option-unknown {an option the command does not have} -body {
    badcall -dev sg13_hv_nmos -w 4 -l 2 -fingers 2
} -match glob -result {1 1 {*unknown option -fingers*}}

test device-required {a required option left out} -body {
    badcall -dev sg13_hv_nmos -w 4
} -match glob -result {1 1 {*-l is required}}

# good calls

test device-finger-at-minimum {fingers of exactly 0.30 um are drawn} -body {
    lassign [refused coalt::device ok -dev sg13_hv_nmos -w 0.9 -l 0.45 -nf 3] failed message left
    list $failed $message $left
} -result {0 ok {ok.mag ok.spice}}

test device-subckt {the subcircuit read back: ports, one line for all fingers and the ring tap} -body {
    set folder [drawn mc1 -dev sg13_hv_nmos -w 200 -l 2 -nf 20]
    set text [readfile [file join $folder mc1.spice]]
    list [regexp -line {^\.subckt mc1 D G S B$} $text] \
        [regexp -all -line {^X} $text] \
        [regexp -line {^XM D G S body sg13_hv_nmos w=200u l=2u ng=20$} $text] \
        [regexp -line {^XTAP body B ptap1$} $text]
} -result {1 2 1 1}

test device-defaults {one finger and the n-well ring by default for PMOS} -body {
    set folder [drawn one -dev sg13_hv_pmos -w 4 -l 2]
    set text [readfile [file join $folder one.spice]]
    list [regexp -line {^XM D G S body sg13_hv_pmos w=4u l=2u ng=1$} $text] \
        [regexp -line {^XTAP body B ntap1$} $text] \
        [extracted $folder one]
} -result {1 1 {1 4 2 {{G D S B sg13_hv_pmos}}}}

test device-nmos-four {four NMOS fingers extract as four devices in parallel} -body {
    extracted [drawn four -dev sg13_hv_nmos -w 8 -l 1 -nf 4] four
} -result {4 8 1 {{G D S B sg13_hv_nmos}}}

test device-nmos-odd {an odd count leaves drain on the last column} -body {
    extracted [drawn three -dev sg13_hv_nmos -w 0.9 -l 0.45 -nf 3] three
} -result {3 0.9 0.45 {{G D S B sg13_hv_nmos}}}

test device-pmos-none {a PMOS of five fingers with only the tap bar} -body {
    extracted [drawn five -dev sg13_hv_pmos -w 10 -l 0.5 -nf 5 -ring none] five
} -result {5 10 0.5 {{G D S B sg13_hv_pmos}}}

test device-pins {pins D G S B in order on Metal2, on the 0.48 um grid at the top edge} -body {
    set folder [drawn pins -dev sg13_hv_pmos -w 8 -l 1 -nf 4]
    set text [readfile [file join $folder pins.mag]]
    set scale 1
    regexp {magscale 1 (\d+)} $text -> scale
    set unit [expr {0.01 / $scale}]
    set top -1e9
    set left 1e9
    set bottom 1e9
    set layer ""
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>$} $line -> layer
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) -?\d+ (-?\d+)$} $line -> x y yt]} {
            set top [expr {max($top, $yt)}]
            set left [expr {min($left, $x)}]
            set bottom [expr {min($bottom, $y)}]
        }
    }
    set names {}
    set bad {}
    foreach {-> layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        lappend names $name
        set steps [expr {($x1 + $x2) / 2.0 * $unit / 0.48}]
        if {$layer ne "metal2" || abs($steps - round($steps)) > 1e-6 || $y2 != $top} {
            lappend bad $name
        }
    }
    list $left $bottom $names $bad
} -result {0 0 {D G S B} {}}

# each pin of a written cell from left to right: name, width, whether it is
# centred on the 0.48 um grid at the top edge, and its gap to the pin on its left
proc pinrow {folder cell} {
    set text [readfile [file join $folder $cell.mag]]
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
    set pins {}
    foreach {-> layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        lappend pins [list $x1 $x2 $y2 $name $layer]
    }
    set row {}
    set previous ""
    foreach pin [lsort -integer -index 0 $pins] {
        lassign $pin x1 x2 y2 name layer
        set steps [expr {($x1 + $x2) / 2.0 * $unit / 0.48}]
        set placed [expr {$layer eq "metal2" && abs($steps - round($steps)) < 1e-6 && $y2 == $top}]
        set gap -
        if {$previous ne ""} {
            set gap [format %.2f [expr {($x1 - $previous) * $unit}]]
        }
        lappend row [list $name [format %.2f [expr {($x2 - $x1) * $unit}]] $placed $gap]
        set previous $x2
    }
    return $row
}

# via rects of a written cell as tall as a wide bus holds
proc tallvias {folder cell} {
    set text [readfile [file join $folder $cell.mag]]
    set scale 1
    regexp {magscale 1 (\d+)} $text -> scale
    set count 0
    set rects ""
    regexp {<< via1 >>\n((?:rect[^\n]*\n)*)} $text -> rects
    foreach {-> a b c d} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $rects] {
        if {abs(($d - $b) * 0.01 / $scale - 0.88) < 1e-6} {
            incr count
        }
    }
    return $count
}

test device-wide-both {D and S wide: both 1 um pins a slot apart from their neighbours} -body {
    set folder [drawn both -dev sg13_hv_nmos -w 20 -l 0.45 -nf 4 -wide {D S}]
    list [pinrow $folder both] [tallvias $folder both]
} -result {{{D 1.00 1 -} {G 0.20 1 0.36} {S 1.00 1 0.36} {B 0.20 1 0.36}} 5}

test device-wide-drain {D alone wide} -body {
    set folder [drawn drain -dev sg13_hv_nmos -w 20 -l 0.45 -nf 4 -wide D]
    list [pinrow $folder drain] [tallvias $folder drain]
} -result {{{D 1.00 1 -} {G 0.20 1 0.36} {S 0.20 1 0.28} {B 0.20 1 0.28}} 2}

test device-wide-source {S alone wide, between two narrow pins} -body {
    set folder [drawn source -dev sg13_hv_pmos -w 16 -l 1 -nf 4 -wide S]
    list [pinrow $folder source] [tallvias $folder source]
} -result {{{D 0.20 1 -} {G 0.20 1 0.28} {S 1.00 1 0.36} {B 0.20 1 0.36}} 3}

test device-wide-narrow {without -wide every pin is 0.2 um on consecutive slots} -body {
    set folder [drawn narrow -dev sg13_hv_nmos -w 20 -l 0.45 -nf 4]
    list [pinrow $folder narrow] [tallvias $folder narrow]
} -result {{{D 0.20 1 -} {G 0.20 1 0.28} {S 0.20 1 0.28} {B 0.20 1 0.28}} 0}

test device-wide-extracted {wide buses reach every finger} -body {
    list [extracted [drawn wide -dev sg13_hv_nmos -w 20 -l 0.45 -nf 4 -wide {S D}] wide] \
        [extracted [drawn odd -dev sg13_hv_pmos -w 0.9 -l 0.45 -nf 3 -wide D -ring none] odd]
} -result {{4 20 0.45 {{G D S B sg13_hv_nmos}}} {3 0.9 0.45 {{G D S B sg13_hv_pmos}}}}

test device-odd-length {an L of an odd number of grid steps keeps every gate contact 0.16 um square} -body {
    set folder [drawn odd -dev sg13_hv_pmos -w 2.5 -l 0.455 -nf 5]
    set text [readfile [file join $folder odd.mag]]
    set scale 1
    regexp {magscale 1 (\d+)} $text -> scale
    set sizes {}
    set layer ""
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>$} $line -> layer
        if {$layer eq "polycont" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            lappend sizes [format %.3fx%.3f [expr {($c - $a) * 0.01 / $scale}] [expr {($d - $b) * 0.01 / $scale}]]
        }
    }
    list [llength $sizes] [lsort -unique $sizes]
} -result {5 0.160x0.160}

# ring check on each device and each ring

foreach {case call} {
    nmos-one {-dev sg13_hv_nmos -w 4 -l 2}
    nmos-many {-dev sg13_hv_nmos -w 60 -l 0.45 -nf 6}
    nmos-odd {-dev sg13_hv_nmos -w 0.9 -l 0.45 -nf 3}
    pmos-one {-dev sg13_hv_pmos -w 4 -l 2 -nf 1}
    pmos-many {-dev sg13_hv_pmos -w 8 -l 1 -nf 4 -ring nwell}
    nmos-wide {-dev sg13_hv_nmos -w 20 -l 0.45 -nf 4 -wide {D S}}
    pmos-wide {-dev sg13_hv_pmos -w 16 -l 1 -nf 4 -wide S}
} {
    test device-ring-$case "the ring check passes on $call" -body {
        coalt::outdir [scratch]
        coalt::device ringed {*}$call
        set result [coalt::check ring ringed]
        coalt::outdir ""
        set result
    } -result PASS -output "*ring ringed: PASS (* transistors inside their rings)\n" -match glob
}

test device-ring-none {with only a tap bar the ring check fails, as for a mirror} -body {
    coalt::outdir [scratch]
    coalt::device bar -dev sg13_hv_pmos -w 8 -l 1 -nf 4 -ring none
    set failed [catch {coalt::check ring bar}]
    coalt::outdir ""
    set failed
} -result 1 -output "*ring bar: pMOS gate at * can be reached from outside its ring without crossing n+ tap\n*ring bar: FAIL\n" -match glob

scratch_cleanup
cleanupTests
