package ifneeded gadsize 0.1 [list source [file join $dir gadsize.tcl]]
