set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
exit 0
