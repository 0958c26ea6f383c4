set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec temperatures min -55
dict set spec temperatures max 150
