package ifneeded okanotch 0.1 [list source [file join $dir okanotch.tcl]]
