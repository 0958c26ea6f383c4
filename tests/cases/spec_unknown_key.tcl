set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec bandwidth_hz 200e6
