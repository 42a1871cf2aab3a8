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
