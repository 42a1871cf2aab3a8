package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] .. .. tcl study sigma.tcl]

set cases [file normalize [file join [file dirname [info script]] .. cases]]
set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build]

# pair sigma at which 4 sigma of DNL is exactly 0.5 LSB
set edge [expr {0.5 / 4.0 * sqrt(2.0) / sqrt(31.0)}]

proc rows {candidates sigma {margin 0.1}} {
    set rows {}
    foreach candidate $candidates {
        lassign $candidate w l own
        foreach corner {tt ss_hot ff_cold} {
            lappend rows [list $w $l $corner [expr {$corner eq "ff_cold" ? $own : $sigma}] $margin]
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

test study-choose-saturation {a margin just under 50 mV at one corner is passed over, just over is taken} -body {
    set large [rows {{4 4 0.01}} 0.01 0.2]
    set under [concat [rows {{2 3 0.01}} 0.01 0.2] $large]
    set over $under
    lset under 2 4 0.0499
    lset over 2 4 0.0501
    list [study::choose $under] [study::choose [lreverse $under]] \
        [study::choose $over] [study::choose [lreverse $over]]
} -result {{4 4} {4 4} {2 3} {2 3}}

test study-choose-crossing {a crossing holds the margin alone: just under 50 mV rejects, its sigma is not read} -body {
    set rows [concat [rows {{2 3 0.01}} 0.01] [rows {{4 4 0.01}} 0.01]]
    set under [concat $rows [list {2 3 hot_low "" 0.0499} {4 4 hot_low "" 0.2}]]
    set over [concat $rows [list {2 3 hot_low "" 0.0501} {4 4 hot_low "" 0.2}]]
    list [study::choose $under] [study::choose [lreverse $under]] [study::choose $over]
} -result {{4 4} {4 4} {2 3}}

test study-choose-none {no candidate within the limit is an error} -body {
    study::choose [rows {{2 3 0.05} {4 4 0.04}} 0.05]
} -returnCodes error -result {no candidate meets 4.0 sigma of DNL within 0.5 LSB and 50 mV of saturation margin at every corner}

test study-pelgrom-hand {Pelgrom estimate from the kit's 7 mV um and 0.5 % um, against a hand sum} -body {
    # W 4, L 2, gm/I 9.8: sqrt(2) x hypot(9.8 x 0.007, 0.005) / sqrt(8) = 3.439 %
    format %.5f [study::pelgrom 4 2 9.8]
} -result 0.03439

# sampling error and seeds

test study-samples-edge {557 samples hold sigma to 3 %, 556 do not} -body {
    list [catch {study::check_samples 557}] [catch {study::check_samples 556} message] $message
} -result {0 1 {556 samples estimate sigma to 3.00 %, more than 3 %}}

test study-samples-garbled {one sample gives no sigma at all} -body {
    study::check_samples 1
} -returnCodes error -match glob -result {1 samples estimate sigma to *}

test study-seed-corners {the five corners of the specification get five seeds} -body {
    set corners [study::corners [file join $root signoff stim_channel.limits.toml]]
    set seeds [lmap corner $corners index [lsearch -all $corners *] {study::seed 1 $index}]
    list [llength $seeds] [llength [lsort -unique $seeds]]
} -result {5 5}

# second method for the spread at the MSB step

test study-msb-spread {a numerical Monte Carlo of 20000 DACs gives the closed form within 4 %} -body {
    lassign [study::msb_spread 0.02 20000 5] pair msb
    set ratio [expr {$msb / [study::dnl_sigma $pair]}]
    expr {$ratio > 0.96 && $ratio < 1.04}
} -result 1

test study-msb-spread-order {the spread does not depend on which of two unit sigmas comes first} -body {
    set small [lindex [study::msb_spread 0.01 4000 3] 1]
    set large [lindex [study::msb_spread 0.03 4000 3] 1]
    list [expr {$large > 2.5 * $small}] [expr {$large < 3.5 * $small}]
} -result {1 1}

# what ngspice prints

test study-result-good {all figures present} -body {
    study::read_result "samples = 2.000000e+02\nop1.current = 3.8e-06\nop1.sigma = 2.4e-02\nop1.gm_over_id = 5.3\nop1.margin = -1.2e-02\n" 200
} -result {current 3.8e-06 sigma 2.4e-02 gmid 5.3 samples 2.000000e+02 margin -1.2e-02}

test study-result-empty {an empty run} -body {
    study::read_result "" 200
} -returnCodes error -result {no current in the ngspice output}

test study-result-garbled {a sigma that is not a number} -body {
    study::read_result "samples = 200\ncurrent = 3.8e-06\nsigma = nan(x)\ngm_over_id = 5.3\nmargin = 0.1\n" 200
} -returnCodes error -result {no sigma in the ngspice output}

test study-result-short {fewer samples than asked for} -body {
    study::read_result "samples = 199\ncurrent = 3.8e-06\nsigma = 0.02\ngm_over_id = 5.3\nmargin = 0.1\n" 200
} -returnCodes error -result {ngspice ran 199 samples, not 200}

test study-result-no-margin {a run without its saturation margin} -body {
    study::read_result "samples = 200\ncurrent = 3.8e-06\nsigma = 0.02\ngm_over_id = 5.3\n" 200
} -returnCodes error -result {no margin in the ngspice output}

test study-vrefn-good {VREFN as the bias deck prints it} -body {
    study::read_vrefn "Circuit: x\nvrefn = 3.577621e-01\n"
} -result 3.577621e-01

test study-vrefn-missing {a bias run that printed no VREFN} -body {
    study::read_vrefn "Circuit: x\n"
} -returnCodes error -result {no vrefn in the ngspice output}

test study-vrefn-range {a VREFN of 0 V from a bias that never started} -body {
    study::read_vrefn "vrefn = 1.2e-09\n"
} -returnCodes error -result {VREFN of 1.2e-09 V is outside 0.1 V to 1 V}

test study-result-error {a run that ngspice reports as failed} -body {
    study::read_result "Error: unknown subckt\nsamples = 200\ncurrent = 3.8e-06\nsigma = 0.02\ngm_over_id = 5.3\nmargin = 0.1\n" 200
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

test study-seed-repeats {a corner's seed gives the same draw on a rerun, the next corner's seed another} -body {
    set corner {name tt process tt temp 27}
    set folder [scratch]
    set one [study::read_result [run $folder/a [study::deck 4 3 $corner 20 [study::seed 1 0] 0.35]] 20]
    set two [study::read_result [run $folder/b [study::deck 4 3 $corner 20 [study::seed 1 0] 0.35]] 20]
    set three [study::read_result [run $folder/c [study::deck 4 3 $corner 20 [study::seed 1 1] 0.35]] 20]
    list [expr {$one eq $two}] [expr {[dict get $one sigma] ne [dict get $three sigma]}]
} -result {1 1}

test study-bias-run {the channel's bias gives VREFN near 4 uA times 2 x 100 um of rppd at tt} -body {
    set folder [scratch]
    study::prepare $folder [study::bias_deck {name tt process tt temp 27}] bias.sp
    set ::env(PDK) ihp-sg13g2
    catch {exec sh -c {cd "$1" && exec ngspice -b bias.sp 2>&1} sh $folder} output
    # by hand: 4 uA x (260 ohm x 200 um / 0.506 um + 4 x 70 ohm) = 0.412 V
    set vrefn [study::read_vrefn $output]
    expr {$vrefn > 0.39 && $vrefn < 0.44}
} -result 1

test study-missing-model {a process the kit does not have stops the run} -body {
    set output [run [scratch] [study::deck 2 3 {name x process nokit temp 27} 5 1 0.35]]
    study::read_result $output 5
} -returnCodes error -result {ngspice failed: ERROR, library file cornerMOShv.lib, section definition mos_nokit_mismatch not found}

# the build's own study run

test study-build-pelgrom {Monte Carlo against Pelgrom at the chosen size, within 25 %, at the five corners and four crossings of the build} -body {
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
} -result {1 1 1 1 1 1 1 1 1}

scratch_cleanup
cleanupTests
