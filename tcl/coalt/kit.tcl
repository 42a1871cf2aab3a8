namespace eval coalt::kit {
    variable name ihp-sg13g2

    # Magic layer names and kit limits of the 3.3 V devices
    variable devices {
        sg13_hv_nmos {
            polarity n gate hvnfet diffusion hvndiff contact hvndc
            tap hvpsd tapcontact hvpsc ring psub tapdevice ptap1
            lmin 0.45 wmin 0.15
        }
        sg13_hv_pmos {
            polarity p gate hvpfet diffusion hvpdiff contact hvpdc
            tap hvnsd tapcontact hvnsc ring nwell tapdevice ntap1
            lmin 0.45 wmin 0.15
        }
    }

    # drawing rules in um, on the kit's 5 nm grid
    variable rules {
        grid 0.005
        contact 0.16
        activ_contact 0.07
        contact_gate 0.11
        poly_endcap 0.18
        polycontact_activ 0.15
        poly_contact 0.07
        metal1_contact 0.05
        metal1_space 0.18
        via 0.20
        via_endcap 0.06
        metal2_width 0.20
        metal2_space 0.21
        track_pitch 0.42
        bus_width 0.30
        bus_pitch 0.60
        unit_gap 0.30
        tap_width 0.36
        ring_clearance 0.60
        nwell_margin 0.62
        pin_margin 0.50
        pin_pitch 0.48
        cell_gap 2.00
        channel_margin 1.00
        strap_width 1.00
        strap_pitch 1.60
        wide_width 1.00
        wide_space 0.24
    }

    # a unit carries one row of contacts along W
    variable unit_wmin 0.30

    # MIM capacitors: the kit's model files and terminals, and its MIM rules in um
    variable capacitors {
        cap_cmim {
            models capacitors_mod.lib corners cornerCAP.lib typical cap_typ terminals {PLUS MINUS}
            side_min 1.14 area_min 1.3 area_max 5625 chip_area_max 174800
        }
    }
    variable mim_rules {
        plate 0.60
        topvia_cut 0.42
        topvia_pad 0.62
        topvia_enclosure 0.42
        topmetal_width 1.64
        topmetal_space 1.64
        metal5_space 0.24
        frame 0.10
        link_width 1.00
        metal_pad 0.40
        stack_offset 1.20
        topvia_mim 1.17
    }
}

proc coalt::kit::rule {key} {
    variable rules
    return [dict get $rules $key]
}

proc coalt::kit::device {command dev} {
    variable devices
    if {![dict exists $devices $dev]} {
        return -code error "$command: -dev $dev is not a device of this library\
            (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $dev]
}

# round to the kit grid, in um
proc coalt::kit::snap {value} {
    set steps [expr {round($value / 0.005)}]
    return [expr {$steps * 0.005}]
}

proc coalt::kit::ongrid {value} {
    set steps [expr {$value / 0.005}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc coalt::kit::mim_rule {key} {
    variable mim_rules
    return [dict get $mim_rules $key]
}

proc coalt::kit::capacitor {command dev} {
    variable capacitors
    if {![dict exists $capacitors $dev]} {
        return -code error "$command: -dev $dev is not a MIM capacitor of this library\
            (known: [join [dict keys $capacitors] {, }])"
    }
    return [dict get $capacitors $dev]
}

proc coalt::kit::models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set"
    }
    variable name
    return [file join $env(PDK_ROOT) $name libs.tech ngspice models]
}

# SPICE cards of a model file in lower case; ngspice also ends a line at $
proc coalt::kit::cards {path} {
    lassign [coalt::spice::cards $path {$;}] cards
    return [lmap card $cards {string tolower [lindex $card 1]}]
}

# name=value pairs of a card, with spaces around = allowed
proc coalt::kit::pairs {text} {
    set pairs {}
    foreach {-> key value} [regexp -all -inline {([a-z_][a-z0-9_]*)\s*=\s*([^\s=()]+)} \
            [regsub -all {\s*=\s*} $text =]] {
        dict set pairs $key $value
    }
    return $pairs
}

# Area capacitance in F/um2 and perimeter capacitance in F/um of a MIM, read
# from the kit's ngspice model with the typical section of its corner file.
proc coalt::kit::mim_model {dev} {
    variable capacitors
    set capacitor [dict get $capacitors $dev]
    set folder [models]
    set path [file join $folder [dict get $capacitor models]]
    set cards [cards $path]

    # the subcircuit, its scale and the model of its capacitor
    set start [lsearch -regexp $cards "^\\.subckt\\s+$dev\\s"]
    if {$start < 0} {
        return -code error "no .subckt $dev in $path"
    }
    set scale 1.0
    set model ""
    foreach card [lrange $cards $start+1 end] {
        if {[string match .ends* $card]} {
            break
        }
        if {[string match .param* $card] && [dict exists [pairs $card] sf]} {
            set scale [coalt::spice::value [dict get [pairs $card] sf]]
        }
        if {$model eq "" && [regexp {^c\S*\s+\S+\s+\S+\s+([a-z_]\w*)\s} $card -> found]} {
            set model $found
        }
    }
    if {$model eq ""} {
        return -code error "no capacitor with a model in .subckt $dev of $path"
    }
    set card [lsearch -inline -regexp $cards "^\\.model\\s+$model\\s+c\\s"]
    if {$card eq ""} {
        return -code error "no .model $model in $path"
    }
    set parameters [pairs $card]
    foreach key {cj cjsw} {
        if {![dict exists $parameters $key]} {
            return -code error ".model $model of $path has no $key"
        }
    }

    # the typical values of the corner parameters it names
    set corners [file join $folder [dict get $capacitor corners]]
    set section [dict get $capacitor typical]
    set typical {}
    set inside 0
    foreach card [cards $corners] {
        if {[regexp {^\.lib\s+(\S+)$} $card -> name]} {
            set inside [expr {$name eq $section}]
        } elseif {[string match .endl* $card]} {
            set inside 0
        } elseif {$inside && [string match .param* $card]} {
            set typical [dict merge $typical [pairs $card]]
        }
    }
    set values {}
    foreach key {cj cjsw} {
        set value [dict get $parameters $key]
        if {[dict exists $typical $value]} {
            set value [dict get $typical $value]
        }
        if {[catch {coalt::spice::value $value} number]} {
            return -code error "$key = $value of .model $model is not a number in section $section of $corners"
        }
        lappend values $number
    }

    # the subcircuit hands its capacitor w/sf and l/sf, so CJ is per square of sf
    lassign $values area perimeter
    set ratio [expr {1e-6 / $scale}]
    return [dict create area [expr {$area * $ratio * $ratio}] perimeter [expr {$perimeter * $ratio}] \
        model $model path $path]
}
