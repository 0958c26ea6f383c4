set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec temperatures {min 30.5 max 125}
