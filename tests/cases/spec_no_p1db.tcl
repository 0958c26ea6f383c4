set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict unset spec limits p1db
