set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec lo_hz 2300001000
dict set spec if_hz 99999000
