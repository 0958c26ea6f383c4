set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec limits iip3 {min -3 unit dB}
