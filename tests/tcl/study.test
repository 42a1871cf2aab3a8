package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] .. .. tcl study sigma.tcl]

set cases [file normalize [file join [file dirname [info script]] .. cases]]
set build [file normalize [file join [file dirname [info script]] .. .. build]]

# pair sigma at which 4 sigma of DNL is exactly 0.5 LSB
set edge [expr {0.5 / 4.0 * sqrt(2.0) / sqrt(31.0)}]

proc rows {candidates sigma {saturation 0.95}} {
    set rows {}
    foreach candidate $candidates {
        lassign $candidate w l own
        foreach corner {tt ss_hot ff_cold} {
            lappend rows [list $w $l $corner [expr {$corner eq "ff_cold" ? $own : $sigma}] $saturation]
        }
    }
    return $rows
}

test study-choose-inside {a unit just inside the 4 sigma limit is chosen over a larger one} -body {
    set inside [expr {$edge * 0.999}]
    list [study::choose [rows [list [list 2 3 $inside] [list 4 4 0.01]] 0.01]] \
        [study::choose [rows [list [list 4 4 0.01] [list 2 3 $inside]] 0.01]]
} -result {{2 3} {2 3}}

test study-choose-past {a unit just past the limit at one corner is passed over} -body {
    set past [expr {$edge * 1.001}]
    list [study::choose [rows [list [list 2 3 $past] [list 4 4 0.01]] 0.01]] \
        [study::choose [rows [list [list 4 4 0.01] [list 2 3 $past]] 0.01]]
} -result {{4 4} {4 4}}

test study-choose-tie {equal areas go to the narrower unit, in either order} -body {
    list [study::choose [rows {{4 2 0.01} {2 4 0.01}} 0.01]] \
        [study::choose [rows {{2 4 0.01} {4 2 0.01}} 0.01]]
} -result {{2 4} {2 4}}

test study-choose-saturation {a unit out of saturation at the summing node is passed over} -body {
    set rows [concat [rows {{2 3 0.01}} 0.01 0.899] [rows {{4 4 0.01}} 0.01 0.9]]
    list [study::choose $rows] [study::choose [lreverse $rows]]
} -result {{4 4} {4 4}}

test study-choose-none {no candidate within the limit is an error} -body {
    study::choose [rows {{2 3 0.05} {4 4 0.04}} 0.05]
} -returnCodes error -result {no candidate meets 4.0 sigma of DNL within 0.5 LSB at every corner}

test study-pelgrom-hand {Pelgrom estimate from the kit's 7 mV um and 0.5 % um, against a hand sum} -body {
    # W 4, L 2, gm/I 9.8: sqrt(2) x hypot(9.8 x 0.007, 0.005) / sqrt(8) = 3.439 %
    format %.5f [study::pelgrom 4 2 9.8]
} -result 0.03439

# what ngspice prints

test study-result-good {all figures present} -body {
    study::read_result "samples = 2.000000e+02\nop1.current = 3.8e-06\nop1.sigma = 2.4e-02\nop1.gm_over_id = 5.3\nop1.saturation = 9.6e-01\n" 200
} -result {current 3.8e-06 sigma 2.4e-02 gmid 5.3 samples 2.000000e+02 saturation 9.6e-01}

test study-result-empty {an empty run} -body {
    study::read_result "" 200
} -returnCodes error -result {no current in the ngspice output}

test study-result-garbled {a sigma that is not a number} -body {
    study::read_result "samples = 200\ncurrent = 3.8e-06\nsigma = nan(x)\ngm_over_id = 5.3\nsaturation = 0.96\n" 200
} -returnCodes error -result {no sigma in the ngspice output}

test study-result-short {fewer samples than asked for} -body {
    study::read_result "samples = 199\ncurrent = 3.8e-06\nsigma = 0.02\ngm_over_id = 5.3\nsaturation = 0.96\n" 200
} -returnCodes error -result {ngspice ran 199 samples, not 200}

test study-result-error {a run that ngspice reports as failed} -body {
    study::read_result "Error: unknown subckt\nsamples = 200\ncurrent = 3.8e-06\nsigma = 0.02\ngm_over_id = 5.3\nsaturation = 0.96\n" 200
} -returnCodes error -match glob -result {ngspice failed: Error*}

# corners from a limits file

test study-corners {corner tables only, in order} -body {
    lmap corner [study::corners [file join $cases corners.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner temp]
    }
} -result {{slow ss 85} {fast ff -40}}

test study-corners-incomplete {a corner without its temperature} -body {
    study::corners [file join $cases corners_notemp.toml]
} -returnCodes error -result {a corner in corners_notemp.toml has no temp}

# real ngspice runs, a few samples each

proc run {folder deck} {
    study::prepare $folder $deck
    set ::env(PDK) ihp-sg13g2
    catch {exec sh -c {cd "$1" && exec ngspice -b pair.sp 2>&1} sh $folder} output
    return $output
}

test study-seed-repeats {the same seed gives the same figures to the last digit, another seed does not} -body {
    set corner {name tt process tt temp 27}
    set folder [scratch]
    set one [study::read_result [run $folder/a [study::deck 2 3 $corner 20 7]] 20]
    set two [study::read_result [run $folder/b [study::deck 2 3 $corner 20 7]] 20]
    set three [study::read_result [run $folder/c [study::deck 2 3 $corner 20 8]] 20]
    list [expr {$one eq $two}] [expr {[dict get $one sigma] ne [dict get $three sigma]}]
} -result {1 1}

test study-missing-model {a process the kit does not have stops the run} -body {
    set output [run [scratch] [study::deck 2 3 {name x process nokit temp 27} 5 1]]
    study::read_result $output 5
} -returnCodes error -result {ngspice failed: ERROR, library file cornerMOShv.lib, section definition mos_nokit_mismatch not found}

# the build's own study run

test study-build-pelgrom {Monte Carlo against Pelgrom at the chosen size, within 25 %, in the build} -body {
    source [file join $build sizes.tcl]
    set channel [open [file join $build study results.txt]]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set ratios {}
    foreach line $lines {
        lassign $line w l corner current sigma gmid
        if {$w == $unit_w && $l == $unit_l} {
            set ratio [expr {$sigma / [study::pelgrom $w $l $gmid]}]
            lappend ratios [expr {$ratio > 0.8 && $ratio < 1.25}]
        }
    }
    set ratios
} -result {1 1 1 1 1}

scratch_cleanup
cleanupTests
