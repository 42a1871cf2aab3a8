package require Tcl 8.6

namespace eval coalt {
    variable version 0.1
    variable library [file dirname [file normalize [info script]]]

    # cells are written here; empty means the current folder
    variable outdir ""
}

foreach part {kit options layout spice draw place mirror device pair tgate capbank block check} {
    source [file join $coalt::library $part.tcl]
}
unset part

proc coalt::outdir {args} {
    variable outdir
    if {[llength $args] > 1} {
        return -code error "coalt::outdir: expected at most one folder"
    }
    if {[llength $args] == 1} {
        set outdir [lindex $args 0]
    }
    if {$outdir eq ""} {
        return [pwd]
    }
    return $outdir
}

package provide coalt $coalt::version
