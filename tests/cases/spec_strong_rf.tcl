set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec rf_dbm 4
