set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec rf_hz 2400000000.5
dict set spec lo_hz 2300000000.5
