# helpers shared by the test files

proc scratch {} {
    set folder [file join [tcltest::temporaryDirectory] scratch [incr ::scratchcount]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc files {folder} {
    return [lsort [glob -nocomplain -tails -directory $folder *]]
}

# error text of a call made in an empty folder, and the files it left
proc refused {args} {
    set folder [scratch]
    coalt::outdir $folder
    set failed [catch {uplevel 1 $args} message]
    coalt::outdir ""
    return [list $failed $message [files $folder]]
}

# device counts by group, read from the instance lines of a subcircuit
proc schematic_units {path} {
    set counts {}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^X(A|D)\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_} $line -> kind drain gate source]} {
            dict incr counts [expr {$kind eq "D" ? "dummy" : $drain}]
        }
    }
    close $channel
    return $counts
}

# device counts by group, read from Magic's flat extraction of a cell
proc drawn_units {folder cell} {
    set here [pwd]
    cd $folder
    magic::load $cell
    magic::select top cell
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice -o $cell.flat.spice
    magic::load coalt_scratch -silent
    cd $here
    set counts {}
    set channel [open [file join $folder $cell.flat.spice]]
    foreach line [split [read $channel] \n] {
        if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_} $line -> a gate b]} {
            continue
        }
        if {$gate eq "S" && $a eq "S" && $b eq "S"} {
            dict incr counts dummy
        } elseif {$gate eq "G" && $a eq "S"} {
            dict incr counts $b
        } elseif {$gate eq "G" && $b eq "S"} {
            dict incr counts $a
        } else {
            dict incr counts "unexpected $a $gate $b"
        }
    }
    close $channel
    return $counts
}

proc sorted {counts} {
    return [lsort -stride 2 -index 0 $counts]
}

proc scratch_cleanup {} {
    file delete -force [file join [tcltest::temporaryDirectory] scratch]
}
