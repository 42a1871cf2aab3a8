package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

proc badcall {args} {
    lassign [refused coalt::pair bad {*}$args] failed message left
    return [list $failed [expr {$left eq ""}] $message]
}

# drain groups of the drawn units, row by row from the lower left, read back from Magic's extraction
proc drawn_order {folder cell} {
    coalt::outdir $folder
    set devices [coalt::check::read_ext [coalt::check::extract $cell]]
    coalt::outdir ""
    set units {}
    foreach device $devices {
        lassign [dict get $device terminals] first second
        if {$first eq $second} {
            continue
        }
        set drain [expr {$first eq "S" ? $second : $first}]
        lappend units [list [format %.3f [dict get $device y]] [dict get $device x] [string index $drain end]]
    }
    set rows {}
    foreach unit [lsort -real -index 1 $units] {
        lassign $unit y x half
        dict append rows $y $half
    }
    return [lmap y [lsort -real [dict keys $rows]] {dict get $rows $y}]
}

# the call of the requirements

test pair-as-typed {the call as typed, both checks, and two units of each half in the subcircuit} -body {
    set folder [scratch]
    coalt::outdir $folder
    set name [coalt::pair cmp1_in -dev sg13_hv_pmos -w 8 -l 1 -pattern abba -ring nwell]
    set checks [list [coalt::check centroid cmp1_in] [coalt::check ring cmp1_in]]
    coalt::outdir ""
    set counts [coalt::check::read_subckt [file join $folder cmp1_in.spice] cmp1_in]
    list $name [files $folder] $checks $counts
} -result {cmp1_in {check cmp1_in.mag cmp1_in.spice} {PASS PASS} {DA 2 DB 2}} -output *PASS* -match glob

test pair-ports {ports in the order of the library table, each unit at half of -w} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::pair p -dev sg13_hv_nmos -w 8 -l 1
    coalt::outdir ""
    set channel [open [file join $folder p.spice]]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 2] [lsort -unique [regexp -all -inline {w=\S+} [join $lines]]]
} -result {{.subckt p DA DB GA GB S B} w=4u}

# unit order read back from the drawn cell

test pair-abba {abba reads A B B A, and with -nf 4 A B B A A B B A} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::pair two -dev sg13_hv_nmos -w 8 -l 1 -pattern abba
    coalt::pair four -dev sg13_hv_nmos -w 8 -l 1 -pattern abba -nf 4
    coalt::outdir ""
    list [drawn_order $folder two] [drawn_order $folder four]
} -result {ABBA ABBAABBA}

test pair-abab {abab reads A B A B} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::pair alternate -dev sg13_hv_pmos -w 8 -l 1 -pattern abab
    coalt::outdir ""
    drawn_order $folder alternate
} -result ABAB

test pair-abba-odd {an odd -nf keeps each half symmetric but for one unit beside the centre, and passes the check} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::pair odd -dev sg13_hv_nmos -w 9 -l 1 -pattern abba -nf 3
    set check [coalt::check centroid odd]
    coalt::outdir ""
    list [drawn_order $folder odd] $check
} -result {ABBABA PASS} -output * -match glob

test pair-centroid {centroid draws cross-coupled quads, A B over B A} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::pair quad -dev sg13_hv_nmos -w 8 -l 1 -pattern centroid
    coalt::pair quads -dev sg13_hv_nmos -w 8 -l 1 -pattern centroid -nf 4
    set checks [list [coalt::check centroid quad] [coalt::check centroid quads]]
    coalt::outdir ""
    list [drawn_order $folder quad] [drawn_order $folder quads] $checks
} -result {{AB BA} {ABAB BABA} {PASS PASS}} -output * -match glob

# bad calls: each names its option and writes nothing

test pair-dev-capacitor {a kit device that is not a transistor} -body {
    badcall -dev cap_cmim -w 8 -l 1
} -match glob -result {1 1 {coalt::pair: -dev cap_cmim is not a device*}}

test pair-dev-nokit {a device name of no kit} -body {
    badcall -dev nokit_nmos -w 8 -l 1
} -match glob -result {1 1 {coalt::pair: -dev nokit_nmos is not a device*}}

test pair-w-under {W just under the kit's 0.15 um} -body {
    badcall -dev sg13_hv_nmos -w 0.145 -l 1 -nf 1
} -match glob -result {1 1 {*-w 0.145 is under the kit's minimum width of 0.15 um}}

test pair-unit-under {a half split into units under one contact's width} -body {
    badcall -dev sg13_hv_nmos -w 0.5 -l 1 -nf 2
} -match glob -result {1 1 {*-w 0.5 over -nf 2 gives units of 0.25 um, under the smallest unit width*}}

test pair-unit-offgrid {a half split into units off the 5 nm grid} -body {
    badcall -dev sg13_hv_nmos -w 1 -l 1 -nf 3
} -match glob -result {1 1 {*-w 1 over -nf 3 gives units of 0.3333 um, off the kit's 0.005 um grid}}

test pair-l-under {L just under the kit's 0.45 um} -body {
    badcall -dev sg13_hv_pmos -w 8 -l 0.44
} -match glob -result {1 1 {*-l 0.44 is under the kit's minimum length of 0.45 um}}

test pair-pattern-unknown {a pattern that the pair does not draw} -body {
    badcall -dev sg13_hv_nmos -w 8 -l 1 -pattern row
} -result {1 1 {coalt::pair: -pattern row is not one of abba, abab, centroid}}

test pair-nf-zero {-nf 0} -body {
    badcall -dev sg13_hv_nmos -w 8 -l 1 -nf 0
} -result {1 1 {coalt::pair: -nf 0 must be a whole number of at least 1}}

test pair-nf-fraction {-nf 1.5} -body {
    badcall -dev sg13_hv_nmos -w 8 -l 1 -nf 1.5
} -result {1 1 {coalt::pair: -nf 1.5 must be a whole number of at least 1}}

test pair-centroid-odd {centroid quads need an even -nf} -body {
    badcall -dev sg13_hv_nmos -w 9 -l 1 -nf 3 -pattern centroid
} -result {1 1 {coalt::pair: -nf 3 is odd, and -pattern centroid draws quads of two units of each half}}

scratch_cleanup
cleanupTests
