package ifneeded naklin 0.1 [list source [file join $dir naklin.tcl]]
