#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] sigma.tcl]

set options [dict create \
    -jobs 2 -samples 600 -seed 1 -out build/study -sizes build/sizes.tcl -report "" \
    -limits signoff/stim_channel.limits.toml -crossings signoff/crossings.toml \
    -candidates {{1.5 3} {2 3} {2 4} {3 2} {3 3} {3 4} {4 2} {4 3} {4 4} {5 2} {5 3} {6 2} {6 3} {8 2} {8 3}}]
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
if {[catch {study::check_samples ${-samples}} message]} {
    puts stderr "unit_sigma.tcl: -samples: $message"
    exit 2
}

# the specification's corners hold both rules; the crossings hold the margin rule alone
set corners [study::corners ${-limits}]
set names [lmap corner $corners {dict get $corner name}]
set crossings {}
if {${-crossings} ne ""} {
    foreach corner [study::corners ${-crossings}] {
        if {[dict get $corner name] ni $names} {
            lappend crossings $corner
        }
    }
}
set every [concat $corners $crossings]
if {![file readable [file join $study::kit .spiceinit]]} {
    puts stderr "unit_sigma.tcl: no ngspice set-up in $study::kit"
    exit 1
}
set started [clock milliseconds]

# one thread and one folder for each ngspice run
set env(OMP_NUM_THREADS) 1
set env(PDK) ihp-sg13g2

proc finish {run channel} {
    global output done results failures
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    lassign $run key folder deck reader
    set log [open [file join $folder ngspice.out] w]
    puts -nonewline $log $output($channel)
    close $log
    if {[catch {{*}$reader $output($channel)} result]} {
        lappend failures "$key: $result"
    } elseif {$status} {
        lappend failures "$key: ngspice stopped: $message"
    } else {
        dict set results $key $result
    }
    unset output($channel)
    incr done
}

# RUNS holds {key folder deck reader}; returns {key result} for all of them
proc run_all {runs jobs} {
    global done results failures
    set results {}
    set failures {}
    set done 0
    set started 0
    set queue $runs
    while {$done < [llength $runs]} {
        while {[llength $queue] && $started - $done < $jobs} {
            set run [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign $run key folder deck
            set channel [open |[list sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh $folder $deck] r]
            fconfigure $channel -blocking 0
            set ::output($channel) ""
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
    return $results
}

# VREFN of the bias at each corner
set runs {}
foreach corner $every {
    set name [dict get $corner name]
    set folder [file join ${-out} bias_$name]
    file delete -force $folder
    study::prepare $folder [study::bias_deck $corner] bias.sp
    lappend runs [list $name $folder bias.sp study::read_vrefn]
}
set vrefn [run_all $runs ${-jobs}]

# the pairs, drains at that corner's VREFN
set seeds {}
set runs {}
foreach corner $every index [lsearch -all $every *] {
    set name [dict get $corner name]
    dict set seeds $name [study::seed ${-seed} $index]
    foreach candidate ${-candidates} {
        lassign $candidate w l
        set folder [file join ${-out} ${name}_${w}x$l]
        file delete -force $folder
        set deck [study::deck $w $l $corner ${-samples} [dict get $seeds $name] [dict get $vrefn $name]]
        study::prepare $folder $deck
        lappend runs [list [list $w $l $name] $folder pair.sp [list study::read_result_of ${-samples}]]
    }
}
proc study::read_result_of {samples text} {
    return [read_result $text $samples]
}
set pairs [run_all $runs ${-jobs}]

# results in candidate and corner order, whatever order the runs ended in
set table {}
foreach candidate ${-candidates} {
    lassign $candidate w l
    foreach corner $every {
        set name [dict get $corner name]
        set result [dict get $pairs [list $w $l $name]]
        lappend table [list $w $l $name {*}[dict values $result]]
    }
}
set channel [open [file join ${-out} results.txt] w]
puts $channel "# w_um l_um corner current_a sigma_pair gm_over_id samples margin_v"
foreach row $table {
    puts $channel $row
}
close $channel

set chosen [study::choose [lmap row $table {
    lassign $row w l corner current sigma gmid count margin
    if {$corner ni $names} {
        set sigma ""
    }
    list $w $l $corner $sigma $margin
}]]
lassign $chosen w l
set channel [open ${-sizes} w]
puts $channel "# written by tcl/study/unit_sigma.tcl, seeds [dict values $seeds], ${-samples} samples; do not edit"
puts $channel "set unit_w $w"
puts $channel "set unit_l $l"
close $channel
puts "unit_sigma: chosen W = $w um, L = $l um"

if {${-report} ne ""} {
    study::report ${-report} $table $chosen $corners $crossings $vrefn $seeds ${-samples} ${-candidates}
}
puts "unit_sigma: [llength $runs] pair runs and [llength $every] bias runs on ${-jobs} jobs in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
