set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec lo_dbm -15
