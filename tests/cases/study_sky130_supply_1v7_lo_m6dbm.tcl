set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec supply nominal 1.7
dict set spec lo_dbm -6
