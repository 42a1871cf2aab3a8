package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set cases [file normalize [file join [file dirname [info script]] .. cases]]
set design [file normalize [file join [file dirname [info script]] .. .. design]]
set sinkbias [file join $design stim_channel sink_bias.spice]

proc readfile {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# names and contents of every file in a folder
proc snapshot {folder} {
    set result {}
    foreach name [files $folder] {
        lappend result $name [readfile [file join $folder $name]]
    }
    return $result
}

# a bad call in a folder that already holds a file; returns whether it
# failed, whether the folder is as it was, and the message
proc badblock {args} {
    set folder [scratch]
    set channel [open [file join $folder keep.txt] w]
    puts $channel "left alone"
    close $channel
    set before [snapshot $folder]
    coalt::outdir $folder
    set failed [catch {coalt::block {*}$args} message]
    coalt::outdir ""
    set hidden [glob -nocomplain -directory $folder -types hidden .coalt*]
    return [list $failed [expr {[snapshot $folder] eq $before && ![llength $hidden]}] $message]
}

# every entry of a folder, hidden ones too: a link by its target, a file
# by its time and contents
proc dated {folder} {
    set result {}
    foreach name [lsort [glob -nocomplain -tails -directory $folder * .*]] {
        set path [file join $folder $name]
        if {$name in {. ..}} {
            continue
        } elseif {[file type $path] eq "link"} {
            lappend result $name [list link [file readlink $path]]
        } elseif {[file isfile $path]} {
            lappend result $name [list [file mtime $path] [readfile $path]]
        } else {
            lappend result $name [file type $path]
        }
    }
    return $result
}

# Date every file of a folder back and make a call there with the output in
# it too; returns whether the call failed, whether the folder is exactly as
# it was, and the message. Files are dated back so that a file written again
# with the same contents still shows.
proc inplace {folder args} {
    foreach name [files $folder] {
        file mtime [file join $folder $name] 1000000000
    }
    set before [dated $folder]
    set here [pwd]
    cd $folder
    set failed [catch {coalt::block {*}$args} message]
    cd $here
    list $failed [expr {[dated $folder] eq $before}] $message
}

proc instances {path} {
    set result {}
    foreach {-> cell instance transform} [regexp -all -inline -line \
            {^use (\S+) (\S+)\ntimestamp \d+\ntransform (.*)$} [readfile $path]] {
        lappend result $instance [lmap index {0 1 3 4} {lindex $transform $index}]
    }
    return $result
}

# the call as typed

test block-as-typed {from the netlist's own folder the input file is left byte for byte} -body {
    set folder [scratch]
    file copy $sinkbias $folder
    set before [readfile [file join $folder sink_bias.spice]]
    set here [pwd]
    cd $folder
    set status [catch {
        coalt::block sink_bias -netlist sink_bias.spice
        coalt::check ring sink_bias -psub VSS -nwell VDD
    } message]
    cd $here
    list $status [expr {[readfile [file join $folder sink_bias.spice]] eq $before}] \
        [file exists [file join $folder sink_bias.mag]] \
        [llength [glob -nocomplain -directory $folder -types hidden .coalt*]]
} -result {0 1 1 0}

test block-as-typed-twice {a second call from the netlist's folder writes all but the netlist again} -body {
    set folder [scratch]
    file copy $sinkbias $folder
    set before [readfile [file join $folder sink_bias.spice]]
    set here [pwd]
    cd $folder
    set status [catch {
        coalt::block sink_bias -netlist sink_bias.spice
        set first [files $folder]
        foreach name $first {
            file mtime [file join $folder $name] 1000000000
        }
        coalt::block sink_bias -netlist sink_bias.spice
    } message]
    cd $here
    set kept [lmap name [files $folder] {
        expr {[file mtime [file join $folder $name]] == 1000000000 ? $name : [continue]}
    }]
    list $status [expr {[files $folder] eq $first}] $kept \
        [expr {[readfile [file join $folder sink_bias.spice]] eq $before}]
} -result {0 1 sink_bias.spice 1}

# files the call must not write: its inputs, and the cells that it places

test block-outputs {the files that the check covers are the files that the block writes} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block sink_bias -netlist $sinkbias
    set circuit [coalt::block::subcircuit coalt::block $sinkbias sink_bias]
    set parts [coalt::block::resolve coalt::block $sinkbias sink_bias [dict get $circuit instances]]
    set outputs [coalt::block::outputs sink_bias $parts $folder 0]
    coalt::outdir ""
    set names [lsort -unique [lmap {path what owner} $outputs {file tail $path}]]
    list [expr {$names eq [files $folder]}] [llength $names]
} -result {1 20}

test block-netlist-clobber {a netlist named as the cell of one of its instances is refused} -body {
    set folder [scratch]
    file copy [file join $cases block_clobber.spice] [file join $folder blk2_xm1.spice]
    inplace $folder blk2 -netlist blk2_xm1.spice
} -match glob -result {1 1 {coalt::block: the cell of instance XM1 would be written to */blk2_xm1.spice, which is the input netlist}}

test block-place-clobber {a placement file named as the block's layout is refused} -body {
    set folder [scratch]
    file copy [file join $cases block_clobber.spice] $folder
    file copy [file join $cases block_clobber.place] [file join $folder blk2.mag]
    inplace $folder blk2 -netlist block_clobber.spice -place blk2.mag
} -match glob -result {1 1 {coalt::block: the block blk2 would be written to */blk2.mag, which is the placement file}}

test block-netlist-link {a netlist reached through a link is compared by the file it names} -body {
    set folder [scratch]
    set inputs [scratch]
    file copy [file join $cases block_clobber.spice] [file join $folder blk2_xm2.spice]
    file link -symbolic [file join $inputs blk2.spice] [file join $folder blk2_xm2.spice]
    file mtime [file join $folder blk2_xm2.spice] 1000000000
    set before [dated $inputs]
    coalt::outdir $folder
    set result [inplace $folder blk2 -netlist [file join $inputs blk2.spice]]
    coalt::outdir ""
    lappend result [expr {[dated $inputs] eq $before}]
} -match glob -result {1 1 {coalt::block: the cell of instance XM2 would be written to */blk2_xm2.spice, which is the input netlist} 1}

test block-link-in-output {a link in the output folder to the netlist counts as the netlist} -body {
    set folder [scratch]
    set inputs [scratch]
    file copy [file join $cases block_clobber.spice] $inputs
    file link -symbolic [file join $folder blk2_xm1.mag] [file join $inputs block_clobber.spice]
    file mtime [file join $inputs block_clobber.spice] 1000000000
    set before [dated $inputs]
    coalt::outdir $folder
    set result [inplace $folder blk2 -netlist [file join $inputs block_clobber.spice]]
    coalt::outdir ""
    lappend result [expr {[dated $inputs] eq $before}]
} -match glob -result {1 1 {coalt::block: the cell of instance XM1 would be written to */blk2_xm1.mag, which is the input netlist} 1}

test block-placed-cell-clobber {a device cell that would replace a cell the block places is refused} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::device blk3_xm1 -dev sg13_hv_nmos -w 1 -l 0.5
    set result [inplace $folder blk3 -netlist [file join $cases block_clobber.spice]]
    coalt::outdir ""
    set result
} -match glob -result {1 1 {coalt::block: the cell of instance XM1 would be written to */blk3_xm1.mag, which is a file of cell blk3_xm1, placed by instance X1}}

test block-resistor-clobber {a device cell named as the resistor of another instance is refused} -body {
    badblock blk4 -netlist [file join $cases block_clobber.spice]
} -match glob -result {1 1 {coalt::block: the cell of instance XR1_DEVICE would be written to */blk4_xr1_device.mag, which is also the file of the resistor of instance XR1}}

test block-case-clobber {instances whose names differ only in case and whose sizes differ are refused} -body {
    badblock blk5 -netlist [file join $cases block_clobber.spice]
} -match glob -result {1 1 {coalt::block: the cell of instance xm1 would be written to */blk5_xm1.mag, which is also the file of the cell of instance XM1}}

test block-netlist-in-stage {a netlist inside the stage folder is refused before the folder is deleted} -body {
    set folder [scratch]
    set stage [file join $folder .coalt_block_blk2]
    file mkdir $stage
    file copy [file join $cases block_clobber.spice] $stage
    coalt::outdir $folder
    set result [inplace $folder blk2 -netlist [file join $stage block_clobber.spice]]
    coalt::outdir ""
    lappend result [file exists [file join $stage block_clobber.spice]]
} -match glob -result {1 1 {coalt::block: the input netlist */.coalt_block_blk2/block_clobber.spice is inside */.coalt_block_blk2, the stage folder of blk2, which is deleted before drawing} 1}

test block-default-rows {rows in netlist order, each filled up to the side of the square} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block sink_bias -netlist $sinkbias
    coalt::outdir ""
    set rows {}
    foreach {instance transform} [instances [file join $folder sink_bias.mag]] {
        lappend rows $transform
    }
    list [dict size [instances [file join $folder sink_bias.mag]]] [lsort -unique $rows] \
        [regexp -line {^string coalt_rows (.*)$} [readfile [file join $folder sink_bias.mag]] -> text] $text
} -result {17 {{1 0 0 1}} 1 {XB1 N XB2 N XB3 N XB4 N XB5 N XB6 N, XB7 N XRN1 N XRN2 N XB8 N XRP1 N XRP2 N XA1 N, XA2 N XA3 N XA4 N XA5 N}}

test block-default-side {a row takes the next cell while it stays within the side} -body {
    set parts {}
    set geometry {}
    foreach name {a b c d} {
        dict set parts $name cell $name
        dict set geometry $name box {0 0 10000 10000}
    }
    # four 10 um cells with 2 um gaps: a side of 24 um holds two in a row
    coalt::block::default_rows {a b c d} $parts $geometry
} -result {{a N b N} {c N d N}}

test block-default-past-side {a cell that would end past the side starts a new row} -body {
    set parts {}
    set geometry {}
    foreach name {a b c} {
        dict set parts $name cell $name
    }
    # with B of width w between two 10 um cells, the side is sqrt(312 + 12 w)
    # and A and B fit in it up to w = 8.283 um
    dict set geometry a box {0 0 10000 10000}
    dict set geometry b box {0 0 8280 10000}
    dict set geometry c box {0 0 10000 10000}
    set fits [coalt::block::default_rows {a b c} $parts $geometry]
    dict set geometry b box {0 0 8290 10000}
    list $fits [coalt::block::default_rows {a b c} $parts $geometry]
} -result {{{a N b N} {c N}} {{a N} {b N} {c N}}}

test block-copy {written elsewhere, the subcircuit is the input's own lines} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block pair_of_devices -netlist [file join $cases block_cases.spice]
    coalt::outdir ""
    lrange [split [readfile [file join $folder pair_of_devices.spice]] \n] 1 end
} -result {{.subckt pair_of_devices P Q VSS} {X1 P Q Q VSS sg13_hv_nmos w=1u l=0.45u} {X2 Q P VSS VSS sg13_hv_nmos w=1u l=0.45u} {.ends pair_of_devices} {}}

test block-shared-cells {equal devices share one cell named after the first} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block sink_bias -netlist $sinkbias
    coalt::outdir ""
    lsort [lmap name [files $folder] {expr {[file extension $name] eq ".mag" ? $name : [continue]}}]
} -result {sink_bias.mag sink_bias_xa3.mag sink_bias_xb1.mag sink_bias_xb2.mag sink_bias_xb5.mag sink_bias_xb6.mag sink_bias_xb7.mag sink_bias_xb8.mag sink_bias_xrn1.mag sink_bias_xrn1_device.mag}

test block-supply-straps {a supply runs in Metal5 with Via4 to its spine, a signal in Metal3} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block pair_of_devices -netlist [file join $cases block_cases.spice]
    coalt::outdir ""
    set text [readfile [file join $folder pair_of_devices.mag]]
    set layers {}
    foreach layer {metal3 metal4 metal5 via2 via3 via4} {
        lappend layers $layer [regexp "<< $layer >>" $text]
    }
    set pins [lmap {all name} [regexp -all -inline -line {^rlabel metal2 .* (\S+)$} $text] {set name}]
    list $layers $pins
} -result {{metal3 1 metal4 1 metal5 1 via2 1 via3 1 via4 1} {P Q VSS}}

# nets wired wide

# rectangles of one layer in um, each {x1 y1 x2 y2}
proc boxes {path layer} {
    set text [readfile $path]
    set scale 1
    regexp {magscale 1 (\d+)} $text -> scale
    set section [lindex [regexp -inline "<< $layer >>\n((?:rect\[^\n\]*\n)+)" $text] 1]
    set result {}
    foreach {-> x1 y1 x2 y2} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $section] {
        lappend result [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.01 / $scale}}]
    }
    return $result
}

proc pinwidths {path} {
    set text [readfile $path]
    set scale 1
    regexp {magscale 1 (\d+)} $text -> scale
    set result {}
    foreach {-> x1 x2 name} [regexp -all -inline -line {^rlabel metal2 (-?\d+) -?\d+ (-?\d+) -?\d+ \d+ (\S+)$} $text] {
        lappend result $name [format %.2f [expr {($x2 - $x1) * 0.01 / $scale}]]
    }
    return $result
}

# whether a point in um lies on a rectangle of WIDTHS' form {x1 y1 x2 y2}
proc covered {boxes x y} {
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return 1
        }
    }
    return 0
}

test block-wide-nets {a wide net's track, spine and port pin are 1 um wide, the others stay narrow} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block wide_pair -netlist [file join $cases block_cases.spice]
    set ring [coalt::check ring wide_pair]
    coalt::outdir ""
    set path [file join $folder wide_pair.mag]

    # square Via2 patches, and the Metal3 round each wide one, which Magic
    # keeps in metal3, via2 and via3 tiles
    set cuts {}
    set metal3 [concat [boxes $path metal3] [boxes $path via2] [boxes $path via3]]
    set enclosed 1
    foreach box [boxes $path via2] {
        lassign $box x1 y1 x2 y2
        if {abs(($x2 - $x1) - ($y2 - $y1)) < 1e-6} {
            lappend cuts [format %.2f [expr {$x2 - $x1}]]
        }
        if {$x2 - $x1 > 0.5} {
            set x [expr {($x1 + $x2) / 2}]
            set y [expr {($y1 + $y2) / 2}]
            foreach dy {-0.49 0.49} {
                set enclosed [expr {$enclosed && [covered $metal3 $x [expr {$y + $dy}]]}]
            }
        }
    }
    set spines [lsort -unique [lmap box [boxes $path metal4] {
        lassign $box x1 y1 x2 y2
        expr {$y2 - $y1 > 5 && $x2 - $x1 > 0.2 ? [format %.2f [expr {$x2 - $x1}]] : [continue]}
    }]]
    list $ring [pinwidths $path] [lsort -unique $cuts] $enclosed $spines
} -result {PASS {P 1.00 Q 0.20 VSS 1.00} {0.20 0.90} 1 {0.3 1.0}} -output {*ring wide_pair: PASS*} -match glob

test block-wide-misspelt {a coalt::block comment that is not "wide" names its line} -body {
    badblock wide_misspelt -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line *: cannot read "\* coalt::block wider P"; coalt::block reads "\* coalt::block wide NET ..."}}

test block-wide-stranger {a wide net that no port or instance carries} -body {
    badblock wide_stranger -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line *: wide net NOPE is on no port or instance}}

test block-wide-empty {a wide line without nets} -body {
    badblock wide_empty -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line *: cannot read "\* coalt::block wide"*}}

# kit MIM capacitors

test block-capacitor-pins {a MIM cell has PLUS and MINUS as Metal2 pins on its top edge, on the routing grid} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block caps -netlist [file join $cases block_cases.spice]
    set ring [coalt::check ring caps]
    coalt::outdir ""
    set result [list $ring]
    foreach cell {caps_xc1 caps_xc3} {
        set pins [dict get [coalt::block::outline $cell [file join $folder $cell.mag] {PLUS MINUS}] pins]
        lassign [lindex [dict get $pins PLUS] 0] plus
        lassign [lindex [dict get $pins MINUS] 0] minus
        lappend result [lmap port {PLUS MINUS} {lindex [dict get $pins $port] 0 3}] \
            [expr {$plus % 480 == 0 && $minus % 480 == 0 && $plus < $minus}] \
            [lindex [split [readfile [file join $folder $cell.spice]] \n] 3]
    }
    set result
} -result {PASS {top top} 1 {XC PLUS MINUS cap_cmim w=7u l=7u} {top top} 1 {XC PLUS MINUS cap_cmim w=1.14u l=1.145u}}

test block-capacitor-shared {equal capacitors share one cell named after the first} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block caps -netlist [file join $cases block_cases.spice]
    coalt::outdir ""
    set uses [lmap {-> cell instance} [regexp -all -inline -line {^use (\S+) (\S+)} \
        [readfile [file join $folder caps.mag]]] {list $instance $cell}]
    list [lsort -index 0 $uses] \
        [lsort [lmap name [files $folder] {expr {[file extension $name] eq ".mag" ? $name : [continue]}}]]
} -result {{{XC1 caps_xc1} {XC2 caps_xc1} {XC3 caps_xc3} {XN caps_xn}} {caps.mag caps_xc1.mag caps_xc3.mag caps_xn.mag}}

test block-capacitor-outputs {the files that the check covers are the files that a block with capacitors writes} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block caps -netlist [file join $cases block_cases.spice]
    set circuit [coalt::block::subcircuit coalt::block [file join $cases block_cases.spice] caps]
    set parts [coalt::block::resolve coalt::block [file join $cases block_cases.spice] caps \
        [dict get $circuit instances]]
    set outputs [coalt::block::outputs caps $parts $folder 0]
    coalt::outdir ""
    set names [lsort -unique [lmap {path what owner} $outputs {file tail $path}]]
    list [expr {$names eq [files $folder]}] $names
} -result {1 {caps.mag caps.spice caps_xc1.mag caps_xc1.spice caps_xc3.mag caps_xc3.spice caps_xn.mag caps_xn.spice}}

test block-capacitor-netlist-clobber {a netlist named as the cell of a capacitor is refused} -body {
    set folder [scratch]
    file copy [file join $cases block_clobber.spice] [file join $folder blk7_xc1.spice]
    inplace $folder blk7 -netlist blk7_xc1.spice
} -match glob -result {1 1 {coalt::block: the cell of instance XC1 would be written to */blk7_xc1.spice, which is the input netlist}}

test block-capacitor-case-clobber {capacitors whose names differ only in case and whose sizes differ are refused} -body {
    badblock blk6 -netlist [file join $cases block_clobber.spice]
} -match glob -result {1 1 {coalt::block: the cell of instance xc1 would be written to */blk6_xc1.mag, which is also the file of the cell of instance XC1}}

test block-capacitor-narrow {a width just under the kit's 1.14 um} -body {
    badblock cap_narrow -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line *: instance XC1: w=1.135u l=8u: 1.135 um is under the kit's minimum MIM width of 1.14 um (MIM.a)}}

test block-capacitor-short {a length just under the kit's 1.14 um} -body {
    badblock cap_short -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line *: instance XC1: w=8u l=1.135u: 1.135 um is under the kit's minimum MIM width of 1.14 um (MIM.a)}}

test block-capacitor-small {the smallest sides, just under the kit's 1.3 um2} -body {
    badblock cap_small -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line *: instance XC1: w=1.14u l=1.14u: 1.2996 um2 is under the kit's minimum MIM area of 1.3 um2 (MIM.f)}}

test block-capacitor-large {an area just over the kit's 5625 um2} -body {
    badblock cap_large -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line *: instance XC1: w=75u l=75.005u: 5625.375 um2 is over the kit's maximum MIM area of 5625 um2 (MIM.g)}}

test block-capacitor-offgrid {a side off the 5 nm grid is refused, not rounded} -body {
    badblock cap_offgrid -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line *: instance XC1: w=7.001u l=7u: 7.001 um is off the kit's 0.005 um grid}}

test block-capacitor-third {a parameter other than w and l} -body {
    badblock cap_third -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line *: instance XC1: cap_cmim takes w, l, not m}}

test block-capacitor-no-length {a capacitor without l} -body {
    badblock cap_no_length -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line *: instance XC1: cap_cmim needs l}}

test block-wide-implied {a net on wide pins of a placed cell is wide, each of the mirror's two S pins gets its stub} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror lib_interdigit -dev sg13_hv_nmos -w 1 -l 0.5 -ratio {2 2} -ref 1 -pattern interdigit -dummy 1 -ring psub
    coalt::block wide_implied -netlist [file join $cases block_cases.spice]
    coalt::outdir ""
    set path [file join $folder wide_implied.mag]
    set wide [lmap box [boxes $path via2] {
        lassign $box x1 y1 x2 y2
        expr {$x2 - $x1 > 0.5 ? [format %.2f [expr {($x1 + $x2) / 2}]] : [continue]}
    }]

    # two wide stubs from the mirror's S pins, one from XN's drain, one at the port X
    set mirror [dict get [coalt::block::outline test [file join $folder lib_interdigit.mag] {S}] pins]
    set device [dict get [coalt::block::outline test [file join $folder wide_implied_xn.mag] {D}] pins]
    list [llength $wide] [llength [dict get $mirror S]] [lindex [dict get $device D] 0 4] [pinwidths $path]
} -result {4 2 1000 {D0 0.20 D1 0.20 DREF 0.20 G 0.20 X 1.00 VSS 0.20}}

test block-wide-comment {a ; comment after the wide nets is not a net} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block wide_comment -netlist [file join $cases block_cases.spice]
    coalt::outdir ""
    pinwidths [file join $folder wide_comment.mag]
} -result {P 1.00 Q 0.20 VSS 0.20}

test block-wide-outside {a wide line outside every subcircuit stops the call} -body {
    badblock wide_outside -netlist [file join $cases block_wide_outside.spice]
} -match glob -result {1 1 {coalt::block: */block_wide_outside.spice line 2: "\* coalt::block wide P" stands outside every subcircuit; a wide line belongs between .subckt and .ends}}

# blocks inside blocks

test block-two-levels {a block of blocks: the child's ports are Metal2 pins on the routing grid, the parent places two and passes the ring check as typed} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block pair_of_devices -netlist [file join $cases block_cases.spice]
    coalt::block two_level -netlist [file join $cases block_cases.spice]
    set ring [coalt::check ring two_level]
    coalt::outdir ""
    set child [readfile [file join $folder pair_of_devices.mag]]
    set scale 1
    regexp {magscale 1 (\d+)} $child -> scale
    set offgrid {}
    foreach {-> x1 x2 name} [regexp -all -inline -line {^rlabel metal2 (-?\d+) -?\d+ (-?\d+) -?\d+ \d+ (\S+)$} $child] {
        set steps [expr {($x1 + $x2) / 2.0 * 0.01 / $scale / 0.48}]
        if {abs($steps - round($steps)) > 1e-6} {
            lappend offgrid $name
        }
    }
    list $ring $offgrid [lsort [dict keys [instances [file join $folder two_level.mag]]]]
} -result {PASS {} {X1 X2 XN}} -output {*ring two_level: PASS (5 transistors inside their rings)*} -match glob

test block-self {a block that names itself among its instances stops} -body {
    badblock self_ref -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line * instance X1 is of self_ref, the block itself}}

# a placement file

test block-place {rows and orientations as the file gives them, rings on the rails} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block sink_bias -netlist $sinkbias -place [file join $cases sink_bias_flipped.place]
    set ring [coalt::check ring sink_bias -psub VSS -nwell VDD]
    coalt::outdir ""
    set placed [instances [file join $folder sink_bias.mag]]
    list $ring [dict get $placed XB5] [dict get $placed XRN1] [dict get $placed XA1] [dict get $placed XA3]
} -result {PASS {-1 0 0 1} {1 0 0 1} {1 0 0 -1} {-1 0 0 -1}}

test block-cells-by-name {two mirrors of the output folder with S and B on VSS, one flipped} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::mirror lib_interdigit -dev sg13_hv_nmos -w 1 -l 0.5 -ratio {2 2} -ref 1 -pattern interdigit -dummy 1 -ring psub
    coalt::block lib_btied -netlist [file join $design library lib_btied.spice] \
        -place [file join $design library lib_btied.place]
    set ring [coalt::check ring lib_btied -psub VSS]
    coalt::outdir ""
    list $ring [instances [file join $folder lib_btied.mag]]
} -result {PASS {XA {1 0 0 1} XB {1 0 0 -1}}}

test block-ring-wrong-rail {the ring check of a block fails its NMOS on a rail they are not on} -body {
    set folder [scratch]
    coalt::outdir $folder
    coalt::block pair_of_devices -netlist [file join $cases block_cases.spice]
    set failed [catch {coalt::check ring pair_of_devices -psub P} message]
    coalt::outdir ""
    list $failed $message
} -result {1 {coalt::check ring pair_of_devices: FAIL, 2 findings}}

# bad inputs: each names the file, line or net, and leaves the folder as it was

test block-no-netlist {a netlist that does not exist} -body {
    badblock sink_bias -netlist [file join $cases nosuch.spice]
} -match glob -result {1 1 {coalt::block: -netlist */nosuch.spice: no such file}}

test block-no-netlist-option {no -netlist at all} -body {
    badblock sink_bias
} -result {1 1 {coalt::block: -netlist is required}}

test block-no-subcircuit {a subcircuit that the file does not hold} -body {
    badblock nosuch -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice holds no subcircuit nosuch (it holds bad_line, bad_word, *)}}

test block-unknown-cell {an instance of a cell that is neither a kit device nor built} -body {
    badblock unknown_cell -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line 15: instance X2 is of nokit_cell, which is neither a kit device that coalt draws nor a cell in * (no nokit_cell.spice)}}

test block-bad-line {a line that is not an instance} -body {
    badblock bad_line -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line 5: cannot read "M2 B A VSS VSS sg13_hv_nmos w=1u l=0.45u"; a block holds only X instances}}

test block-bad-word {a net after the parameters} -body {
    badblock bad_word -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line 10: cannot read "VSS" in instance X2}}

test block-no-ends {a subcircuit without .ends} -body {
    badblock no_ends -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line 34: subcircuit no_ends has no .ends before the .subckt on line 39}}

test block-wrong-count {a transistor with three nets} -body {
    badblock wrong_count -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line 19: instance X1 has 3 nets, and sg13_hv_nmos has 4 ports (D G S B)}}

test block-multiplied {m= is refused, instances are repeated instead} -body {
    badblock multiplied -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line 23: instance X1: sg13_hv_nmos takes w, l, ng, not m}}

test block-too-short {a device size that coalt::device refuses names the line} -body {
    badblock too_short -netlist [file join $cases block_cases.spice]
} -match glob -result {1 1 {coalt::block: */block_cases.spice line 27: instance X1: coalt::device: -l 0.44 is under the kit's minimum length of 0.45 um}}

test block-open-port {a port that no instance connects} -body {
    badblock open_port -netlist [file join $cases block_cases.spice]
} -result {1 1 {coalt::block: net C cannot be routed: it is a port of open_port and no instance connects to it}}

test block-clash {stubs that cross in a channel name the net} -body {
    badblock clash -netlist [file join $cases block_cases.spice] -place [file join $cases block_clash.place]
} -match glob -result {1 1 {coalt::block: net Q cannot be routed: its stub at x = *um in the channel below row 1 crosses the stub of net P}}

test block-place-twice {an instance placed twice} -body {
    badblock pair_of_devices -netlist [file join $cases block_cases.spice] -place [file join $cases block_twice.place]
} -match glob -result {1 1 {coalt::block: */block_twice.place line 2: X1 is placed twice (first on line 1)}}

test block-place-missing {an instance the file leaves out} -body {
    badblock pair_of_devices -netlist [file join $cases block_cases.spice] -place [file join $cases block_missing.place]
} -match glob -result {1 1 {coalt::block: */block_missing.place places no row for X2}}

test block-place-orientation {an orientation that is not drawn} -body {
    badblock pair_of_devices -netlist [file join $cases block_cases.spice] -place [file join $cases block_orientation.place]
} -match glob -result {1 1 {coalt::block: */block_orientation.place line 1: orientation E of X2 is not one of N, FN, FS, S}}

test block-place-odd {an instance without its orientation} -body {
    badblock pair_of_devices -netlist [file join $cases block_cases.spice] -place [file join $cases block_odd.place]
} -match glob -result {1 1 {coalt::block: */block_odd.place line 1: expected pairs of instance and orientation, found "X1 N X2"}}

test block-place-stranger {an instance that the netlist does not hold} -body {
    badblock pair_of_devices -netlist [file join $cases block_cases.spice] -place [file join $cases block_stranger.place]
} -match glob -result {1 1 {coalt::block: */block_stranger.place line 1: the netlist has no instance X3}}

test block-place-no-file {a placement file that does not exist} -body {
    badblock pair_of_devices -netlist [file join $cases block_cases.spice] -place [file join $cases nosuch.place]
} -match glob -result {1 1 {coalt::block: -place */nosuch.place: no such file}}

scratch_cleanup
cleanupTests
