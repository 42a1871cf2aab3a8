package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set cases [file normalize [file join [file dirname [info script]] .. cases]]

# draw CALL in FOLDER and run the checks that apply to its pattern; returns
# the failed checks, or the call's own error
proc checked {folder call} {
    coalt::outdir $folder
    set name [lindex $call 1]
    set failed {}
    if {[catch {uplevel #0 $call} message]} {
        coalt::outdir ""
        return [list call $message]
    }
    set pattern [lindex $call [expr {[lsearch $call -pattern] + 1}]]
    set checks [expr {$pattern in {centroid abba} ? {centroid ring} : {ring}}]
    foreach check $checks {
        if {[catch {coalt::check $check $name}]} {
            lappend failed $check
        }
    }
    coalt::outdir ""
    return $failed
}

# calls of the review that failed their own centroid check before the placement searched its shapes

test calls-review {five calls with three or more odd groups pass both checks} -body {
    set folder [scratch]
    set result {}
    foreach call {
        {coalt::mirror a -dev sg13_hv_pmos -w 2 -l 1 -ratio {1 3 7} -pattern centroid -dummy 1 -ring nwell}
        {coalt::mirror b -dev sg13_hv_nmos -w 2 -l 1 -ratio {3 5} -pattern centroid -dummy 1 -ring psub}
        {coalt::mirror c -dev sg13_hv_nmos -w 3.215 -l 1.07 -ratio {1 2 7} -pattern centroid -dummy 2 -ring psub}
        {coalt::mirror d -dev sg13_hv_pmos -w 3.67 -l 2.175 -ratio {7 6 7 5} -pattern centroid -dummy 2 -ring nwell}
        {coalt::mirror e -dev sg13_hv_nmos -w 1.83 -l 4.38 -ratio {4 3 7 1 2} -pattern centroid -dummy 1 -ring psub}
    } {
        lappend result [lindex $call 1] [checked $folder $call]
    }
    set result
} -result {a {} b {} c {} d {} e {}}

# a fixed list of valid calls, drawn once with a fixed seed by mirror_calls.tcl.
# One row cannot centre three odd groups, so those abba calls are listed misses.

set misses {
    m17 {centroid: abba row with odd groups 7, 3 and 3}
    m29 {centroid: abba row with odd groups 7, 7, 3 and the reference}
    m37 {centroid: abba row with odd groups 5, 3 and 1}
}

test calls-fixed-list {forty fixed calls draw and pass their checks, but for the listed misses} -body {
    set folder [scratch]
    set channel [open [file join $cases mirror_calls.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set count 0
    set failures {}
    foreach call $lines {
        if {[string match "#*" $call]} {
            continue
        }
        incr count
        set failed [checked $folder $call]
        if {[llength $failed]} {
            dict set failures [lindex $call 1] $failed
        }
    }
    foreach {name reason} $misses {
        puts "listed miss $name: $reason"
    }
    list $count [dict keys $failures] [lsort -unique [concat {*}[dict values $failures]]]
} -result {40 {m17 m29 m37} centroid}

# bad and borderline calls

test calls-no-placement {seven single units cannot all sit near the centre, and the call says -ratio} -body {
    lassign [refused coalt::mirror seven -dev sg13_hv_nmos -w 2 -l 1 -ratio {1 1 1 1 1 1} -pattern centroid] failed message left
    list $failed $left $message
} -result {1 {} {coalt::mirror: -ratio {1 1 1 1 1 1} with -ref 1: coalt::place: no centroid placement on the grid meets the centroid check}}

test calls-no-dummies {-dummy 0 is drawn with a warning, and the check fails the cell on its neighbours} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror bare -dev sg13_hv_nmos -w 2 -l 1 -ratio {1 2} -pattern centroid -dummy 0
    set failed [catch {coalt::check centroid bare}]
    coalt::outdir ""
    set failed
} -result 1 -output "*warning: -dummy 0 leaves the outer units without neighbours*has no unit or dummy*FAIL*" -match glob

test calls-redraw {a cell drawn again under its name after a check is saved anew and checked as drawn} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror again -dev sg13_hv_nmos -w 2 -l 1 -ratio {1 1 1} -pattern centroid
    coalt::check centroid again
    coalt::mirror again -dev sg13_hv_nmos -w 2 -l 1 -ratio {3 3 3 3 3} -pattern centroid
    set result [coalt::check centroid again]
    coalt::outdir ""
    set result
} -result PASS

scratch_cleanup
cleanupTests
