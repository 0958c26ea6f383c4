set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec rf_hz 2.4835e9
dict set spec lo_hz 2.4335e9
dict set spec if_hz 50e6
