set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec supply {nominal 1.8 tolerance 0.1 nominal 1.7}
