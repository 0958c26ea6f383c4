set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec rf_hz 150e6
dict set spec lo_hz 50e6
