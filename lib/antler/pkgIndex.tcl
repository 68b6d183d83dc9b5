package ifneeded antler 0.1 [list source [file join $dir antler.tcl]]
