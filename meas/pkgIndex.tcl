package ifneeded oscmeas 1.0 [list source [file join $dir oscmeas.tcl]]
