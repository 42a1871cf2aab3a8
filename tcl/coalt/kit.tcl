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
        track_pitch 0.42
        bus_width 0.30
        bus_pitch 0.60
        unit_gap 0.30
        tap_width 0.36
        ring_clearance 0.60
        nwell_margin 0.62
        pin_margin 0.50
        pin_pitch 0.48
    }

    # a unit carries one row of contacts along W
    variable unit_wmin 0.30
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
