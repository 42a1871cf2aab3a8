namespace eval coalt::spice {}

proc coalt::spice::number {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

proc coalt::spice::write {cell folder call ports lines} {
    set path [file join $folder $cell.spice]
    set text "* $cell, written by coalt from the call below; edit the call, not this file\n"
    append text "* $call\n"
    append text ".subckt $cell [join $ports]\n"
    foreach line $lines {
        append text $line\n
    }
    append text ".ends $cell\n"
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
    return $path
}

# a SPICE number with an optional scale suffix (4p, 4e-12, 4000f, 2.5meg);
# letters after the suffix are units and are ignored
proc coalt::spice::value {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            [string trim $text] -> number suffix]} {
        return -code error "\"$text\" is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {[string match mil* $suffix]} {
        set scale 25.4e-6
    } elseif {$suffix eq ""} {
        set scale 1.0
    } elseif {[dict exists $scales [string index $suffix 0]]} {
        set scale [dict get $scales [string index $suffix 0]]
    } else {
        return -code error "\"$text\" has no SPICE scale suffix that coalt knows"
    }
    return [expr {double($number) * $scale}]
}

# Cards of a SPICE file, each with the number of the line it starts on, and
# the file's lines. Comment lines and text after an inline comment character
# (INLINE, ; by default) are dropped, and + lines are joined to their card.
proc coalt::spice::cards {path {inline ";"}} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set cards {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub "\[$inline\].*" $line ""]]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+" && [llength $cards]} {
            lset cards end 1 "[lindex $cards end 1] [string range $text 1 end]"
            continue
        }
        lappend cards [list $number $text]
    }
    return [list $cards $lines]
}
