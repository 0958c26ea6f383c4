set spec [source [file join [file dirname [info script]] .. .. specs ihp-sg13g2.tcl]]
dict set spec rf_hz 2.45e9
dict set spec lo_hz 2.35e9
dict set spec if_hz 100e6
