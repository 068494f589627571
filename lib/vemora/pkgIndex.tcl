package ifneeded vemora 0.1 [list source [file join $dir vemora.tcl]]
