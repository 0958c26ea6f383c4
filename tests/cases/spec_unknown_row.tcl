set spec [source [file join [file dirname [info script]] .. .. specs sky130A.tcl]]
dict set spec limits image_rejection {min 20 unit dB}
