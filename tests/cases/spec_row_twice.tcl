set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec limits "[dict get $spec limits] iip3 {min 0 unit dBm}"
