set spec [source [file join [file dirname [info script]] .. .. specs ihp-sg13g2.tcl]]
dict set spec temperatures {min 30.5 max 125}
