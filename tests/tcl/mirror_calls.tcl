#!/usr/bin/env tclsh
# writes tests/cases/mirror_calls.txt: valid coalt::mirror calls drawn with a fixed seed

set seed 13
set count 40
expr {srand($seed)}

proc pick {list} {
    return [lindex $list [expr {int(rand() * [llength $list])}]]
}

# a length in um on the 5 nm grid, uniform between LOW and HIGH
proc length {low high} {
    set steps [expr {int(round(($high - $low) / 0.005))}]
    return [format %g [expr {$low + 0.005 * int(rand() * ($steps + 1))}]]
}

set patterns {centroid abba abab row}
set lines [list "# written by tests/tcl/mirror_calls.tcl (seed $seed); do not edit"]
for {set i 0} {$i < $count} {incr i} {
    set dev [pick {sg13_hv_nmos sg13_hv_pmos}]
    set ring [expr {$dev eq "sg13_hv_nmos" ? "psub" : "nwell"}]
    set groups [expr {2 + int(rand() * 4)}]
    set ratio {}
    for {set g 0} {$g < $groups} {incr g} {
        lappend ratio [expr {1 + int(rand() * 8)}]
    }

    # every pattern in turn, so each gets ten calls
    set pattern [lindex $patterns [expr {$i % 4}]]
    lappend lines [format "coalt::mirror m%02d -dev %s -w %s -l %s -ratio {%s} -ref %d -pattern %s -dummy %d -ring %s" \
        $i $dev [length 0.5 10] [length 0.45 5] $ratio [pick {0 1}] $pattern [pick {1 2}] $ring]
}

set channel [open [file join [file dirname [info script]] .. cases mirror_calls.txt] w]
puts $channel [join $lines \n]
close $channel
