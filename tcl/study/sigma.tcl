namespace eval study {
    variable lsb 4e-6
    variable drain 0.35
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
}

# ngspice deck of a unit pair mirrored from a diode-connected unit at the LSB
# current, drains at the summing node. Each sample redraws the kit's mismatch
# with reset; setseed makes the draw the same on every run.
proc study::deck {w l corner samples seed} {
    variable lsb
    variable drain
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    return [string map [list @W@ $w @L@ $l @PROCESS@ $process @TEMP@ $temp \
        @SAMPLES@ $samples @SEED@ $seed @LSB@ $lsb @DRAIN@ $drain] {unit pair mismatch, W = @W@ um, L = @L@ um, @PROCESS@ at @TEMP@ C
.lib cornerMOShv.lib mos_@PROCESS@_mismatch
.options temp=@TEMP@ tnom=27
iref 0 gate @LSB@
xref gate gate 0 0 sg13_hv_nmos w=@W@u l=@L@u ng=1
vshift shifted gate 0
xa da shifted 0 0 sg13_hv_nmos w=@W@u l=@L@u ng=1
xb db shifted 0 0 sg13_hv_nmos w=@W@u l=@L@u ng=1
va da 0 @DRAIN@
vb db 0 @DRAIN@
.control
setseed @SEED@
let samples = @SAMPLES@
let ia = vector(samples)
let ib = vector(samples)
let gmid = vector(samples)
let ihigh = vector(samples)
let k = 0
dowhile k < samples
  reset
  op
  let ia[k] = -i(va)
  let ib[k] = -i(vb)
  alter vshift dc = 1m
  op
  let gmid[k] = ln(-i(va) / ia[k]) / 1m
  alter vshift dc = 0
  alter va dc = 1.0
  op
  let ihigh[k] = -i(va)
  alter va dc = @DRAIN@
  let k = k + 1
end
let ratio = (ia - ib) / ((ia + ib) / 2)
let centre = mean(ratio)
let current = mean(ia)
let sigma = sqrt(mean((ratio - centre) * (ratio - centre)))
let gm_over_id = mean(gmid)
let saturation = mean(ia) / mean(ihigh)
print samples current sigma gm_over_id saturation
.endc
.end
}]
}

# A run folder: the kit's ngspice set-up with one thread, and the deck.
# ngspice starts OpenMP threads for device loading unless num_threads is set.
proc study::prepare {folder deck} {
    variable kit
    file mkdir $folder
    file copy -force [file join $kit .spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder pair.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# Figures printed by one run: current, pair sigma, gm/I and the current at the
# summing node over that at 1 V. Anything missing, or a run that ngspice
# reported as failed, is an error.
proc study::read_result {text samples} {
    if {[regexp -nocase -line {^error.*$|^.*could not find.*$} $text line]} {
        return -code error "ngspice failed: $line"
    }
    set result {}
    foreach {key pattern} {
        current {^(?:\w+\.)?current = (\S+)$}
        sigma {^(?:\w+\.)?sigma = (\S+)$}
        gmid {^(?:\w+\.)?gm_over_id = (\S+)$}
        samples {^(?:\w+\.)?samples = (\S+)$}
        saturation {^(?:\w+\.)?saturation = (\S+)$}
    } {
        if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
            return -code error "no $key in the ngspice output"
        }
        dict set result $key $value
    }
    if {[dict get $result samples] != $samples} {
        return -code error "ngspice ran [dict get $result samples] samples, not $samples"
    }
    if {[dict get $result current] <= 0 || [dict get $result sigma] <= 0 || [dict get $result gmid] <= 0} {
        return -code error "ngspice gave a current, sigma or gm/I that is not positive"
    }
    return $result
}

# sigma of one unit in LSB at the MSB transition of a 5-bit binary DAC
proc study::dnl_sigma {pair} {
    return [expr {sqrt(31.0) * $pair / sqrt(2.0)}]
}

# The smallest gate area whose 4 sigma DNL is within 0.5 LSB at every corner,
# among units that stay in saturation at the summing node (their current there
# at least 90 % of that at 1 V). RESULTS is a list of {w l corner sigma_pair
# saturation}; ties go to the narrower unit.
proc study::choose {results {bound 0.5} {sigmas 4.0} {saturated 0.9}} {
    set worst {}
    set lowest {}
    foreach row $results {
        lassign $row w l corner sigma saturation
        set key [list $w $l]
        if {![dict exists $worst $key] || $sigma > [dict get $worst $key]} {
            dict set worst $key $sigma
        }
        if {![dict exists $lowest $key] || $saturation < [dict get $lowest $key]} {
            dict set lowest $key $saturation
        }
    }
    set best ""
    dict for {key sigma} $worst {
        lassign $key w l
        if {$sigmas * [dnl_sigma $sigma] > $bound || [dict get $lowest $key] < $saturated} {
            continue
        }
        set area [expr {$w * $l}]
        if {$best eq "" || $area < [lindex $best 0] - 1e-9 ||
            (abs($area - [lindex $best 0]) < 1e-9 && $w < [lindex $best 1])} {
            set best [list $area $w $l]
        }
    }
    if {$best eq ""} {
        return -code error "no candidate meets $sigmas sigma of DNL within $bound LSB at every corner"
    }
    return [lrange $best 1 2]
}

# Pelgrom estimate of the pair sigma from the kit's mismatch parameters
proc study::pelgrom {w l gmid {polarity nmos}} {
    variable kit
    set path [file join $kit models sg13g2_moshv_mismatch.lib]
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach name {delvto factuo} {
        if {![regexp -line "^\\.param sg13g2_hv_${polarity}_${name}_mm\\s*=\\s*(\\S+)" $text -> value($name)]} {
            return -code error "no $name mismatch parameter for $polarity in [file tail $path]"
        }
    }
    set area [expr {$w * $l}]
    set threshold [expr {$gmid * $value(delvto) / sqrt($area)}]
    set factor [expr {$value(factuo) / sqrt($area)}]
    return [expr {sqrt(2.0) * hypot($threshold, $factor)}]
}

# The [[corner]] tables of a limits file: name, process and temperature
proc study::corners {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set corners {}
    set inside 0
    foreach line $lines {
        if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
            set inside [expr {$table eq "corner"}]
            if {$inside} {
                lappend corners {}
            }
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            set inside 0
        }
        if {$inside && [regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*$} $line -> key value]} {
            set corner [lindex $corners end]
            dict set corner $key $value
            lset corners end $corner
        }
    }
    foreach corner $corners {
        foreach key {name process temp} {
            if {![dict exists $corner $key]} {
                return -code error "a corner in [file tail $path] has no $key"
            }
        }
    }
    if {![llength $corners]} {
        return -code error "no corners in [file tail $path]"
    }
    return $corners
}

# reStructuredText tables of the study, for the unit sizing report
proc study::report {path table chosen corners seed samples candidates} {
    set names [lmap corner $corners {dict get $corner name}]
    set text ".. written by tcl/study/unit_sigma.tcl (seed $seed, $samples samples); do not edit\n\n"
    append text ".. list-table:: 4 sigma of DNL at the MSB transition, in LSB, and the lowest saturation ratio\n"
    append text "   :header-rows: 1\n\n"
    append text "   * - W (um)\n     - L (um)\n     - W·L (um²)\n"
    foreach name $names {
        append text "     - $name\n"
    }
    append text "     - saturation\n"
    foreach candidate $candidates {
        lassign $candidate w l
        set saturation 1.0
        set cells {}
        foreach name $names {
            foreach row $table {
                lassign $row rw rl corner current sigma gmid count ratio
                if {$rw == $w && $rl == $l && $corner eq $name} {
                    lappend cells [format %.3f [expr {4 * [dnl_sigma $sigma]}]]
                    set saturation [expr {min($saturation, $ratio)}]
                }
            }
        }
        append text "   * - $w\n     - $l\n     - [format %g [expr {$w * $l}]]\n"
        foreach cell $cells {
            append text "     - $cell\n"
        }
        append text "     - [format %.3f $saturation]\n"
    }

    lassign $chosen w l
    append text "\n.. list-table:: Pair sigma of the chosen unit, Monte Carlo against the Pelgrom estimate\n"
    append text "   :header-rows: 1\n\n"
    append text "   * - corner\n     - gm/I (1/V)\n     - Monte Carlo\n     - Pelgrom\n     - ratio\n"
    foreach name $names {
        foreach row $table {
            lassign $row rw rl corner current sigma gmid
            if {$rw == $w && $rl == $l && $corner eq $name} {
                set estimate [pelgrom $w $l $gmid]
                append text "   * - $name\n     - [format %.2f $gmid]\n"
                append text "     - [format %.2f [expr {100 * $sigma}]] %\n"
                append text "     - [format %.2f [expr {100 * $estimate}]] %\n"
                append text "     - [format %.2f [expr {$sigma / $estimate}]]\n"
            }
        }
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
