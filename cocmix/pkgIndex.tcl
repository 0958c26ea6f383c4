package ifneeded cocmix 0.1 [list apply {{dir} {
    foreach file {figures.tcl startup.tcl kit.tcl spec.tcl tables.tcl netlist.tcl} {
        source [file join $dir $file]
    }
    package provide cocmix 0.1
}} $dir]
