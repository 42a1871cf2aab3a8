package ifneeded coalt 0.1 [list source [file join $dir coalt.tcl]]
