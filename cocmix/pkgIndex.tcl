package ifneeded cocmix 0.1 [list apply {{dir} {
    foreach file {figures.tcl startup.tcl feedthrough.tcl kit.tcl spec.tcl tables.tcl netlist.tcl size.tcl regions.tcl oppoint.tcl benches.tcl ifband.tcl sim.tcl sweep.tcl} {
        source [file join $dir $file]
    }
    package provide cocmix 0.1
}} $dir]
