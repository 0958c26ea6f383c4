set spec [source [file join [file dirname [info script]] .. .. specs ihp-sg13g2.tcl]]
dict set spec rf_hz 2.48e9
dict set spec lo_hz 2.43e9
dict set spec if_hz 50e6
