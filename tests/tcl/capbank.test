package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

proc badcall {args} {
    lassign [refused coalt::capbank bad {*}$args] failed message left
    return [list $failed [expr {$left eq ""}] $message]
}

proc readfile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a good call in its own folder; returns the folder
proc drawn {name args} {
    set folder [scratch]
    coalt::outdir $folder
    coalt::capbank $name {*}$args
    coalt::outdir ""
    return $folder
}

# instance lines of a written subcircuit, counted by their two nodes
proc plates {folder name} {
    set counts {}
    foreach {-> top bottom model} [regexp -all -inline -line {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)} \
            [readfile [file join $folder $name.spice]]] {
        dict incr counts "$top $bottom $model"
    }
    return [sorted $counts]
}

proc units {folder name} {
    set counts [plates $folder $name]
    if {[dict exists $counts "TOP BOT cap_cmim"]} {
        return [dict get $counts "TOP BOT cap_cmim"]
    }
    return 0
}

# capacitance between TOP and BOT in Magic's extraction: the MIMs by the
# kit's model, and the wiring between the two nets
proc extracted {folder name} {
    set here [pwd]
    cd $folder
    magic::load $name
    magic::select top cell
    magic::extract all
    magic::ext2spice cthresh 0
    magic::ext2spice -o $name.pex.spice
    magic::load coalt_scratch -silent
    cd $here
    set model [coalt::kit::mim_model cap_cmim]
    set mim 0.0
    set wiring 0.0
    set text [readfile [file join $folder $name.pex.spice]]
    foreach {-> a b w l} [regexp -all -inline -line \
            {^X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+l=([0-9.]+)u\s+w=([0-9.]+)u} $text] {
        if {[lsort [list $a $b]] eq {BOT TOP}} {
            set mim [expr {$mim + [coalt::capbank::each $model $w $l]}]
        }
    }
    foreach {-> a b value} [regexp -all -inline -line {^C\S+\s+(\S+)\s+(\S+)\s+(\S+)} $text] {
        if {[lsort [list $a $b]] eq {BOT TOP}} {
            set wiring [expr {$wiring + [coalt::spice::value $value]}]
        }
    }
    return [list $mim $wiring]
}

# the call of the requirements

test capbank-as-typed {41 units on TOP and BOT, 31 dummies on BOT alone, ports TOP BOT} -body {
    set folder [drawn c1 -dev cap_cmim -total 4p -unit 8x8]
    set text [readfile [file join $folder c1.spice]]
    list [files $folder] [regexp -inline -line {^\.subckt.*} $text] [plates $folder c1] \
        [regexp -line {\mm=} $text] [regexp -all -line {^X.* w=8u l=8u$} $text]
} -result {{c1.mag c1.spice} {{.subckt c1 TOP BOT}} {{BOT BOT cap_cmim} 31 {TOP BOT cap_cmim} 41} 0 72}

test capbank-grid {41 units sit in 6 rows of 7 with one spare, inside a ring of one dummy} -body {
    set folder [drawn c1 -dev cap_cmim -total 4p -unit 8x8]
    regexp -line {^string coalt_grid (.*)$} [readfile [file join $folder c1.mag]] -> grid
    set grid
} -result {8 9 1}

test capbank-model {the unit's capacitance comes from the kit's model, 97.28 fF for 8 by 8 um} -body {
    set model [coalt::kit::mim_model cap_cmim]
    list [dict get $model model] [format %.2f [expr {[coalt::capbank::each $model 8 8] * 1e15}]]
} -result {cmim_core 97.28}

test capbank-suffixes {the total in farads, picofarads or femtofarads gives the same bank} -body {
    lmap total {4p 4e-12 4000f 4pF} {
        units [drawn c -dev cap_cmim -total $total -unit 8x8] c
    }
} -result {41 41 41 41}

# 41.5 units of 97.28 fF is 4037.12 fF, and a total halfway takes the larger count
test capbank-halfway {totals just below, at and just above 41.5 units} -body {
    lmap total {4037.02f 4037.12f 4037.22f} {
        units [drawn c -dev cap_cmim -total $total -unit 8x8] c
    }
} -result {41 42 42}

test capbank-no-ring {-dummy 0 keeps the spare as the only dummy, and a wider ring adds rows} -body {
    set none [drawn c -dev cap_cmim -total 4p -unit 8x8 -dummy 0]
    set two [drawn c -dev cap_cmim -total 4p -unit 8x8 -dummy 2]
    list [plates $none c] [plates $two c]
} -result {{{BOT BOT cap_cmim} 1 {TOP BOT cap_cmim} 41} {{BOT BOT cap_cmim} 69 {TOP BOT cap_cmim} 41}}

test capbank-extracted {Magic's extraction between TOP and BOT is within 2 % of the units and of -total} -body {
    set folder [drawn c1 -dev cap_cmim -total 4p -unit 8x8]
    lassign [extracted $folder c1] mim wiring
    set hand [expr {41 * [coalt::capbank::each [coalt::kit::mim_model cap_cmim] 8 8]}]
    list [format %.2f [expr {$mim * 1e15}]] [expr {$wiring > 0}] \
        [expr {abs($mim + $wiring - $hand) < 0.02 * $hand}] \
        [expr {abs($mim + $wiring - 4e-12) < 0.02 * 4e-12}]
} -result {3988.48 1 1 1}

# bad calls: each names its option and writes nothing

test capbank-total-zero {a total of zero} -body {
    badcall -dev cap_cmim -total 0 -unit 8x8
} -result {1 1 {coalt::capbank: -total 0 must be above zero}}

test capbank-total-negative {a negative total} -body {
    badcall -dev cap_cmim -total -4p -unit 8x8
} -result {1 1 {coalt::capbank: -total -4p must be above zero}}

test capbank-total-word {a total that is not a number} -body {
    badcall -dev cap_cmim -total four -unit 8x8
} -match glob -result {1 1 {coalt::capbank: -total four is not a capacitance*}}

test capbank-total-no-unit {a total under half a unit rounds to no unit} -body {
    badcall -dev cap_cmim -total 48f -unit 8x8
} -result {1 1 {coalt::capbank: -total 48f gives no unit, because one 8x8 unit is 97.28 fF by the kit's model}}

test capbank-total-one-unit {a total of one unit is no bank} -body {
    badcall -dev cap_cmim -total 100f -unit 8x8
} -match glob -result {1 1 {coalt::capbank: -total 100f gives one 8x8 unit of 97.28 fF*}}

test capbank-total-chip {a total over the kit's MIM area per chip} -body {
    badcall -dev cap_cmim -total 300p -unit 8x8
} -match glob -result {1 1 {coalt::capbank: -total 300p needs 3084 units of 8x8*(MIM.gR)}}

test capbank-unit-narrow {a unit side under the kit's 1.14 um} -body {
    badcall -dev cap_cmim -total 4p -unit 1.1x8
} -result {1 1 {coalt::capbank: -unit 1.1x8: 1.1 um is under the kit's minimum MIM width of 1.14 um (MIM.a)}}

test capbank-unit-small {a unit of the smallest width but under the kit's 1.3 um2} -body {
    badcall -dev cap_cmim -total 40f -unit 1.14x1.14
} -result {1 1 {coalt::capbank: -unit 1.14x1.14: 1.2996 um2 is under the kit's minimum MIM area of 1.3 um2 (MIM.f)}}

test capbank-unit-large {a unit over the kit's 5625 um2} -body {
    badcall -dev cap_cmim -total 40p -unit 80x80
} -result {1 1 {coalt::capbank: -unit 80x80: 6400 um2 is over the kit's maximum MIM area of 5625 um2 (MIM.g)}}

test capbank-unit-offgrid {a unit side off the 5 nm grid} -body {
    badcall -dev cap_cmim -total 4p -unit 8.001x8
} -result {1 1 {coalt::capbank: -unit 8.001x8: 8.001 um is off the kit's 0.005 um grid}}

test capbank-unit-form {units that are not WxL} -body {
    lmap unit {8 8x 8by8 8x8x8 x8} {
        badcall -dev cap_cmim -total 4p -unit $unit
    }
} -result [lmap unit {8 8x 8by8 8x8x8 x8} {
    list 1 1 "coalt::capbank: -unit $unit is not WxL in um (such as 8x8)"
}]

test capbank-dev-transistor {a kit device that is not a MIM} -body {
    badcall -dev sg13_hv_nmos -total 4p -unit 8x8
} -result {1 1 {coalt::capbank: -dev sg13_hv_nmos is not a MIM capacitor of this library (known: cap_cmim)}}

test capbank-dev-nokit {a MIM of no kit} -body {
    badcall -dev nokit_cmim -total 4p -unit 8x8
} -result {1 1 {coalt::capbank: -dev nokit_cmim is not a MIM capacitor of this library (known: cap_cmim)}}

test capbank-dummy-negative {a negative ring} -body {
    badcall -dev cap_cmim -total 4p -unit 8x8 -dummy -1
} -result {1 1 {coalt::capbank: -dummy -1 must be a whole number of at least 0}}

test capbank-unit-missing {-unit is required} -body {
    badcall -dev cap_cmim -total 4p
} -result {1 1 {coalt::capbank: -unit is required}}

scratch_cleanup
cleanupTests
