#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] sigma.tcl]

set options [dict create \
    -jobs 2 -samples 200 -seed 1 -out build/study -sizes build/sizes.tcl -report "" \
    -limits signoff/stim_channel.limits.toml \
    -candidates {{1.5 2} {1.5 3} {1.5 4} {2 2} {2 3} {2 4} {3 2} {3 3} {3 4} {4 2} {4 3} {4 4}}]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "unit_sigma.tcl: unknown option $key"
        exit 2
    }
    dict set options $key $value
}
dict with options {}
foreach key {-jobs -samples -seed} {
    if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 1} {
        puts stderr "unit_sigma.tcl: $key must be a whole number of at least 1"
        exit 2
    }
}

set corners [study::corners ${-limits}]
if {![file readable [file join $study::kit .spiceinit]]} {
    puts stderr "unit_sigma.tcl: no ngspice set-up in $study::kit"
    exit 1
}

# one thread and one folder for each ngspice run
set env(OMP_NUM_THREADS) 1
set env(PDK) ihp-sg13g2
set runs {}
foreach candidate ${-candidates} {
    lassign $candidate w l
    foreach corner $corners {
        set folder [file join ${-out} [dict get $corner name]_${w}x$l]
        file delete -force $folder
        study::prepare $folder [study::deck $w $l $corner ${-samples} ${-seed}]
        lappend runs [list $w $l [dict get $corner name] $folder]
    }
}

proc finish {run channel} {
    global output done results failures
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    lassign $run w l corner folder
    set log [open [file join $folder ngspice.out] w]
    puts -nonewline $log $output($channel)
    close $log
    if {[catch {study::read_result $output($channel) $::samples} result]} {
        lappend failures "$corner W=$w L=$l: $result"
    } elseif {$status} {
        lappend failures "$corner W=$w L=$l: ngspice stopped: $message"
    } else {
        lappend results [list $w $l $corner {*}[dict values $result]]
    }
    unset output($channel)
    incr done
}

set samples ${-samples}
set results {}
set failures {}
set done 0
set started 0
set queue $runs
while {$done < [llength $runs]} {
    while {[llength $queue] && $started - $done < ${-jobs}} {
        set run [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set folder [lindex $run 3]
        set channel [open |[list sh -c {cd "$1" && exec ngspice -b pair.sp 2>&1} sh $folder] r]
        fconfigure $channel -blocking 0
        set output($channel) ""
        fileevent $channel readable [list finish $run $channel]
        incr started
    }
    vwait done
}

if {[llength $failures]} {
    foreach failure $failures {
        puts stderr "unit_sigma.tcl: $failure"
    }
    exit 1
}

# results in candidate and corner order, whatever order the runs ended in
set table {}
foreach run $runs {
    lassign $run w l corner
    foreach row $results {
        if {[lrange $row 0 2] eq [list $w $l $corner]} {
            lappend table $row
        }
    }
}
set channel [open [file join ${-out} results.txt] w]
puts $channel "# w_um l_um corner current_a sigma_pair gm_over_id samples saturation"
foreach row $table {
    puts $channel $row
}
close $channel

set chosen [study::choose [lmap row $table {
    lassign $row w l corner current sigma gmid count saturation
    list $w $l $corner $sigma $saturation
}]]
lassign $chosen w l
set channel [open ${-sizes} w]
puts $channel "# written by tcl/study/unit_sigma.tcl, seed ${-seed}, ${-samples} samples; do not edit"
puts $channel "set unit_w $w"
puts $channel "set unit_l $l"
close $channel
puts "unit_sigma: chosen W = $w um, L = $l um"

if {${-report} ne ""} {
    study::report ${-report} $table $chosen $corners ${-seed} ${-samples} ${-candidates}
}
