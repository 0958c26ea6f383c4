set spec [source [file join [file dirname [info script]] .. .. specs ihp-sg13g2.tcl]]
dict set spec lo_dbm -2
