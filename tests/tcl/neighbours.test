package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set cases [file normalize [file join [file dirname [info script]] .. cases]]

# place of each unit on the array's grid, as row and column
proc places {devices} {
    set pitches [coalt::check::grid $devices]
    lassign [dict get $pitches x] x0 xpitch
    lassign [dict get $pitches y] y0 ypitch
    set result {}
    foreach device $devices {
        set column [expr {$xpitch > 0 ? round(([dict get $device x] - $x0) / $xpitch) : 0}]
        set row [expr {$ypitch > 0 ? round(([dict get $device y] - $y0) / $ypitch) : 0}]
        lappend result [list $row $column]
    }
    return $result
}

# Units of a drawn cell with one dummy left out: the dummy below the lowest
# active unit on the left (an edge), or the one diagonally below and left of
# the active units' lower left corner. Returns the place taken out and the
# neighbour rule's findings without it.
proc without {devices where} {
    set places [places $devices]
    set active {}
    foreach device $devices place $places {
        if {![coalt::check::idle $device]} {
            lappend active $place
        }
    }
    set low [lindex [lsort -integer -index 0 $active] 0 0]
    set left [lindex [lsort -integer -index 1 $active] 0 1]
    if {$where eq "corner"} {
        set out [list [expr {$low - 1}] [expr {$left - 1}]]
    } else {
        set first [lindex [lsort -integer -index 1 [lsearch -all -inline -index 0 $active $low]] 0]
        set out [list [expr {$low - 1}] [lindex $first 1]]
    }
    set kept {}
    foreach device $devices place $places {
        if {$place ne $out} {
            lappend kept $device
        }
    }
    if {[llength $kept] != [llength $devices] - 1} {
        error "no unit at row [lindex $out 0] column [lindex $out 1]"
    }
    lassign [coalt::check::neighbours_judge $kept] findings
    return [list $out $findings]
}

# a finding that names the place taken out
proc names {result} {
    lassign $result out findings
    lassign $out row column
    return [expr {[llength [lsearch -all -glob $findings "*has no unit or dummy at row $row column $column"]] > 0}]
}

proc drawn {command name args} {
    set folder [scratch]
    coalt::outdir $folder
    $command $name {*}$args
    set devices [coalt::check::read_ext [coalt::check::extract $name]]
    set check [coalt::check neighbours $name]
    coalt::outdir ""
    return [list $check $devices]
}

# each pattern drawn, passing as drawn, failing with a dummy left out at an edge and at a corner

foreach {label command arguments} {
    centroid coalt::mirror {-dev sg13_hv_nmos -w 1 -l 0.5 -ratio {1 2} -pattern centroid -dummy 1 -ring psub}
    interdigit coalt::mirror {-dev sg13_hv_nmos -w 1 -l 0.5 -ratio {2 2} -ref 1 -pattern interdigit -dummy 1 -ring psub}
    row coalt::mirror {-dev sg13_hv_pmos -w 1 -l 0.5 -ratio {2 1} -pattern row -dummy 1 -ring nwell}
    abba coalt::mirror {-dev sg13_hv_pmos -w 1 -l 1 -ratio {2 2} -ref 1 -pattern abba -dummy 1 -ring nwell}
    abab coalt::mirror {-dev sg13_hv_nmos -w 1 -l 1 -ratio {3 1} -ref 1 -pattern abab -dummy 2 -ring psub}
    pair coalt::pair {-dev sg13_hv_pmos -w 2 -l 1 -pattern abba -ring nwell}
} {
    test neighbours-$label "$label: passes as drawn, fails with a dummy left out at an edge and at a corner" -body {
        lassign [drawn $command cell_$label {*}$arguments] check devices
        list $check [names [without $devices edge]] [names [without $devices corner]]
    } -result {PASS 1 1} -output *PASS* -match glob
}

test neighbours-bank {a capacitor bank: passes as drawn, fails with a dummy left out at an edge and at a corner} -body {
    lassign [drawn coalt::capbank bank -dev cap_cmim -total 0.5p -unit 8x8] check devices
    set plates [lmap device $devices {expr {[dict get $device kind] eq "cap" ? $device : [continue]}}]
    list $check [names [without $plates edge]] [names [without $plates corner]]
} -result {PASS 1 1} -output *PASS* -match glob

test neighbours-tgate {a transmission gate without one compensation device fails, naming the pass device} -body {
    lassign [drawn coalt::tgate gate -dummy half] check devices
    set kept [lmap device $devices {
        expr {[dict get $device model] eq "sg13_hv_nmos" && [coalt::check::onenet $device] ? [continue] : $device}}]
    lassign [coalt::check::compensated_judge $kept] findings
    list $check [llength $devices] [llength $kept] $findings
} -result {PASS 4 3 {{sg13_hv_nmos at (7.760, 3.220) has no compensation device beside it}}} -output *PASS* -match glob

test neighbours-unequal-order {the same units in reverse order give the same findings} -body {
    lassign [drawn coalt::mirror order -dev sg13_hv_nmos -w 1 -l 0.5 -ratio {1 3} -pattern centroid -dummy 1 -ring psub] check devices
    set kept [lrange $devices 1 end]
    lassign [coalt::check::neighbours_judge $kept] forward
    lassign [coalt::check::neighbours_judge [lreverse $kept]] backward
    expr {[lsort $forward] eq [lsort $backward]}
} -result 1 -output *PASS* -match glob

test neighbours-no-dummies {a device drawn without dummies is not a cell of the rule} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::device single -dev sg13_hv_nmos -w 2 -l 1
    set failed [catch {coalt::check neighbours single} message]
    coalt::outdir ""
    list $failed $message
} -result {1 {coalt::check neighbours single: FAIL, 1 findings}} -output {*cannot run: single is drawn by coalt::device, which places no dummies*} -match glob

# blocks: each placed cell drawn with dummies is judged as drawn alone

set btied [file normalize [file join [file dirname [info script]] .. .. design library lib_btied.spice]]

test neighbours-block {a block of two mirrors drawn with dummies passes, naming the cell it judged} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror lib_interdigit -dev sg13_hv_nmos -w 1 -l 0.5 -ratio {2 2} -ref 1 -pattern interdigit -dummy 1 -ring psub
    coalt::block lib_btied -netlist $btied
    set result [coalt::check neighbours lib_btied]
    coalt::outdir ""
    set result
} -result PASS -output {*neighbours lib_btied: PASS (lib_interdigit judged, each as drawn alone)*} -match glob

test neighbours-block-finding {a placed cell that breaks the rule fails the block, named in each finding} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror lib_interdigit -dev sg13_hv_nmos -w 1 -l 0.5 -ratio {2 2} -ref 1 -pattern interdigit -dummy 0 -ring psub
    coalt::block lib_btied -netlist $btied

    # the mirror says that it has dummies, and has none
    set path [file join $folder lib_interdigit.mag]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^(string coalt_grid \d+ \d+) 0$} $text {\1 1}]
    close $channel
    set failed [catch {coalt::check neighbours lib_btied} message]
    coalt::outdir ""
    list $failed $message
} -result {1 {coalt::check neighbours lib_btied: FAIL, 32 findings}} -output {*neighbours lib_btied: lib_interdigit: * unit at row 0 column 0 has no unit or dummy at*} -match glob

test neighbours-block-none {a block that places no cell drawn with dummies fails} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror lib_interdigit -dev sg13_hv_nmos -w 1 -l 0.5 -ratio {2 2} -ref 1 -pattern interdigit -dummy 0 -ring psub
    coalt::block lib_btied -netlist $btied
    set failed [catch {coalt::check neighbours lib_btied} message]
    coalt::outdir ""
    list $failed $message
} -result {1 {coalt::check neighbours lib_btied: FAIL, 1 findings}} -output {*cannot run: lib_btied places no cell drawn with dummies*} -match glob

test neighbours-missing {a cell that was never drawn fails} -body {
    set folder [scratch]
    coalt::outdir $folder
    set failed [catch {coalt::check neighbours nothing} message]
    coalt::outdir ""
    list $failed $message
} -result {1 {coalt::check neighbours nothing: FAIL, 1 findings}} -output {*cannot run: no readable nothing.mag*} -match glob

# the extraction, every device line read

test read-ext-garbled {a MIM line without its second plate fails, naming the line} -body {
    list [catch {coalt::check::read_ext [file join $cases garbled_mim_extraction.txt]} message] $message
} -match glob -result {1 {garbled_mim_extraction.txt line 8: unreadable device line "device csubckt cap_cmim 14540 120*"}}

test read-ext-unknown {a device class that the check does not know fails} -body {
    list [catch {coalt::check::read_ext [file join $cases unknown_device_extraction.txt]} message] $message
} -match glob -result {1 {unknown_device_extraction.txt line 6: unreadable device line "device dsubckt dantenna*"}}

test read-ext-missing {a missing extraction fails} -body {
    catch {coalt::check::read_ext [file join $cases no_such.ext]}
} -result 1

# the ring check as typed, its rails taken from the subcircuit

test ring-typed-tgate {s5 as typed: its rings on VSS and VDD from its ports} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::tgate s5 -dummy half
    set check [coalt::check ring s5]
    coalt::outdir ""
    set check
} -result PASS -output {*ring s5: PASS (4 transistors inside their rings)*} -match glob

test ring-typed-bank {a capacitor bank as typed: every MIM line read, no transistor to ring} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::capbank bank -dev cap_cmim -total 0.5p -unit 8x8
    set check [coalt::check ring bank]
    coalt::outdir ""
    set check
} -result PASS -output {*ring bank: PASS (no transistors, * other devices)*} -match glob

test ring-typed-block {a block as typed: p+ rings on VSS and n+ rings on VDD} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block well_on_vdd -netlist [file join $cases ring_cases.spice]
    set check [coalt::check ring well_on_vdd]
    coalt::outdir ""
    set check
} -result PASS -output {*ring well_on_vdd: PASS (2 transistors inside their rings)*} -match glob

test ring-typed-block-well {a block whose n-well ring is on a port other than VDD fails, though LVS would pass} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block well_off_vdd -netlist [file join $cases ring_cases.spice]
    set failed [catch {coalt::check ring well_off_vdd} message]
    coalt::outdir ""
    list $failed $message
} -result {1 {coalt::check ring well_off_vdd: FAIL, 1 findings}} -output {*has its body on NW, not on the rail VDD*} -match glob

test ring-typed-library-cell {a mirror as typed: its rings on B} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror rowcell -dev sg13_hv_pmos -w 1 -l 0.5 -ratio {2 1} -pattern row -dummy 1 -ring nwell
    set check [coalt::check ring rowcell]
    coalt::outdir ""
    set check
} -result PASS -output {*ring rowcell: PASS*} -match glob

scratch_cleanup
cleanupTests
