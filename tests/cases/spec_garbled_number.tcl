set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec rf_hz 2.4GHz
