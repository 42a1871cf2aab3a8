namespace eval study {
    variable lsb 4e-6
    variable bias 2e-6
    variable margin 0.05
    variable spread 0.03
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    variable netlist [file normalize [file join [file dirname [info script]] .. .. design stim_channel stim_channel.spice]]
}

# VREFN of the channel's bias at a corner, nominal models
proc study::bias_deck {corner} {
    variable bias
    variable netlist
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    set vdd [expr {[dict exists $corner vdd] ? [dict get $corner vdd] : 3.3}]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    return [string map [list @PROCESS@ $process @TEMP@ $temp @VDD@ $vdd @RES@ $res \
        @BIAS@ $bias @NETLIST@ $netlist] {channel bias, @PROCESS@ at @TEMP@ C, @VDD@ V, resistors @RES@
.lib cornerMOShv.lib mos_@PROCESS@
.lib cornerRES.lib res_@RES@
.include @NETLIST@
.options temp=@TEMP@ tnom=27
vdd vdd 0 @VDD@
ibias vdd ibias @BIAS@
xbias vdd 0 ibias vdd 0 bn bp vrefn vrefp stim_bias
.control
op
let vrefn = v(vrefn)
print vrefn
.endc
.end
}]
}

# ngspice deck of a unit pair mirrored from a diode-connected unit at the LSB
# current, drains at VREFN, where OTA1 holds the summing node. Each sample
# redraws the kit's mismatch with reset; setseed makes the draw the same on
# every run. The saturation margin is the least VDS - VDSAT of the pair over
# the samples, from the model's own vdss.
proc study::deck {w l corner samples seed drain} {
    variable lsb
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    return [string map [list @W@ $w @L@ $l @PROCESS@ $process @TEMP@ $temp \
        @SAMPLES@ $samples @SEED@ $seed @LSB@ $lsb @DRAIN@ $drain] {unit pair mismatch, W = @W@ um, L = @L@ um, @PROCESS@ at @TEMP@ C
.lib cornerMOShv.lib mos_@PROCESS@_mismatch
.options temp=@TEMP@ tnom=27
iref 0 gate @LSB@
xref gate gate 0 0 sg13_hv_nmos w=@W@u l=@L@u ng=1
xa da gate 0 0 sg13_hv_nmos w=@W@u l=@L@u ng=1
xb db gate 0 0 sg13_hv_nmos w=@W@u l=@L@u ng=1
va da 0 @DRAIN@
vb db 0 @DRAIN@
.control
setseed @SEED@
let samples = @SAMPLES@
let ia = vector(samples)
let ib = vector(samples)
let gmid = vector(samples)
let headroom = vector(samples)
let k = 0
dowhile k < samples
  reset
  op
  let ia[k] = -i(va)
  let ib[k] = -i(vb)
  let gmid[k] = @n.xa.nsg13_hv_nmos[gm] / @n.xa.nsg13_hv_nmos[ids]
  let ma = @n.xa.nsg13_hv_nmos[vds] - @n.xa.nsg13_hv_nmos[vdss]
  let mb = @n.xb.nsg13_hv_nmos[vds] - @n.xb.nsg13_hv_nmos[vdss]
  let headroom[k] = ma
  if mb < ma
    let headroom[k] = mb
  end
  let k = k + 1
end
let ratio = (ia - ib) / ((ia + ib) / 2)
let centre = mean(ratio)
let current = mean(ia)
let sigma = sqrt(mean((ratio - centre) * (ratio - centre)))
let gm_over_id = mean(gmid)
let margin = vecmin(headroom)
print samples current sigma gm_over_id margin
.endc
.end
}]
}

# A run folder: the kit's ngspice set-up with one thread, and the deck.
# ngspice starts OpenMP threads for device loading unless num_threads is set.
proc study::prepare {folder deck {name pair.sp}} {
    variable kit
    file mkdir $folder
    file copy -force [file join $kit .spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $deck
    close $channel
}

proc study::failed {text} {
    if {[regexp -nocase -line {^error.*$|^.*could not find.*$} $text line]} {
        return -code error "ngspice failed: $line"
    }
}

# Figures printed by one pair run. Anything missing, or a run that ngspice
# reported as failed, is an error.
proc study::read_result {text samples} {
    failed $text
    set result {}
    foreach {key pattern} {
        current {^(?:\w+\.)?current = (\S+)$}
        sigma {^(?:\w+\.)?sigma = (\S+)$}
        gmid {^(?:\w+\.)?gm_over_id = (\S+)$}
        samples {^(?:\w+\.)?samples = (\S+)$}
        margin {^(?:\w+\.)?margin = (\S+)$}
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

proc study::read_vrefn {text} {
    failed $text
    if {![regexp -line {^vrefn = (\S+)$} $text -> value] || ![string is double -strict $value]} {
        return -code error "no vrefn in the ngspice output"
    }
    if {$value <= 0.1 || $value >= 1.0} {
        return -code error "VREFN of $value V is outside 0.1 V to 1 V"
    }
    return $value
}

# Each corner draws from its own seed: the base seed plus the corner's place
# in the limits file.
proc study::seed {base index} {
    return [expr {$base + $index}]
}

# relative standard error of a sigma estimated from N samples
proc study::sigma_error {samples} {
    return [expr {1.0 / sqrt(2.0 * ($samples - 1))}]
}

proc study::check_samples {samples} {
    variable spread
    if {$samples < 2 || [sigma_error $samples] > $spread} {
        return -code error "$samples samples estimate sigma to [format %.2f [expr {100 * [sigma_error [expr {max($samples, 2)}]]}]] %, more than [format %g [expr {100 * $spread}]] %"
    }
}

# sigma of one unit in LSB at the MSB transition of a 5-bit binary DAC
proc study::dnl_sigma {pair} {
    return [expr {sqrt(31.0) * $pair / sqrt(2.0)}]
}

# Second method for the DNL spread: a numerical Monte Carlo of 5-bit binary
# DACs of units with relative sigma UNIT. The pair sigma is taken from unit
# pairs as the ngspice deck takes it, and the DNL at the MSB step against the
# end-point line. Returns {pair_sigma msb_dnl_sigma}.
proc study::msb_spread {unit dacs seed} {
    expr {srand($seed)}
    set ratios {}
    set steps {}
    for {set dac 0} {$dac < $dacs} {incr dac} {
        set bits {}
        foreach weight {1 2 4 8 16} {
            set sum 0.0
            for {set k 0} {$k < $weight} {incr k} {
                set sum [expr {$sum + 1.0 + $unit * [normal]}]
            }
            lappend bits $sum
        }
        lassign $bits b0 b1 b2 b3 b4
        set lsb [expr {($b0 + $b1 + $b2 + $b3 + $b4) / 31.0}]
        lappend steps [expr {($b4 - ($b0 + $b1 + $b2 + $b3)) / $lsb - 1.0}]
        set a [expr {1.0 + $unit * [normal]}]
        set b [expr {1.0 + $unit * [normal]}]
        lappend ratios [expr {($a - $b) / (($a + $b) / 2.0)}]
    }
    return [list [deviation $ratios] [deviation $steps]]
}

proc study::normal {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}]
}

proc study::deviation {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# The smallest gate area whose 4 sigma DNL is within 0.5 LSB at every corner,
# among units that keep VDS - VDSAT of at least 50 mV at VREFN at every corner.
# RESULTS is a list of {w l corner sigma_pair margin}, with an empty sigma for a
# corner that holds the margin alone; ties go to the narrower unit.
proc study::choose {results {bound 0.5} {sigmas 4.0} {headroom ""}} {
    variable margin
    if {$headroom eq ""} {
        set headroom $margin
    }
    set worst {}
    set lowest {}
    foreach row $results {
        lassign $row w l corner sigma saturation
        set key [list $w $l]
        if {![dict exists $worst $key]} {
            dict set worst $key 0.0
        }
        if {$sigma ne "" && $sigma > [dict get $worst $key]} {
            dict set worst $key $sigma
        }
        if {![dict exists $lowest $key] || $saturation < [dict get $lowest $key]} {
            dict set lowest $key $saturation
        }
    }
    set best ""
    dict for {key sigma} $worst {
        lassign $key w l
        if {$sigmas * [dnl_sigma $sigma] > $bound || [dict get $lowest $key] < $headroom} {
            continue
        }
        set area [expr {$w * $l}]
        if {$best eq "" || $area < [lindex $best 0] - 1e-9 ||
            (abs($area - [lindex $best 0]) < 1e-9 && $w < [lindex $best 1])} {
            set best [list $area $w $l]
        }
    }
    if {$best eq ""} {
        return -code error "no candidate meets $sigmas sigma of DNL within $bound LSB and [format %g [expr {1000 * $headroom}]] mV of saturation margin at every corner"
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
proc study::report {path table chosen corners crossings vrefn seeds samples candidates} {
    variable margin
    set names [lmap corner $corners {dict get $corner name}]
    set text ".. written by tcl/study/unit_sigma.tcl ($samples samples at each corner); do not edit\n\n"
    append text ".. list-table:: Corners, seeds and VREFN of the channel's bias\n"
    append text "   :header-rows: 1\n\n"
    append text "   * - corner\n     - MOS\n     - temperature (°C)\n     - VDD (V)\n     - resistors\n"
    append text "     - rules\n     - seed\n     - VREFN (V)\n"
    foreach corner [concat $corners $crossings] {
        set name [dict get $corner name]
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
        set vdd [expr {[dict exists $corner vdd] ? [dict get $corner vdd] : 3.3}]
        set rules [expr {$name in $names ? "DNL and margin" : "margin"}]
        append text "   * - $name\n     - [dict get $corner process]\n     - [dict get $corner temp]\n     - $vdd\n"
        append text "     - $res\n     - $rules\n     - [dict get $seeds $name]\n     - [format %.3f [dict get $vrefn $name]]\n"
    }

    append text "\n.. list-table:: 4 sigma of DNL at the MSB transition, in LSB, and the least VDS - VDSAT at VREFN over every corner\n"
    append text "   :header-rows: 1\n\n"
    append text "   * - W (um)\n     - L (um)\n     - W·L (um²)\n"
    foreach name $names {
        append text "     - $name\n"
    }
    append text "     - margin (mV)\n"
    foreach candidate $candidates {
        lassign $candidate w l
        set least ""
        set cells {}
        foreach row $table {
            lassign $row rw rl corner current sigma gmid count headroom
            if {$rw != $w || $rl != $l} {
                continue
            }
            if {$corner in $names} {
                lappend cells [format %.3f [expr {4 * [dnl_sigma $sigma]}]]
            }
            if {$least eq "" || $headroom < $least} {
                set least $headroom
            }
        }
        append text "   * - $w\n     - $l\n     - [format %g [expr {$w * $l}]]\n"
        foreach cell $cells {
            append text "     - $cell\n"
        }
        append text "     - [format %.0f [expr {1000 * $least}]]\n"
    }

    lassign $chosen w l
    append text "\n.. list-table:: The chosen unit, Monte Carlo sigma against the Pelgrom estimate\n"
    append text "   :header-rows: 1\n\n"
    append text "   * - corner\n     - gm/I (1/V)\n     - margin (mV)\n     - Monte Carlo\n     - Pelgrom\n     - ratio\n"
    foreach name $names {
        foreach row $table {
            lassign $row rw rl corner current sigma gmid count headroom
            if {$rw == $w && $rl == $l && $corner eq $name} {
                set estimate [pelgrom $w $l $gmid]
                append text "   * - $name\n     - [format %.2f $gmid]\n     - [format %.0f [expr {1000 * $headroom}]]\n"
                append text "     - [format %.2f [expr {100 * $sigma}]] %\n"
                append text "     - [format %.2f [expr {100 * $estimate}]] %\n"
                append text "     - [format %.2f [expr {$sigma / $estimate}]]\n"
            }
        }
    }
    if {[llength $crossings]} {
        append text "\n.. list-table:: The chosen unit's VDS - VDSAT at the crossings\n"
        append text "   :header-rows: 1\n\n"
        append text "   * - crossing\n     - margin (mV)\n"
        foreach corner $crossings {
            set name [dict get $corner name]
            foreach row $table {
                lassign $row rw rl corner current sigma gmid count headroom
                if {$rw == $w && $rl == $l && $corner eq $name} {
                    append text "   * - $name\n     - [format %.0f [expr {1000 * $headroom}]]\n"
                }
            }
        }
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
