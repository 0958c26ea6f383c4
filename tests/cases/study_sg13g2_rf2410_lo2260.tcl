set spec [source [file join [file dirname [info script]] .. .. specs ihp-sg13g2.tcl]]
dict set spec rf_hz 2.41e9
dict set spec lo_hz 2.26e9
dict set spec if_hz 150e6
