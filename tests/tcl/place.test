package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

# centroid of each group, in places from the array centre
proc offsets {rows columns places} {
    set sums {}
    dict for {place net} $places {
        lassign $place r c
        lassign [expr {[dict exists $sums $net] ? [dict get $sums $net] : {0 0 0}}] n sr sc
        dict set sums $net [list [incr n] [expr {$sr + $r}] [expr {$sc + $c}]]
    }
    set result {}
    foreach net [lsort [dict keys $sums]] {
        lassign [dict get $sums $net] n sr sc
        set dr [expr {$sr / double($n) - ($rows - 1) / 2.0}]
        set dc [expr {$sc / double($n) - ($columns - 1) / 2.0}]
        lappend result $net [format %.3f [expr {hypot($dr, $dc)}]]
    }
    return $result
}

proc counts {places} {
    set result {}
    dict for {place net} $places {
        dict incr result $net
    }
    return [sorted $result]
}

proc binary {ratio} {
    set groups {}
    set i 0
    foreach units $ratio {
        lappend groups [list D$i $units]
        incr i
    }
    lappend groups {DREF 1}
}

test place-binary-up {1 2 4 8 16 with a reference: 4 by 8, every pair group on the centre} -body {
    lassign [coalt::place::assign centroid [binary {1 2 4 8 16}]] rows columns places
    list $rows $columns [counts $places] [offsets $rows $columns $places]
} -result {4 8 {D0 1 D1 2 D2 4 D3 8 D4 16 DREF 1} {D0 0.707 D1 0.000 D2 0.000 D3 0.000 D4 0.000 DREF 0.707}}

test place-binary-down {16 8 4 2 1 gives the same grid and the same offsets by weight} -body {
    lassign [coalt::place::assign centroid [binary {16 8 4 2 1}]] rows columns places
    list $rows $columns [counts $places] [offsets $rows $columns $places]
} -result {4 8 {D0 16 D1 8 D2 4 D3 2 D4 1 DREF 1} {D0 0.000 D1 0.000 D2 0.000 D3 0.000 D4 0.707 DREF 0.707}}

test place-centre-diagonals {LSB and reference on one diagonal of the centre 2 by 2, bit 1 on the other} -body {
    set result {}
    foreach ratio {{1 2 4 8 16} {16 8 4 2 1}} {
        lassign [coalt::place::assign centroid [binary $ratio]] rows columns places
        set lsb [expr {[lindex $ratio 0] == 1 ? "D0" : "D4"}]
        set bit1 [expr {[lindex $ratio 0] == 1 ? "D1" : "D3"}]
        set r [expr {$rows / 2 - 1}]
        set c [expr {$columns / 2 - 1}]
        lappend result [lsort [list [dict get $places [list $r $c]] [dict get $places [list [expr {$r + 1}] [expr {$c + 1}]]]]] \
            [list [dict get $places [list $r [expr {$c + 1}]]] [dict get $places [list [expr {$r + 1}] $c]]] \
            [list $lsb $bit1]
    }
    set result
} -result {{D0 DREF} {D1 D1} {D0 D1} {D4 DREF} {D3 D3} {D4 D3}}

test place-odd-orders {3 and 1 in both orders fill a 2 by 2 with each group as close as it can be} -body {
    set result {}
    foreach groups {{{A 3} {B 1}} {{B 1} {A 3}}} {
        lassign [coalt::place::assign centroid $groups] rows columns places
        lappend result $rows $columns [counts $places] [offsets $rows $columns $places]
    }
    set result
} -result {2 2 {A 3 B 1} {A 0.236 B 0.707} 2 2 {A 3 B 1} {A 0.236 B 0.707}}

test place-spare {three single units on an even grid leave one place of a pair spare} -body {
    lassign [coalt::place::assign centroid {{A 2} {B 2} {C 1} {D 1} {E 1}}] rows columns places
    list $rows $columns [counts $places]
} -result {2 4 {A 2 B 2 C 1 D 1 E 1}}

test place-centre {an odd array puts a lone single on its centre place} -body {
    lassign [coalt::place::assign centroid {{A 4} {B 4} {C 1}}] rows columns places
    list $rows $columns [dict get $places {1 1}] [offsets $rows $columns $places]
} -result {3 3 C {A 0.000 B 0.000 C 0.000}}

test place-grid-sizes {31, 32, 33 and 3 units: no more rows than columns, at most twice as many columns} -body {
    set result {}
    foreach groups {
        {{D0 1} {D1 2} {D2 4} {D3 8} {D4 16}}
        {{D0 1} {D1 2} {D2 4} {D3 8} {D4 16} {DREF 1}}
        {{D0 1} {D1 2} {D2 4} {D3 8} {D4 16} {DREF 2}}
        {{D0 1} {D1 1} {DREF 1}}
    } {
        lassign [coalt::place::assign centroid $groups] rows columns places
        lappend result "${rows}x$columns"
    }
    set result
} -result {4x8 4x8 5x7 2x2}

test place-three-singles {three single units on 2 by 2: each half a place off on both axes} -body {
    lassign [coalt::place::assign centroid {{D0 1} {D1 1} {DREF 1}}] rows columns places
    offsets $rows $columns $places
} -result {D0 0.707 D1 0.707 DREF 0.707}

test place-interdigit {one row, mirrored about its centre} -body {
    lassign [coalt::place::assign interdigit {{A 2} {B 2} {C 1} {D 1}}] rows columns places
    set row {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend row [dict get $places [list 0 $c]]
    }
    list $rows $row
} -result {1 {B A C D A B}}

test place-row {one row, groups in order} -body {
    lassign [coalt::place::assign row {{A 2} {B 1} {C 3}}] rows columns places
    lmap c {0 1 2 3 4 5} {dict get $places [list 0 $c]}
} -result {A A B C C C}

test place-abab {one row, round robin} -body {
    lassign [coalt::place::assign abab {{A 2} {B 1} {C 3}}] rows columns places
    lmap c {0 1 2 3 4 5} {dict get $places [list 0 $c]}
} -result {A B C A C C}

scratch_cleanup
cleanupTests
