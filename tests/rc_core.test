source [file join $::root tools rc_core.tcl]

proc rcCase {name} {
    ::rc_core::read_text [file join $::root tests cases $name] case
}

proc rcSplice {extracted args} {
    ::rc_core::splice [rcCase rc_core_schematic.spice] [rcCase $extracted] gilbert_core {*}$args
}

test rc-core-splice-1 "the extracted core takes the place of the schematic's, continuation lines joined" -body {
    expr {[rcSplice rc_core_extracted.spice] eq [rcCase rc_core_spliced.spice]}
} -result 1

test rc-core-splice-2 "the rest of the mixer is kept, and the schematic's core devices are gone" -body {
    set text [rcSplice rc_core_extracted.spice]
    list [regexp -line {^XCORE IFCP IFCN LOP LON RFP RFN VDD VSS gilbert_core$} $text] \
        [regexp -line {^XM1 } $text] [regexp -all -line {^\.subckt } $text]
} -result {1 0 2}

test rc-core-splice-3 "an extracted file that does not exist is refused" -body {
    ::rc_core::read_text [file join $::root tests cases rc_core_absent.spice] "extracted netlist"
} -returnCodes error -match glob -result "extracted netlist */rc_core_absent.spice does not exist"

test rc-core-splice-4 "an extracted file without a gilbert_core subcircuit is refused" -body {
    rcSplice rc_core_other_cell.spice
} -returnCodes error -result "extracted holds no subcircuit gilbert_core"

test rc-core-splice-5 "a truncated extracted file, with no .ends, is refused" -body {
    rcSplice rc_core_truncated.spice
} -returnCodes error -result "extracted: gilbert_core has no .ends"

test rc-core-splice-6 "ports in another order are refused" -body {
    rcSplice rc_core_ports_swapped.spice
} -returnCodes error -result "extracted gilbert_core has ports 'IFCP IFCN LOP LON RFN RFP VDD VSS', the schematic 'IFCP IFCN LOP LON RFP RFN VDD VSS'"

test rc-core-splice-7 "a subcircuit opened inside the extracted core is refused" -body {
    ::rc_core::splice [rcCase rc_core_schematic.spice] \
        ".subckt gilbert_core IFCP IFCN LOP LON RFP RFN VDD VSS\n.subckt inner A B\n.ends inner\n.ends gilbert_core" gilbert_core
} -returnCodes error -result "extracted: .subckt inner opens inside gilbert_core"

test rc-core-short-1 "resistors wholly on the named nets go to 1 mOhm and no other" -body {
    set text [rcSplice rc_core_extracted.spice {tp VSS}]
    lmap name {Rw0 Rw1 Rw2 Rw3 Rw4 Rw5} {lindex [regexp -line -inline "^$name .*$" $text] 0 3}
} -result {1m 0.8 120 1m 1m 1m}

test rc-core-short-2 "with nocap every capacitor is zero and every resistor kept" -body {
    set text [rcSplice rc_core_extracted.spice {} 1]
    list [regexp -all -line {^Cw\d+ \S+ \S+ 0$} $text] [regexp -line {^Rw0 \S+ \S+ 2.5$} $text]
} -result {2 1}

test rc-core-config-1 "the extraction copy sets rc on gilbert_core only, the simulation copy names the spliced netlist" -body {
    set text [::rc_core::read_text [file join $::root signoff mixer_sky130.toml] configuration]
    lassign [::rc_core::configs $text mixer_sky130_rc build/rc/gilbert_mixer.spice] extract simulate
    list [regexp -all {parasitics = "rc"} $extract] \
        [regexp {name = "gilbert_core"\nparasitics = "rc"} $extract] \
        [regexp -line {^schematic = "design/sky130A/gilbert_mixer.spice"$} $extract] \
        [regexp -line {^schematic = "build/rc/gilbert_mixer.spice"$} $simulate] \
        [regexp {^name = "mixer_sky130_rc"\n} $simulate]
} -result {1 1 1 1 1}

test rc-core-config-2 "a configuration without a gilbert_core cell is refused" -body {
    ::rc_core::configs "\[library\]\nschematic = \"x.spice\"\n" mixer_sky130_rc build/rc/gilbert_mixer.spice
} -returnCodes error -result {the configuration has no [[cell]] named gilbert_core}

test rc-core-cli-1 "a missing extracted file stops the command with a message before any run" -body {
    set status [catch {exec tclsh [file join $::root tools rc_core.tcl] -out build/tests/rc_core_missing \
        -extracted build/tests/rc_core_missing/absent.spice conversion 2>@1} output]
    list $status [string match "rc_core: extracted netlist */absent.spice does not exist*" $output] \
        [file exists [file join $::root build tests rc_core_missing gilbert_mixer.spice]]
} -result {1 1 0}
