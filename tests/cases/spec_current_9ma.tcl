set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec limits supply_current max 9
