set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec limits conversion_gain min 6
