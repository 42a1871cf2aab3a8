namespace eval coalt::block {
    # Magic's a b d e of each orientation
    variable orientations {N {1 0 0 1} FN {-1 0 0 1} FS {1 0 0 -1} S {-1 0 0 -1}}

    # kit resistors drawn by the kit's generators, and the ports of their cells
    variable resistors {rppd {PLUS MINUS B}}

    # options a kit device line may carry
    variable parameters {transistor {w l ng} resistor {w l} capacitor {w l}}
}

proc coalt::block {name args} {
    set command coalt::block
    lassign [coalt::draw::begin $command $name $args {-netlist "" -place ""} {-netlist}] call options
    set netlist [dict get $options -netlist]
    set placefile [dict get $options -place]

    # every input is read and checked before anything is drawn
    set circuit [coalt::block::subcircuit $command $netlist $name]
    set instances [dict get $circuit instances]
    set parts [coalt::block::resolve $command $netlist $name $instances [dict get $circuit wide]]

    # a net on a wide pin of a placed cell is wide too, and its transistors are drawn for it
    set wide [coalt::block::implied $command $netlist $parts [dict get $circuit wide]]
    if {$wide ne [dict get $circuit wide]} {
        dict set circuit wide $wide
        set parts [coalt::block::resolve $command $netlist $name $instances $wide]
    }
    if {$placefile ne ""} {
        set rows [coalt::block::placement $command $placefile [dict keys $instances]]
    }

    # the subcircuit is the input's own, and is left alone when it is the input file
    set folder [coalt::outdir]
    set spice [file join $folder $name.spice]
    set keep [coalt::block::same $spice $netlist]

    # no file that the call writes may be one of its inputs
    coalt::block::guard $command $name $netlist $placefile $parts $folder \
        [coalt::block::outputs $name $parts $folder $keep]

    # cells of the block are drawn into a folder of their own, and moved only
    # when the block is complete, so a failed call leaves the output as it was
    set saved $coalt::outdir
    set stage [file join $folder .coalt_block_$name]
    coalt::block::forget $name
    file delete -force $stage
    file mkdir $stage
    set status [catch {
        coalt::outdir $stage
        set geometry [coalt::block::draw $command $netlist $parts $folder]
        if {$placefile eq ""} {
            set rows [coalt::block::default_rows [dict keys $instances] $parts $geometry]
        }
        coalt::block::build $command $name $circuit $parts $geometry $rows $stage $folder
    } message details]
    set coalt::outdir $saved
    if {$status} {
        coalt::block::forget $name
        file delete -force $stage
        return -options $details $message
    }

    if {!$keep} {
        coalt::block::copy $circuit $netlist $call [file join $stage $name.spice]
    }
    coalt::block::forget $name

    # Every file is renamed into place rather than written over, so that a
    # link in the output folder is replaced and whatever it points to is kept.
    foreach path [glob -nocomplain -directory $stage *] {
        if {[file extension $path] eq ".mag"} {
            # a read-only cell names its GDS file by path
            set channel [open $path]
            set text [read $channel]
            close $channel
            set channel [open $path w]
            puts -nonewline $channel [string map [list [file normalize $stage]/ [file normalize $folder]/] $text]
            close $channel
        }
        file rename -force $path [file join $folder [file tail $path]]
    }
    file delete -force $stage
    return $name
}

# every file the block writes into FOLDER, each with what it holds and
# whose it is; equal devices share their files
proc coalt::block::outputs {name parts folder keep} {
    set result [list [file join $folder $name.mag] "the block $name" $name]
    if {!$keep} {
        lappend result [file join $folder $name.spice] "the subcircuit of $name" $name
    }
    dict for {instance part} $parts {
        set kind [dict get $part kind]
        if {$kind eq "cell"} {
            continue
        }
        set cell [dict get $part cell]
        set owner [list [dict get $part model] {*}[dict get $part sizes] [dict get $part wide]]
        foreach extension {mag spice} {
            lappend result [file join $folder $cell.$extension] "the cell of instance $instance" $owner
        }
        if {$kind eq "resistor"} {
            foreach extension {mag gds} {
                lappend result [file join $folder ${cell}_device.$extension] \
                    "the resistor of instance $instance" [concat $owner device]
            }
        }
    }
    return $result
}

# Refuse a call that would write over one of its inputs: the netlist, the
# placement file or a file of a cell that it places from FOLDER. A file the
# block wrote on an earlier call is no input, and is written again.
proc coalt::block::guard {command name netlist placefile parts folder outputs} {
    set inputs [list $netlist "the input netlist"]
    if {$placefile ne ""} {
        lappend inputs $placefile "the placement file"
    }

    # the stage folder is deleted before drawing
    set stage [file normalize [file join $folder .coalt_block_$name]]
    foreach {path role} $inputs {
        foreach form [list [file normalize $path] [resolved $path]] {
            if {$form eq $stage || [string first $stage/ $form] == 0} {
                return -code error "$command: $role $path is inside $stage, the stage folder of\
                    $name, which is deleted before drawing"
            }
        }
    }

    set used {}
    dict for {instance part} $parts {
        set cell [dict get $part cell]
        if {[dict get $part kind] ne "cell" || $cell in $used} {
            continue
        }
        lappend used $cell
        foreach path [sources $folder $cell] {
            lappend inputs $path "a file of cell $cell, placed by instance $instance"
        }
    }

    set claimed {}
    foreach {path what owner} $outputs {
        set key [file normalize $path]
        if {[dict exists $claimed $key]} {
            lassign [dict get $claimed $key] other first
            if {$first ne $owner} {
                return -code error "$command: $what would be written to $path, which is also\
                    the file of $other"
            }
            continue
        }
        dict set claimed $key [list $what $owner]
        if {[file isdirectory $path]} {
            return -code error "$command: $what would be written to $path, which is a folder"
        }
        foreach {input role} $inputs {
            if {[same $path $input]} {
                return -code error "$command: $what would be written to $path, which is $role"
            }
        }
    }
}

# the .mag and .spice files of a cell and of its subcells, and the GDS files
# that read-only subcells are drawn from
proc coalt::block::sources {folder cell} {
    set result {}
    set queue [list [file join $folder $cell]]
    while {[llength $queue]} {
        set queue [lassign $queue stem]
        if {"$stem.mag" in $result} {
            continue
        }
        lappend result $stem.mag $stem.spice
        if {[catch {open $stem.mag} channel]} {
            continue
        }
        set text [read $channel]
        close $channel
        foreach {-> child place} [regexp -all -inline -line {^use (\S+) \S+(?: (\S+))?$} $text] {
            # a path given through a variable is a library's, outside the folder
            if {[string index $place 0] ne "\$"} {
                lappend queue [file join [file dirname $stem] $place $child]
            }
        }
        foreach {-> path} [regexp -all -inline -line {^string GDS_FILE (.+)$} $text] {
            lappend result [file join [file dirname $stem] $path]
        }
    }
    return $result
}

# a path with every link followed, its last part too, which file normalize leaves
proc coalt::block::resolved {path} {
    set path [file normalize $path]
    for {set hops 0} {$hops < 32} {incr hops} {
        if {[catch {file type $path} type] || $type ne "link"} {
            break
        }
        set path [file normalize [file join [file dirname $path] [file readlink $path]]]
    }
    return $path
}

# Whether two paths name one file. Equal inodes also catch hard links and
# names that a case-folding file system takes as one.
proc coalt::block::same {one two} {
    if {[resolved $one] eq [resolved $two]} {
        return 1
    }
    if {[catch {file stat $one first}] || [catch {file stat $two second}]} {
        return 0
    }
    expr {$first(ino) != 0 && $first(dev) == $second(dev) && $first(ino) == $second(ino)}
}

# the subcircuit NAME of a netlist: its ports, its instances in order, and
# the first and last line of its text
proc coalt::block::subcircuit {command path name} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "$command: -netlist $path: no such file"
    }
    lassign [coalt::spice::cards $path] cards lines
    set start [lsearch -nocase -regexp -index 1 $cards "^\\.subckt\\s+${name}(\\s|$)"]
    if {$start < 0} {
        set held [lmap card [lsearch -all -inline -nocase -regexp -index 1 $cards {^\.subckt\s}] {
            lindex [lindex $card 1] 1
        }]
        set list [expr {[llength $held] ? "it holds [join $held {, }]" : "it holds none"}]
        return -code error "$command: $path holds no subcircuit $name ($list)"
    }
    lassign [lindex $cards $start] first header
    set ports [lrange $header 2 end]
    foreach port $ports {
        if {[string first = $port] >= 0} {
            return -code error "$command: $path line $first: coalt::block reads no parameters\
                on .subckt, found $port"
        }
    }
    set instances {}
    set last ""
    foreach card [lrange $cards $start+1 end] {
        lassign $card number text
        if {[regexp -nocase {^\.ends(\s|$)} $text]} {
            set last $number
            break
        }
        if {[regexp -nocase {^\.subckt(\s|$)} $text]} {
            return -code error "$command: $path line $first: subcircuit $name has no .ends before\
                the .subckt on line $number"
        }
        if {![regexp -nocase {^x} $text]} {
            return -code error "$command: $path line $number: cannot read \"$text\";\
                a block holds only X instances"
        }
        if {[catch {llength $text}]} {
            return -code error "$command: $path line $number: cannot read \"$text\""
        }
        set instance [lindex $text 0]
        set nets {}
        set values {}
        foreach word [lrange $text 1 end] {
            if {[regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            } elseif {[string first = $word] >= 0 || [dict size $values]} {
                return -code error "$command: $path line $number: cannot read \"$word\" in\
                    instance $instance"
            } else {
                lappend nets $word
            }
        }
        if {[llength $nets] < 2} {
            return -code error "$command: $path line $number: instance $instance needs nets and a\
                cell or device"
        }
        if {[dict exists $instances $instance]} {
            return -code error "$command: $path line $number: instance $instance appears twice\
                (first on line [dict get $instances $instance line])"
        }
        dict set instances $instance [dict create line $number nets [lrange $nets 0 end-1] \
            model [lindex $nets end] values $values]
    }
    if {$last eq ""} {
        return -code error "$command: $path line $first: subcircuit $name has no .ends"
    }
    if {![dict size $instances]} {
        return -code error "$command: $path line $first: subcircuit $name holds no instances"
    }
    set wide [widenets $command $path $cards $lines $first $last $ports $instances]
    return [dict create ports $ports instances $instances first $first last $last wide $wide]
}

# Nets that a comment line "* coalt::block wide NET ..." inside the
# subcircuit names: they carry a driver's current, and are wired wide_width wide
proc coalt::block::widenets {command path cards lines first last ports instances} {
    set known $ports
    dict for {instance entry} $instances {
        lappend known {*}[dict get $entry nets]
    }

    # a wide line outside every subcircuit would be lost, so it stops the call
    set inside {}
    set open ""
    foreach card $cards {
        lassign $card number text
        if {[regexp -nocase {^\.subckt\s} $text]} {
            set open $number
        } elseif {[regexp -nocase {^\.ends(\s|$)} $text] && $open ne ""} {
            lappend inside [list $open $number]
            set open ""
        }
    }
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*\*\s*coalt::block\s+wide(\s|;|$)} $line]} {
            continue
        }
        set within 0
        foreach range $inside {
            if {$number > [lindex $range 0] && $number < [lindex $range 1]} {
                set within 1
            }
        }
        if {!$within} {
            return -code error "$command: $path line $number: \"[string trim $line]\" stands outside\
                every subcircuit; a wide line belongs between .subckt and .ends"
        }
    }

    set wide {}
    for {set number [expr {$first + 1}]} {$number < $last} {incr number} {
        set line [string trimright [regsub {;.*} [lindex $lines $number-1] ""]]
        if {![regexp {^\s*\*\s*coalt::block(?:\s+(\S+)(.*))?$} $line -> word rest]} {
            continue
        }
        if {$word ne "wide" || [catch {llength $rest}] || ![llength $rest]} {
            return -code error "$command: $path line $number: cannot read \"[string trim $line]\";\
                coalt::block reads \"* coalt::block wide NET ...\""
        }
        foreach net $rest {
            if {$net ni $known} {
                return -code error "$command: $path line $number: wide net $net is on no port or instance"
            }
            if {$net ni $wide} {
                lappend wide $net
            }
        }
    }
    return $wide
}

# WIDE with the nets that reach a pin at least wide_width wide of a cell
# from the output folder (the two ends of a DAC's source rail)
proc coalt::block::implied {command path parts wide} {
    set least [expr {round([coalt::kit::rule wide_width] * 1000) - 1}]
    dict for {instance part} $parts {
        if {[dict get $part kind] ne "cell"} {
            continue
        }
        set cell [dict get $part cell]
        set where "$command: $path line [dict get $part line]: instance $instance"
        set pins [dict get [outline $where [file join [coalt::outdir] $cell.mag] [dict get $part ports]] pins]
        foreach port [dict get $part ports] net [dict get $part nets] {
            foreach pin [dict get $pins $port] {
                if {[lindex $pin 4] >= $least && $net ni $wide} {
                    lappend wide $net
                }
            }
        }
    }
    return $wide
}

# what each instance is drawn as: a kit transistor by coalt::device, a kit
# resistor by the kit's generator, a kit MIM capacitor by coalt::block::capacitor,
# or a cell already in the output folder.
# Equal devices share one cell, named after the first instance.
proc coalt::block::resolve {command path name instances {wide {}}} {
    variable resistors
    set parts {}
    set shared {}
    dict for {instance entry} $instances {
        dict with entry {}
        set where "$command: $path line $line: instance $instance"
        if {[dict exists $coalt::kit::devices $model]} {
            set kind transistor
            set ports {D G S B}
        } elseif {[dict exists $resistors $model]} {
            set kind resistor
            set ports [dict get $resistors $model]
        } elseif {[dict exists $coalt::kit::capacitors $model]} {
            set kind capacitor
            set ports [dict get $coalt::kit::capacitors $model terminals]
        } elseif {[string equal -nocase $model $name]} {
            return -code error "$where is of $model, the block itself"
        } else {
            set kind cell
            set ports [cellports $where $model]
        }
        if {[llength $nets] != [llength $ports]} {
            return -code error "$where has [llength $nets] nets, and $model has [llength $ports]\
                ports ([join $ports])"
        }
        set part [dict create kind $kind model $model nets $nets ports $ports line $line]
        if {$kind eq "cell"} {
            if {[llength $values]} {
                return -code error "$where: cell $model takes no parameters, found [dict keys $values]"
            }
            dict set part cell $model
            dict set parts $instance $part
            continue
        }

        set sizes [sizes $where $kind $model $values]
        set widened {}
        if {$kind eq "transistor"} {
            foreach port {D S} net [lmap index {0 2} {lindex $nets $index}] {
                if {$net in $wide} {
                    lappend widened $port
                }
            }
        }
        dict set part wide $widened
        set key [list $model {*}$sizes $widened]
        if {![dict exists $shared $key]} {
            dict set shared $key ${name}_[string tolower $instance]
        }
        dict set part cell [dict get $shared $key]
        dict set part sizes $sizes
        dict set parts $instance $part
    }
    return $parts
}

# sizes of a kit device in um, rounded on the kit grid, with ng for a
# transistor; a capacitor's sides are held to the MIM limits as written
proc coalt::block::sizes {where kind model values} {
    variable parameters
    foreach key [dict keys $values] {
        if {$key ni [dict get $parameters $kind]} {
            return -code error "$where: $model takes [join [dict get $parameters $kind] {, }],\
                not $key"
        }
    }
    set sizes {}
    foreach key {w l} {
        if {![dict exists $values $key]} {
            return -code error "$where: $model needs $key"
        }
        if {[catch {coalt::spice::value [dict get $values $key]} value]} {
            return -code error "$where: $key=[dict get $values $key] is not a SPICE number"
        }
        dict set sizes $key [coalt::spice::number [expr {$value * 1e6}]]
    }
    if {$kind eq "transistor"} {
        dict set sizes ng [expr {[dict exists $values ng] ? [dict get $values ng] : 1}]
    }
    if {$kind eq "capacitor"} {
        set sides [lmap key {w l} {
            set side [format %.6f [expr {[coalt::spice::value [dict get $values $key]] * 1e6}]]
            string trimright [string trimright $side 0] .
        }]
        if {[catch {coalt::capbank::limits {*}$sides [dict get $coalt::kit::capacitors $model]} message]} {
            return -code error "$where: w=[dict get $values w] l=[dict get $values l]: $message"
        }
    }
    return $sizes
}

# ports of a cell in the output folder, from its subcircuit
proc coalt::block::cellports {where cell} {
    set folder [coalt::outdir]
    foreach extension {spice mag} {
        if {![file readable [file join $folder $cell.$extension]]} {
            return -code error "$where is of $cell, which is neither a kit device that coalt draws\
                nor a cell in $folder (no $cell.$extension)"
        }
    }
    set path [file join $folder $cell.spice]
    lassign [coalt::spice::cards $path] cards
    set card [lsearch -inline -nocase -regexp -index 1 $cards "^\\.subckt\\s+${cell}(\\s|$)"]
    if {$card eq ""} {
        return -code error "$where is of $cell, and $path holds no subcircuit $cell"
    }
    return [lrange [lindex $card 1] 2 end]
}

# rows of a placement file, bottom row first, each a list of instance and orientation
proc coalt::block::placement {command path names} {
    variable orientations
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "$command: -place $path: no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set seen {}
    set number 0
    foreach line $lines {
        incr number
        set words [regsub {#.*} $line ""]
        if {[catch {llength $words}] || [llength $words] % 2} {
            return -code error "$command: $path line $number: expected pairs of instance and\
                orientation, found \"[string trim $line]\""
        }
        if {![llength $words]} {
            continue
        }
        set row {}
        foreach {instance orientation} $words {
            if {$instance ni $names} {
                return -code error "$command: $path line $number: the netlist has no instance $instance"
            }
            if {![dict exists $orientations $orientation]} {
                return -code error "$command: $path line $number: orientation $orientation of\
                    $instance is not one of [join [dict keys $orientations] {, }]"
            }
            if {[dict exists $seen $instance]} {
                return -code error "$command: $path line $number: $instance is placed twice\
                    (first on line [dict get $seen $instance])"
            }
            dict set seen $instance $number
            lappend row $instance $orientation
        }
        lappend rows $row
    }
    set missing [lmap instance $names {expr {[dict exists $seen $instance] ? [continue] : $instance}}]
    if {[llength $missing]} {
        return -code error "$command: $path places no row for [join $missing {, }]"
    }
    return $rows
}

# Draw the devices into the stage folder and read every cell's outline and
# pins; returns a dict by cell
proc coalt::block::draw {command path parts folder} {
    set geometry {}
    dict for {instance part} $parts {
        dict with part {}
        if {[dict exists $geometry $cell]} {
            continue
        }
        switch -- $kind {
            transistor {
                set options [list -dev $model -w [dict get $sizes w] -l [dict get $sizes l] \
                    -nf [dict get $sizes ng]]
                if {[llength $wide]} {
                    lappend options -wide $wide
                }
                if {[catch {coalt::device $cell {*}$options} message]} {
                    return -code error "$command: $path line $line: instance $instance: $message"
                }
                set source [file join [coalt::outdir] $cell.mag]
            }
            resistor - capacitor {
                if {[catch {$kind $cell $model [dict get $sizes w] [dict get $sizes l]} message]} {
                    return -code error "$command: $path line $line: instance $instance: $message"
                }
                set source [file join [coalt::outdir] $cell.mag]
            }
            cell {
                set source [file join $folder $cell.mag]
            }
        }
        dict set geometry $cell [outline "$command: $path line $line: instance $instance" \
            $source $ports]
    }
    return $geometry
}

# outline and port pins of a saved cell, in nm; a port may have several pins
proc coalt::block::outline {where path ports} {
    lassign [coalt::layout::header $path] unit stamp box
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pins {}
    foreach {-> a b c d label} [regexp -all -inline -line \
            {^rlabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict lappend pins $label [list $a $b $c $d]
    }
    if {![llength $box]} {
        return -code error "$where: [file tail $path] holds no layout"
    }
    set box [lmap value $box {expr {round($value * $unit)}}]
    lassign $box left bottom right top
    set result {}
    foreach port $ports {
        if {![dict exists $pins $port]} {
            return -code error "$where: [file tail $path] has no Metal2 pin $port"
        }
        foreach pin [dict get $pins $port] {
            lassign [lmap value $pin {expr {round($value * $unit)}}] a b c d
            if {$d == $top} {
                set side top
            } elseif {$b == $bottom} {
                set side bottom
            } else {
                return -code error "$where: pin $port of [file tail $path] is on neither its top nor its\
                    bottom edge"
            }
            dict lappend result $port [list [expr {($a + $c) / 2}] $b $d $side [expr {$c - $a}]]
        }
    }
    return [dict create box $box pins $result]
}

# A kit resistor drawn by the kit's generator as a cell of its own, inside a
# cell that brings its terminals and its guard ring to Metal2 pins on the top edge
proc coalt::block::resistor {cell model w l} {
    variable resistors
    set folder [coalt::outdir]
    set device ${cell}_device
    foreach value [list $w $l] option {w l} {
        if {$value < 0.5 - 1e-9 || ![coalt::kit::ongrid $value]} {
            return -code error "$option=${value}u must be at least 0.5 um and on the kit's 0.005 um grid"
        }
    }
    resistor_generate $device $model $w $l $folder
    set terminals [resistor_terminals $device $model $folder]
    resistor_extblock $device $model $folder [dict get $terminals poly]

    coalt::layout::reset
    coalt::layout::use $device XR 1 0 0 0 1 [dict get $terminals shift]
    set ports [dict get $resistors $model]
    lassign [resistor_wires $terminals] pins top
    coalt::draw::ports $ports $pins $top
    return [coalt::draw::save $cell "coalt::block resistor $model w=${w}u l=${l}u" $ports \
        [list "XR [join $ports] $model w=[coalt::spice::number $w]u l=[coalt::spice::number $l]u"] \
        [dict create coalt_command block coalt_device $model]]
}

# the kit's generator draws the resistor; bar 0 keeps the end contacts square (CntB.h1)
proc coalt::block::resistor_generate {device model w l folder} {
    magic::load coalt_scratch -silent
    if {$device in [magic::cellname list allcells]} {
        magic::cellname delete $device
    }
    magic::cellname create $device
    magic::load $device -silent
    magic::box values 0 0 0 0
    set values [magic::gencell_defaults $model sg13g2 [list w $w l $l bar 0]]
    set values [sg13g2::${model}_check $values]
    sg13g2::${model}_draw $values
    magic::property library sg13g2
    magic::property gencell $model
    magic::property parameters $values
    savehere $device $folder
}

# Terminals of the generated resistor in um, with the shift in nm that puts
# its lower edge at y = 0: the two ends on the device's axis, and the guard
# ring tied at its top bar, which mirrors the bottom bar that carries the B
# label. The box of its poly in nm is kept for the EXTBlock.
proc coalt::block::resistor_terminals {device model folder} {
    set path [file join $folder $device.mag]
    set channel [open $path]
    set text [read $channel]
    close $channel
    lassign [coalt::layout::header $path] unit
    set labels {}
    foreach {-> x y name} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \d+ (\S+)$} $text] {
        dict set labels $name [list [expr {round($x * $unit)}] [expr {round($y * $unit)}]]
    }
    foreach name {R1 R2 B} {
        if {![dict exists $labels $name]} {
            return -code error "the kit's $model has no terminal $name"
        }
    }
    set boxes {}
    foreach layer {psubdiff poly} {
        set box {}
        foreach {-> a b c d} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} \
                [lindex [regexp -inline "<< $layer >>\n(?:rect\[^\n\]*\n)+" $text] 0]] {
            set box [coalt::layout::grow $box [lmap value [list $a $b $c $d] {expr {round($value * $unit)}}]]
        }
        dict set boxes $layer $box
    }
    set ring [dict get $boxes psubdiff]
    lassign [lindex [coalt::layout::header $path] 2] left bottom
    set shift [expr {10 * int(ceil(-$bottom * $unit / 10.0))}]
    lassign [dict get $labels R1] x1 y1
    lassign [dict get $labels R2] x2 y2
    lassign [dict get $labels B] xb yb
    if {$x1 != 0 || $x2 != 0} {
        return -code error "the kit's $model is not centred on its axis"
    }
    return [dict create shift $shift \
        y1 [expr {($y1 + $shift) / 1000.0}] y2 [expr {($y2 + $shift) / 1000.0}] \
        bar [expr {(-$yb + $shift) / 1000.0}] outer [expr {[lindex $ring 2] / 1000.0}] \
        ringtop [expr {([lindex $ring 3] + $shift) / 1000.0}] poly [dict get $boxes poly]]
}

# Magic writes no EXTBlock over the resistor (the kit's DRC and LVS need
# it), so the drawn device goes out as GDS with its EXTBlock added, and comes
# back read-only so that Magic writes those GDS shapes unchanged
proc coalt::block::resistor_extblock {device model folder poly} {
    lassign $poly a b c d
    set grow 180
    set gds [file join $folder $device.gds]
    magic::load $device -silent
    magic::select top cell
    magic::gds write $gds
    magic::load coalt_scratch -silent
    magic::cellname delete $device
    gds_boundary $gds 111 0 [list [expr {$a - $grow}] [expr {$b - $grow}] [expr {$c + $grow}] [expr {$d + $grow}]]
    magic::gds readonly true
    set status [catch {magic::gds read $gds} message]
    magic::gds readonly false
    if {$status} {
        return -code error "cannot read back the GDS of the kit's $model: $message"
    }
    savehere $device $folder
}

# Metal2 from the resistor's ends and its ring up to the top edge; returns
# the x of each pin and the top edge
proc coalt::block::resistor_wires {terminals} {
    dict with terminals {}
    coalt::draw::rules pinpitch half margin
    set top [expr {$ringtop + $margin}]
    set pins [dict create PLUS 0.0 B $pinpitch MINUS [expr {3 * $pinpitch}]]
    coalt::draw::riser 0.0 [expr {$y1 - 0.15}] $top

    # the pad reaches the ring's outer edge, so it leaves no notch beside the corner
    set pad [dict get $pins B]
    coalt::layout::rect metal1 [expr {$pad - 0.16}] [expr {$bar - 0.13}] [expr {$outer - 0.07}] [expr {$bar + 0.13}]
    coalt::draw::body_pin $pad $bar $top

    set pin [dict get $pins MINUS]
    coalt::layout::rect metal2 -$half [expr {$y2 - $half}] [expr {$pin + $half}] [expr {$y2 + $half}]
    coalt::draw::riser $pin [expr {$y2 - $half}] $top
    return [list $pins $top]
}

# A kit MIM capacitor as a cell of one MIM, with both plates brought down to
# Metal2 pins on the top edge
proc coalt::block::capacitor {cell model w l} {
    set plate [coalt::kit::mim_rule plate]
    set frame [coalt::capbank::frame $w $l]
    set bridge [coalt::kit::mim_rule topmetal_width]
    set pad [coalt::kit::mim_rule topvia_pad]
    set reach [expr {[coalt::kit::mim_rule topvia_cut] / 2.0 + [coalt::kit::mim_rule topvia_enclosure]}]
    set metalpad [coalt::kit::mim_rule metal_pad]
    coalt::draw::rules via pinpitch half margin

    # the plates, as in a capacitor bank
    coalt::layout::reset
    set right [expr {$w + 2 * $plate}]
    set ymim [expr {$plate + $l}]
    coalt::layout::rect metal5 0 0 $right [expr {$l + 2 * $plate}]
    coalt::layout::rect mimcap $plate $plate [expr {$plate + $w}] $ymim
    coalt::layout::rect mimcc $plate $plate [expr {$plate + $w}] $ymim

    # MINUS from a Metal5 tab at the right end of the bottom plate
    set xminus [coalt::kit::snap [expr {$pinpitch * floor(($right - $metalpad / 2.0) / $pinpitch + 1e-9)}]]
    set y [expr {$ymim + [coalt::kit::mim_rule stack_offset]}]
    coalt::layout::rect metal5 [expr {$xminus - $metalpad / 2.0}] [expr {$ymim + $plate / 2.0}] \
        [expr {$xminus + $metalpad / 2.0}] [expr {$y + $metalpad / 2.0}]
    coalt::capbank::stack $xminus $y $via $metalpad

    # PLUS from the top plate's TopMetal1, drawn as one rectangle up over a
    # Metal5 island left of MINUS, since a tab narrower than the frame leaves a
    # step that Magic counts under TM1.a. The island keeps the spacing that
    # Magic's deck asks of a TopVia1 from the Vmim.
    set xplus [coalt::kit::snap [expr {min($pinpitch * ceil(($plate - $frame + $bridge / 2.0) / $pinpitch - 1e-9),
        $xminus - 2 * $pinpitch)}]]
    set yplus [coalt::kit::snap [expr {$ymim + [coalt::kit::mim_rule topvia_mim] + $pad / 2.0}]]
    coalt::layout::rect metal6 [expr {min($plate - $frame, $xplus - $bridge / 2.0)}] [expr {$plate - $frame}] \
        [expr {max($plate + $w + $frame, $xplus + $bridge / 2.0)}] [expr {$yplus + $reach}]
    coalt::layout::patch metal5 $xplus $yplus $pad
    coalt::layout::patch via5 $xplus $yplus $pad
    coalt::capbank::stack $xplus $yplus $via $metalpad

    set top [expr {[lindex [coalt::layout::bbox] 3] / 1000.0 + $margin}]
    set ports [dict get $coalt::kit::capacitors $model terminals]
    coalt::draw::riser $xplus $yplus $top
    coalt::draw::riser $xminus $y $top
    coalt::draw::ports $ports [dict create [lindex $ports 0] $xplus [lindex $ports 1] $xminus] $top

    set value "w=[coalt::spice::number $w]u l=[coalt::spice::number $l]u"
    return [coalt::draw::save $cell "coalt::block capacitor $model $value" $ports \
        [list "XC [join $ports] $model $value"] [dict create coalt_command block coalt_device $model]]
}

# Save a cell under its own name in FOLDER. Saved by path, Magic would rename
# the cell to the path and refuse when a cell of that name is loaded.
proc coalt::block::savehere {cell folder} {
    set here [pwd]
    cd $folder
    set status [catch {
        magic::load $cell -silent
        magic::save $cell
    } message]
    cd $here
    magic::load coalt_scratch -silent
    if {$status || ![file exists [file join $folder $cell.mag]]} {
        return -code error "Magic did not save $cell in $folder: $message"
    }
}

# Add a rectangle, in nm, to the one structure of a GDS file that Magic wrote
proc coalt::block::gds_boundary {path layer datatype rect} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set units [binary format H* 3e4189374bc6a7f03944b82fa09b5a54]
    set offset 0
    set end ""
    set scaled 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Su1H4 length type
        if {$length < 4} {
            break
        }
        if {$type eq "0305" && [string range $data $offset+4 $offset+19] eq $units} {
            set scaled 1
        }
        if {$type eq "0700"} {
            set end $offset
        }
        incr offset $length
    }
    if {!$scaled || $end eq ""} {
        return -code error "[file tail $path] is not a GDS file of 1 nm units with a structure"
    }
    lassign $rect x1 y1 x2 y2
    set element [binary format SSSSSSSS 4 0x0800 6 0x0D02 $layer 6 0x0E02 $datatype]
    append element [binary format SSI10 44 0x1003 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
    append element [binary format SS 4 0x1100]
    set data [string range $data 0 $end-1]$element[string range $data $end end]
    set channel [open $path.part wb]
    puts -nonewline $channel $data
    close $channel
    file rename -force $path.part $path
}

# Rows in netlist order, each filled up to the side of a square of the
# cells' total area with their gaps
proc coalt::block::default_rows {names parts geometry} {
    set gap [expr {round([coalt::kit::rule cell_gap] * 1000)}]
    set area 0.0
    set widths {}
    foreach instance $names {
        lassign [dict get $geometry [dict get $parts $instance cell] box] left bottom right top
        dict set widths $instance [expr {$right - $left}]
        set area [expr {$area + double($right - $left + $gap) * ($top - $bottom + $gap)}]
    }
    set side [expr {sqrt($area)}]
    set rows {}
    set row {}
    set width 0
    foreach instance $names {
        set next [expr {$width + ($width > 0 ? $gap : 0) + [dict get $widths $instance]}]
        if {[llength $row] && $next > $side} {
            lappend rows $row
            set row {}
            set next [dict get $widths $instance]
        }
        lappend row $instance N
        set width $next
    }
    lappend rows $row
    return $rows
}

# Place the rows, route every net and write the block into FOLDER; cells of
# the netlist are read from OUTPUT
# a step of coalt::block::build: x of every cell in its row, snapped to the routing grid; runs in build's frame
proc coalt::block::place {} {
    uplevel 1 {
        # x of every cell, snapped so that its pins stay on the routing grid, and
        # the channel each pin faces: channel r lies below row r
        set placed {}
        set stubs {}
        set heights {}
        set right 0
        foreach row $rows index [lsearch -all $rows *] {
            set x 0
            set height 0
            foreach {instance orientation} $row {
                set part [dict get $parts $instance]
                set cell [dict get $geometry [dict get $part cell]]
                lassign [dict get $cell box] left bottom right0 top
                lassign [dict get $orientations $orientation] a b d e
                if {$a > 0} {
                    set c [expr {$grid * int(ceil(double($x - $left) / $grid))}]
                    set x1 [expr {$left + $c}]
                } else {
                    set c [expr {$grid * int(ceil(double($x + $right0) / $grid))}]
                    set x1 [expr {$c - $right0}]
                }
                set x [expr {$x1 + $right0 - $left + $gap}]
                set right [expr {max($right, $x1 + $right0 - $left)}]
                set height [expr {max($height, $top - $bottom)}]
                dict set placed $instance [list $index $orientation $a $d $e $c $x1]
            }
            lappend heights $height
        }
    }
}

# a step of coalt::block::build: the stubs of every pin, by the channel it faces, each as wide as its
# pin; runs in build's frame
proc coalt::block::stubs {} {
    uplevel 1 {
        # stubs by channel: net, x, side and the instance's row
        foreach instance [dict keys $placed] {
            lassign [dict get $placed $instance] index orientation a d e c
            set part [dict get $parts $instance]
            set cell [dict get $geometry [dict get $part cell]]
            foreach port [dict get $part ports] net [dict get $part nets] {
                foreach pin [dict get $cell pins $port] {
                    lassign $pin px py1 py2 side pinwidth
                    set x [expr {$a * $px + $c}]
                    if {($side eq "top") == ($e > 0)} {
                        set channelindex [expr {$index + 1}]
                        set direction up
                    } else {
                        set channelindex $index
                        set direction down
                    }
                    dict lappend stubs $channelindex [list $net $x $direction $instance $port $py1 $py2 \
                        [expr {max($pinwidth, 2 * $half)}]]
                }
            }
        }
    }
}

# a step of coalt::block::build: the supplies, the nets on body and rail pins; runs in build's frame
proc coalt::block::supplies {} {
    uplevel 1 {
        # the supplies are the nets on body and rail pins
        set supplies {}
        dict for {instance part} $parts {
            foreach port [dict get $part ports] net [dict get $part nets] {
                if {$port in {B VDD VSS} && $net ni $supplies} {
                    lappend supplies $net
                }
            }
        }
    }
}

# a step of coalt::block::build: the Metal3 tracks and supply bands of each channel; runs in build's frame
proc coalt::block::tracks {} {
    uplevel 1 {
        # Metal3 tracks of the signals: nets that leave only upwards lowest, nets
        # that only come down highest. A supply gets a Metal5 strap in the band
        # next to each row whose pins face the channel.
        set tracks {}
        set bands {}
        set crossing {}
        set count [llength $rows]
        for {set k 0} {$k <= $count} {incr k} {
            set weights {}
            set band {up {} down {}}
            if {[dict exists $stubs $k]} {
                foreach stub [dict get $stubs $k] {
                    lassign $stub net x direction
                    dict set crossing $net $k 1
                    if {$net in $supplies} {
                        if {$net ni [dict get $band $direction]} {
                            dict lappend band $direction $net
                        }
                        continue
                    }
                    dict incr weights $net [expr {$direction eq "up" ? -1 : 1}]
                }
            }
            set order [lsort -stride 2 -index 1 -integer [lsort -stride 2 -index 0 $weights]]
            dict set tracks $k [dict keys $order]
            dict set bands $k $band
        }
    }
}

# a step of coalt::block::build: rows and channels stacked bottom up, with the level of every track; runs in build's frame
proc coalt::block::stack {} {
    uplevel 1 {
        # rows bottom up, each above the channel below it
        set strap [expr {round([coalt::kit::rule strap_width] * 1000)}]
        set strappitch [expr {round([coalt::kit::rule strap_pitch] * 1000)}]
        set y 0
        set bottoms {}
        set channels {}
        set levels {}
        for {set k 0} {$k <= $count} {incr k} {
            set used [llength [dict get $tracks $k]]
            set low [dict get $bands $k up]
            set high [dict get $bands $k down]
            set size [expr {([llength $low] + [llength $high]) * $strappitch}]
            if {$used} {
                incr size [expr {2 * $margin}]
                foreach net [dict get $tracks $k] {
                    incr size [expr {[wirewidth $net] + $pitch - $width}]
                }
            } elseif {$k > 0 && $k < $count || $size} {
                incr size [expr {2 * $margin}]
            }
            foreach net $low position [lsearch -all $low *] {
                dict set levels $net $k up [expr {$y + $strappitch / 2 + $position * $strappitch}]
            }
            foreach net $high position [lsearch -all $high *] {
                dict set levels $net $k down [expr {$y + $size - $strappitch / 2 - $position * $strappitch}]
            }
            set level [expr {$y + [llength $low] * $strappitch + $margin}]
            foreach net [dict get $tracks $k] {
                set level [expr {$level + [wirewidth $net] / 2}]
                dict set levels $net $k up $level
                dict set levels $net $k down $level
                set level [expr {$level + [wirewidth $net] / 2 + $pitch - $width}]
            }
            dict set channels $k $y
            set y [expr {10 * int(ceil(($y + $size) / 10.0))}]
            if {$k < $count} {
                lappend bottoms $y
                set y [expr {$y + [lindex $heights $k]}]
            }
        }
        set blocktop $y
    }
}

# a step of coalt::block::build: the Metal4 spines right of the rows; runs in build's frame
proc coalt::block::spines {} {
    uplevel 1 {
        # spines right of the rows, for the ports and for nets in more than one channel
        set spines {}
        set nets [lsort -unique [concat $ports [dict keys $crossing]]]
        set spinex [expr {$grid * int(ceil(double($right + 2 * $margin) / $grid))}]
        set previous ""
        foreach net [concat $ports [lsort [lmap net $nets {expr {$net in $ports ? [continue] : $net}}]]] {
            if {![dict exists $crossing $net]} {
                return -code error "$command: net $net cannot be routed: it is a port of $name and no\
                    instance connects to it"
            }
            if {$net in $ports || [dict size [dict get $crossing $net]] > 1 || $net in $supplies} {
                if {$previous ne ""} {
                    set step [expr {([wirewidth $previous] + [wirewidth $net]) / 2 + $pitch - $width}]
                    set spinex [expr {$spinex + $grid * max(2, int(ceil(double($step) / $grid)))}]
                }
                dict set spines $net $spinex
                set previous $net
            }
        }
    }
}

# a step of coalt::block::build: the cells placed; runs in build's frame
proc coalt::block::draw_cells {} {
    uplevel 1 {
        coalt::layout::reset
        foreach instance [dict keys $placed] {
            lassign [dict get $placed $instance] index orientation a d e c
            set part [dict get $parts $instance]
            lassign [dict get $geometry [dict get $part cell] box] left bottom right0 top
            set f [expr {$e > 0 ? [lindex $bottoms $index] - $bottom : [lindex $bottoms $index] + $top}]
            set f [expr {10 * round($f / 10.0)}]
            dict set placed $instance [concat [dict get $placed $instance] $f]
            set source [expr {[dict get $part kind] eq "cell" ? $output : ""}]
            coalt::layout::use [dict get $part cell] $instance $a 0 $c 0 $e $f $source
        }
    }
}

# a step of coalt::block::build: the Metal2 stubs drawn; runs in build's frame
proc coalt::block::draw_stubs {} {
    uplevel 1 {
        # Metal2 stubs from the pins to the signal tracks and the supply straps
        set spans {}
        set vertical {}
        set space [expr {round([coalt::kit::rule metal2_space] * 1000)}]
        set widespace [expr {round([coalt::kit::rule wide_space] * 1000)}]
        for {set k 0} {$k <= $count} {incr k} {
            if {![dict exists $stubs $k]} {
                continue
            }
            foreach stub [dict get $stubs $k] {
                lassign $stub net x direction instance port py1 py2 stubwidth
                lassign [dict get $placed $instance] index orientation a d e c x1 f
                set ty [dict get $levels $net $k $direction]
                set cut [cutsize $stubwidth [expr {$net in $supplies ? $strap : [wirewidth $net]}]]
                set over [expr {$cut / 2 + 50}]
                if {$direction eq "up"} {
                    set from [expr {min($e * $py1 + $f, $e * $py2 + $f)}]
                    set to [expr {$ty + $over}]
                } else {
                    set from [expr {$ty - $over}]
                    set to [expr {max($e * $py1 + $f, $e * $py2 + $f)}]
                }
                foreach other $vertical {
                    lassign $other otherk othernet otherx otherfrom otherto otherdirection otherwidth
                    set clear [expr {max($stubwidth, $otherwidth) > 2 * $half ? $widespace : $space}]
                    if {$otherk == $k && $othernet ne $net &&
                            abs($otherx - $x) < ($stubwidth + $otherwidth) / 2 + $clear &&
                            $from < $otherto + 300 && $otherfrom < $to + 300} {
                        return -code error "$command: net $net cannot be routed: its stub at x =\
                            [coalt::layout::um $x] in the channel below row $k crosses the stub of net $othernet"
                    }
                }
                lappend vertical [list $k $net $x $from $to $direction $stubwidth $cut]
                dict lappend spans $net [list $k $direction $x $cut]
            }
        }
        foreach item $vertical {
            lassign $item k net x from to direction stubwidth cut
            if {[llength [dict get $spans $net]] < 2 && ![dict exists $spines $net]} {
                continue
            }
            set ty [dict get $levels $net $k $direction]
            coalt::layout::rect metal2 [expr {($x - $stubwidth / 2) / 1000.0}] [expr {$from / 1000.0}] \
                [expr {($x + $stubwidth / 2) / 1000.0}] [expr {$to / 1000.0}]
            set cuts [expr {$net in $supplies ? {via2 via3 via4} : {via2}}]
            foreach layer $cuts {
                coalt::layout::patch $layer [expr {$x / 1000.0}] [expr {$ty / 1000.0}] [expr {$cut / 1000.0}]
            }
        }
    }
}

# a step of coalt::block::build: the signal trunks and supply straps drawn; runs in build's frame
proc coalt::block::draw_trunks {} {
    uplevel 1 {
        # signal trunks in Metal3 and supply straps in Metal5, each reaching its spine.
        # The Metal3 and Metal4 pads of a supply's via stacks join where two pads
        # are closer than two grid steps less a pad.
        dict for {net places} $spans {
            set keys [lmap place $places {
                list [lindex $place 0] [expr {$net in $supplies ? [lindex $place 1] : "up"}]
            }]
            foreach key [lsort -unique $keys] {
                lassign $key k direction
                set ends {}
                foreach place $places {
                    lassign $place placek placedirection x cut
                    if {$placek == $k && ($net ni $supplies || $placedirection eq $direction)} {
                        lappend ends [list $x [expr {$cut / 2 + 50}]]
                    }
                }
                set ends [lsort -integer -index 0 $ends]
                set xs [lmap end $ends {lindex $end 0}]
                set ty [dict get $levels $net $k $direction]
                set reach $ends
                if {[dict exists $spines $net]} {
                    set spinecut [cutsize [wirewidth $net] [expr {$net in $supplies ? $strap : [wirewidth $net]}]]
                    lappend reach [list [dict get $spines $net] [expr {$spinecut / 2 + 50}]]
                }
                if {[llength $reach] < 2} {
                    continue
                }
                set low [tcl::mathfunc::min {*}[lmap end $reach {expr {[lindex $end 0] - [lindex $end 1]}}]]
                set high [tcl::mathfunc::max {*}[lmap end $reach {expr {[lindex $end 0] + [lindex $end 1]}}]]
                if {$net ni $supplies} {
                    set trackhalf [expr {[wirewidth $net] / 2}]
                    coalt::layout::rect metal3 [expr {$low / 1000.0}] [expr {($ty - $trackhalf) / 1000.0}] \
                        [expr {$high / 1000.0}] [expr {($ty + $trackhalf) / 1000.0}]
                    continue
                }
                coalt::layout::rect metal5 [expr {([lindex $xs 0] - $strap / 2) / 1000.0}] \
                    [expr {($ty - $strap / 2) / 1000.0}] \
                    [expr {max([lindex $xs end] + $strap / 2, $high) / 1000.0}] \
                    [expr {($ty + $strap / 2) / 1000.0}]
                set runs {}
                foreach end $ends {
                    lassign $end x reachx
                    set pad [expr {max(200, $reachx + 50)}]
                    if {[llength $runs] && $x - $pad - [lindex $runs end 1] <= 2 * $grid - 400} {
                        lset runs end 1 [expr {max([lindex $runs end 1], $x + $pad)}]
                        lset runs end 2 [expr {max([lindex $runs end 2], $pad)}]
                    } else {
                        lappend runs [list [expr {$x - $pad}] [expr {$x + $pad}] $pad]
                    }
                }
                foreach run $runs {
                    lassign $run first last pad
                    foreach layer {metal3 metal4} {
                        coalt::layout::rect $layer [expr {$first / 1000.0}] [expr {($ty - $pad) / 1000.0}] \
                            [expr {$last / 1000.0}] [expr {($ty + $pad) / 1000.0}]
                    }
                }
            }
        }
    }
}

# a step of coalt::block::build: the spines and the ports drawn; runs in build's frame
proc coalt::block::draw_spines {} {
    uplevel 1 {
        # Metal4 spines with a Via3 on each signal track and a Via4 on each supply
        # strap, ports up to the top edge
        set top [expr {$blocktop + $margin}]
        dict for {net x} $spines {
            set ys {}
            dict for {k sides} [dict get $levels $net] {
                lappend ys {*}[lsort -unique [dict values $sides]]
            }
            set layer [expr {$net in $supplies ? "via4" : "via3"}]
            set spine [wirewidth $net]
            set cut [cutsize $spine [expr {$net in $supplies ? $strap : [wirewidth $net]}]]
            foreach ty $ys {
                coalt::layout::patch $layer [expr {$x / 1000.0}] [expr {$ty / 1000.0}] [expr {$cut / 1000.0}]
            }
            set over [expr {max($spine / 2, $cut / 2 + 50)}]
            set low [expr {[tcl::mathfunc::min {*}$ys] - $over}]
            set high [expr {$net in $ports ? $top : [tcl::mathfunc::max {*}$ys] + $over}]
            coalt::layout::rect metal4 [expr {($x - $spine / 2) / 1000.0}] [expr {$low / 1000.0}] \
                [expr {($x + $spine / 2) / 1000.0}] [expr {$high / 1000.0}]
        }

        # each port comes down from its spine to a Metal2 pin at the top edge, on
        # the routing grid, as a library cell's pins are, so that a parent block
        # reaches it the same way; a wide net's pin is as wide as its wires
        set pins {}
        set pinwidths {}
        foreach net $ports {
            set x [expr {[dict get $spines $net] / 1000.0}]
            set y [expr {($blocktop + $margin / 2) / 1000.0}]
            set pinwidth [expr {$net in $wide ? $widewidth : 2 * $half}]
            set cut [expr {[cutsize $pinwidth $pinwidth] / 1000.0}]
            set side [expr {$pinwidth / 2000.0}]
            set reach [expr {max(0.36, $cut / 2 + 0.05)}]
            coalt::layout::patch via3 $x $y $cut
            coalt::layout::rect metal3 [expr {$x - $side}] [expr {$y - $reach}] [expr {$x + $side}] [expr {$y + $reach}]
            coalt::layout::patch via2 $x $y $cut
            coalt::draw::riser $x [expr {$y - $reach}] [expr {$top / 1000.0}] [expr {$pinwidth / 1000.0}]
            dict set pins $net $x
            dict set pinwidths $net [expr {$pinwidth / 1000.0}]
        }
        coalt::draw::ports $ports $pins [expr {$top / 1000.0}] $pinwidths
    }
}

# width in nm of a net's Metal3 tracks and Metal4 spine; run from build's frame
proc coalt::block::wirewidth {net} {
    upvar 1 wide wide widewidth widewidth width width
    expr {$net in $wide ? $widewidth : $width}
}

# side in nm of the via patch where wires of widths ONE and TWO nm cross
proc coalt::block::cutsize {one two} {
    set via [expr {round([coalt::kit::rule via] * 1000)}]
    expr {max($via, min($one, $two) - 100)}
}

proc coalt::block::build {command name circuit parts geometry rows folder output} {
    variable orientations
    set grid [expr {round([coalt::kit::rule pin_pitch] * 1000)}]
    set gap [expr {round([coalt::kit::rule cell_gap] * 1000)}]
    set margin [expr {round([coalt::kit::rule channel_margin] * 1000)}]
    set pitch [expr {round([coalt::kit::rule bus_pitch] * 1000)}]
    set width [expr {round([coalt::kit::rule bus_width] * 1000)}]
    set ports [dict get $circuit ports]
    set wide [dict get $circuit wide]
    set widewidth [expr {round([coalt::kit::rule wide_width] * 1000)}]
    set half [expr {round([coalt::kit::rule metal2_width] * 500)}]

    # the steps below run in this frame and share its variables
    place
    stubs
    supplies
    tracks
    stack
    spines
    draw_cells
    draw_stubs
    draw_trunks
    draw_spines

    set rowtext [lmap row $rows {join $row}]
    coalt::layout::write $name $folder [dict create coalt_command block coalt_rows [join $rowtext ", "]]
    return $name
}

# the input's own subcircuit, copied line for line
proc coalt::block::copy {circuit netlist call path} {
    lassign [coalt::spice::cards $netlist] cards lines
    set text "* copied by coalt::block from [file tail $netlist]: $call\n"
    foreach line [lrange $lines [dict get $circuit first]-1 [dict get $circuit last]-1] {
        append text $line\n
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Drop the block and the cells named after it from Magic's memory, parents
# first, so that later loads read their files. Magic keeps a cell that a
# loaded parent still uses, and a cell that a check loaded by path carries
# the path as its name.
proc coalt::block::forget {name} {
    magic::load coalt_scratch -silent
    set cells {}
    foreach cell [magic::cellname list allcells] {
        set tail [file tail $cell]
        if {$tail eq $name} {
            set rank 0
        } elseif {[string match ${name}_*_device $tail]} {
            set rank 2
        } elseif {[string match ${name}_* $tail]} {
            set rank 1
        } else {
            continue
        }
        lappend cells [list $rank $cell]
    }
    foreach entry [lsort -index 0 -integer $cells] {
        magic::cellname delete [lindex $entry 1]
    }
}
