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
