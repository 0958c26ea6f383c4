set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec limits p1db min -12dBm
