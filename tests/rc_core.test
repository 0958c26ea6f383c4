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

test rc-core-klu-1 "the sparse solver is added to the run's configuration as its only spice table" -body {
    set text [::rc_core::read_text [file join $::root signoff mixer_sky130.toml] configuration]
    lassign [::rc_core::configs $text mixer_sky130_rc build/rc/gilbert_mixer.spice] - simulate
    set solved [::rc_core::klu $simulate]
    list [regexp -all -line {^\[spice\]$} $solved] [regexp {\[spice\]\noptions = "klu"\n$} $solved] \
        [string equal [string range $solved 0 [string length [string trimright $simulate \n]]-1] [string trimright $simulate \n]]
} -result {1 1 1}

test rc-core-klu-2 "a configuration that has a spice table already is refused" -body {
    ::rc_core::klu "name = \"x\"\n\[spice\]\noptions = \"reltol=1e-4\"\n"
} -returnCodes error -result {the configuration has a [spice] table already}

test rc-core-cli-1 "a missing extracted file stops the command with a message before any run" -body {
    set status [catch {exec tclsh [file join $::root tools rc_core.tcl] -out build/tests/rc_core_missing \
        -extracted build/tests/rc_core_missing/absent.spice conversion 2>@1} output]
    list $status [string match "rc_core: extracted netlist */absent.spice does not exist*" $output] \
        [file exists [file join $::root build tests rc_core_missing gilbert_mixer.spice]]
} -result {1 1 0}

test rc-core-merge-1 "every piece of VSS becomes VSS and the resistors between them go" -body {
    set text [::rc_core::merge [rcCase rc_core_extracted.spice] VSS extracted]
    list [regexp -all -line {^R} $text] [regexp -all {VSS__} $text] \
        [regexp -line {^X1 tp__a_10_20t1 RFP__label4xt0 VSS VSS } $text] [regexp -line {^Cw1 RFP VSS 2e-15$} $text]
} -result {3 0 1 1}

test rc-core-merge-2 "two merged nets leave the others' resistors and every capacitor" -body {
    set text [::rc_core::merge [rcCase rc_core_extracted.spice] {VSS tp} extracted]
    list [lmap card [regexp -all -line -inline {^Rw\d+} $text] {set card}] [regexp -all -line {^C} $text]
} -result {{Rw1 Rw2} 2}

test rc-core-merge-3 "a capacitor between two pieces of a merged net goes with them" -body {
    set text [::rc_core::merge ".subckt c A VSS\nCw0 VSS__a VSS__b 1f\nCw1 A VSS__a 2f\n.ends c\n" VSS extracted]
    regexp -all -line {^C} $text
} -result 1

test rc-core-merge-4 "a net with no piece in the netlist is refused" -body {
    ::rc_core::merge [rcCase rc_core_extracted.spice] {VSS GND} extracted
} -returnCodes error -result "extracted holds no piece of net GND"

test rc-core-merge-5 "a resistor without a value is refused" -body {
    ::rc_core::merge ".subckt c A VSS\nRw0 VSS__a VSS__b\n.ends c\n" VSS extracted
} -returnCodes error -result "extracted: garbled card 'Rw0 VSS__a VSS__b'"

test rc-core-merge-6 "a resistor whose value is not a number is refused" -body {
    ::rc_core::merge ".subckt c A VSS\nRw0 VSS__a A 0.3x\n.ends c\n" VSS extracted
} -returnCodes error -result "extracted: garbled card 'Rw0 VSS__a A 0.3x'"

test rc-core-merge-7 "a capacitor with a parameter in place of a node is refused" -body {
    ::rc_core::merge ".subckt c A VSS\nCw0 A c=1f 1f\n.ends c\n" VSS extracted
} -returnCodes error -result "extracted: garbled card 'Cw0 A c=1f 1f'"

set rcHeader "row,where,value,unit,netlist\n"

proc rcFigures {lines} {
    ::rc_core::figures "$::rcHeader[join $lines \n]\n" values.csv
}

proc rcCompare {reference candidate} {
    ::rc_core::compare [rcFigures $reference] [rcFigures $candidate] 0.1
}

test rc-core-compare-1 "figures 0.099 dB apart pass, in dB, dBm and a ratio of MHz" -body {
    llength [rcCompare {conversion_gain,tt,1.0,dB,schematic iip3,tt,-1.0,dBm,schematic if_bandwidth,tt,1000,MHz,schematic} \
        {conversion_gain,tt,1.099,dB,schematic iip3,tt,-1.099,dBm,schematic if_bandwidth,tt,1011.46,MHz,schematic}]
} -result 3

test rc-core-compare-2 "a gain 0.101 dB away fails" -body {
    rcCompare {conversion_gain,tt,1.0,dB,schematic} {conversion_gain,tt,0.899,dB,schematic}
} -returnCodes error -match glob -result "*figures differ by up to 0.101 dB, more than 0.1 dB"

test rc-core-compare-3 "a feedthrough sample 0.101 dB away fails" -body {
    rcCompare {{lo_feedthrough,tt sample 1,-50.0,dBm,schematic} {lo_feedthrough,tt sample 2,-48.0,dBm,schematic}} \
        {{lo_feedthrough,tt sample 1,-50.0,dBm,schematic} {lo_feedthrough,tt sample 2,-47.899,dBm,schematic}}
} -returnCodes error -match glob -result "*figures differ by up to 0.101 dB, more than 0.1 dB"

test rc-core-compare-4 "a bandwidth 0.101 dB wider as a ratio fails" -body {
    rcCompare {if_bandwidth,tt,1000,MHz,schematic} {if_bandwidth,tt,1011.7,MHz,schematic}
} -returnCodes error -match glob -result "*figures differ by up to 0.101 dB, more than 0.1 dB"

test rc-core-compare-5 "a figure missing from the compared run fails" -body {
    rcCompare {conversion_gain,tt,1.0,dB,schematic conversion_gain,fs_hot_low,-1.0,dB,schematic} \
        {conversion_gain,tt,1.0,dB,schematic}
} -returnCodes error -result "conversion_gain at fs_hot_low is missing from the compared run"

test rc-core-compare-6 "a value that is not a number fails" -body {
    rcFigures {conversion_gain,tt,nan?,dB,schematic}
} -returnCodes error -result "values.csv: garbled line 'conversion_gain,tt,nan?,dB,schematic'"

test rc-core-compare-9 "a value of nan fails" -body {
    rcFigures {conversion_gain,tt,nan,dB,schematic}
} -returnCodes error -result "values.csv: garbled line 'conversion_gain,tt,nan,dB,schematic'"

test rc-core-compare-10 "a figure given twice fails" -body {
    rcFigures {conversion_gain,tt,1.0,dB,schematic conversion_gain,tt,2.0,dB,schematic}
} -returnCodes error -result "values.csv: conversion_gain at tt is given twice"

test rc-core-compare-7 "a file that is not a values.csv fails" -body {
    ::rc_core::figures "conversion tt: gain_db=1.0\n" run.log
} -returnCodes error -result "run.log is not a values.csv"

test rc-core-compare-8 "a current of zero has no ratio and fails" -body {
    rcCompare {supply_current,tt,10.0,mA,schematic} {supply_current,tt,0,mA,schematic}
} -returnCodes error -result "supply_current at tt: 10.0 and 0 mA have no ratio"

test rc-core-cli-2 "a merged net that the extracted file lacks stops the command before any run" -body {
    set status [catch {exec tclsh [file join $::root tools rc_core.tcl] -out build/tests/rc_core_merge \
        -extracted tests/cases/rc_core_extracted.spice -merge GND conversion 2>@1} output]
    list $status [string match "rc_core: tests/cases/rc_core_extracted.spice holds no piece of net GND*" $output] \
        [file exists [file join $::root build tests rc_core_merge gilbert_mixer.spice]]
} -result {1 1 0}

test rc-core-cli-3 "a missing run to compare against fails" -body {
    ::rc_core::read_text [file join $::root build tests rc_core_absent values.csv] figures
} -returnCodes error -match glob -result "figures */values.csv does not exist"

test rc-core-merge-8 "with terminals the pieces under sources and drains stay, each with its own resistors" -body {
    set text [::rc_core::merge [rcCase rc_core_extracted.spice] VSS extracted 1]
    list [regexp -line {^X1 tp__a_10_20t1 RFP__label4xt0 VSS__label7xt2 VSS } $text] \
        [regexp -line {^Rw4 VSS VSS__label7xt2 0.2$} $text] [regexp -line {^Rw5 VSS__label7xt2 VSS 0.1$} $text] \
        [regexp -line {^Rw3 } $text]
} -result {1 1 1 0}

proc rcReduce {text} {
    ::rc_core::reduce $text VSS extracted
}

proc rcHub {body} {
    rcReduce ".subckt gilbert_core IFCP IFCN LOP LON RFP RFN VDD VSS\n$body\n.ends gilbert_core\n"
}

proc rcHubCards {text} {
    lmap card [regexp -all -line -inline {^Rhub\d+ .*$} $text] {set card}
}

test rc-core-reduce-1 "the pieces under sources keep their resistance to the port, the mean mutual resistance is shared" -body {
    lassign [rcReduce [rcCase rc_core_hub.spice]] text pieces mutual spread
    list $pieces [format %.6g $mutual] [format %.3g $spread] [rcHubCards $text]
} -result {2 1.66667 0 {{Rhub0 VSS VSS__hub 1.66667} {Rhub1 VSS__s1 VSS__hub 1} {Rhub2 VSS__s2 VSS__hub 2}}}

test rc-core-reduce-2 "pieces under gates, bulks and dummies join the port, other nets and capacitors stay" -body {
    set text [lindex [rcReduce [rcCase rc_core_hub.spice]] 0]
    list [regexp -line {^X0 tp RFP VSS__s1 VSS } $text] [regexp -line {^X2 VSS VSS VSS VSS } $text] \
        [regexp -line {^X3 VDD IFCP VSS } $text] [regexp -all -line {^Rw\d+ } $text] [regexp -line {^Rw9 tp tp__a 0.5$} $text] \
        [regexp -line {^Cw0 VSS IFCP 1e-15$} $text] [regexp -line {^Cw1 RFP VSS 2e-15$} $text] [regexp {VSS__[mbd]} $text]
} -result {1 1 1 1 1 1 1 0}

test rc-core-reduce-3 "a lone piece under device current gets its resistance straight to the port" -body {
    rcHubCards [lindex [rcHub "X0 tp RFP VSS__s1 VSS__b sky130_fd_pr__nfet_01v8 w=2 l=0.3\nRw0 VSS VSS__m 1\nRw1 VSS__m VSS__s1 2\nRw2 VSS__m VSS__b 3"] 0]
} -result {{Rhub1 VSS__s1 VSS 3}}

test rc-core-reduce-4 "a piece 1 mOhm off the shared path keeps 1 mOhm of its own" -body {
    rcHubCards [lindex [rcHub "X0 tp RFP VSS__a VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3\nX1 tn RFN VSS__b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3\nRw0 VSS VSS__j 1\nRw1 VSS__j VSS__a 0.001\nRw2 VSS__j VSS__b 1"] 0]
} -result {{Rhub0 VSS VSS__hub 1} {Rhub1 VSS__a VSS__hub 0.001} {Rhub2 VSS__b VSS__hub 1}}

test rc-core-reduce-5 "a piece on the shared path itself has nothing of its own, and the hub is refused" -body {
    rcHub "X0 tp RFP VSS__a VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3\nX1 tn RFN VSS__b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3\nRw0 VSS VSS__a 1\nRw2 VSS__a VSS__b 1"
} -returnCodes error -result "extracted: VSS__a lies 1 ohm from VSS, under the mean mutual resistance of 1 ohm, so the hub does not fit"

set rcMisfit {
    "X0 tp RFP VSS__a VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3"
    "X1 tn RFN VSS__b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3"
    "X2 tn RFN VSS__c VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3"
    "Rw0 VSS VSS__a 0.1"
    "Rw1 VSS VSS__m 10"
    "Rw2 VSS__m VSS__b 0.1"
    "Rw3 VSS__m VSS__c 0.1"
}

test rc-core-reduce-6 "a piece nearer the port than the mean mutual resistance is refused, first or last" -body {
    set first [catch {rcHub [join $rcMisfit \n]} one]
    set last [catch {rcHub [join [concat [lrange $rcMisfit 1 2] [lrange $rcMisfit 0 0] [lrange $rcMisfit 3 end]] \n]} other]
    list $first $last [string equal $one $other] [string match "extracted: VSS__a lies 0.1 ohm from VSS, under *" $one]
} -result {1 1 1 1}

test rc-core-reduce-7 "the spread is the largest departure from the mean, whichever device comes first" -body {
    set body {
        "X0 tp RFP VSS__a VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3"
        "X1 tn RFN VSS__b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3"
        "X2 tn RFN VSS__c VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3"
        "Rw0 VSS VSS__m 1"
        "Rw1 VSS__m VSS__n 2"
        "Rw2 VSS__m VSS__a 4"
        "Rw3 VSS__n VSS__b 4"
        "Rw4 VSS__n VSS__c 4"
    }
    set forward [lrange [rcHub [join $body \n]] 2 3]
    set backward [lrange [rcHub [join [concat [lreverse [lrange $body 0 2]] [lrange $body 3 end]] \n]] 2 3]
    list [lmap value $forward {format %.6g $value}] [lmap value $backward {format %.6g $value}]
} -result {{1.66667 1.33333} {1.66667 1.33333}}

test rc-core-reduce-8 "a resistor on the net whose value is not a positive number is refused" -body {
    list [catch {rcHub "X0 tp RFP VSS__a VSS sky130_fd_pr__nfet_01v8\nRw0 VSS VSS__a 1x"} one] $one \
        [catch {rcHub "X0 tp RFP VSS__a VSS sky130_fd_pr__nfet_01v8\nRw0 VSS VSS__a"} two] $two \
        [catch {rcHub "X0 tp RFP VSS__a VSS sky130_fd_pr__nfet_01v8\nRw0 VSS VSS__a -2"} three] $three
} -result {1 {extracted: garbled card 'Rw0 VSS VSS__a 1x'} 1 {extracted: garbled card 'Rw0 VSS VSS__a'} 1 {extracted: garbled card 'Rw0 VSS VSS__a -2'}}

test rc-core-reduce-9 "a piece cut off from the port is refused" -body {
    rcHub "X0 tp RFP VSS__a VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3\nRw0 VSS VSS__m 1\nRw1 VSS__a VSS__n 1"
} -returnCodes error -result "extracted: VSS__a has no resistor path to the port VSS"

test rc-core-reduce-10 "a source piece with no resistor at all is refused" -body {
    rcHub "X0 tp RFP VSS__a VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3\nX1 tn RFN VSS__b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3\nRw0 VSS VSS__a 1"
} -returnCodes error -result "extracted: VSS__b carries device current but has no resistor to the rest of VSS"

test rc-core-reduce-11 "a port with no resistor, or a net that no device current enters, is refused" -body {
    list [catch {rcHub "X0 tp RFP VSS__a VSS sky130_fd_pr__nfet_01v8\nRw0 VSS__b VSS__a 1"} one] $one \
        [catch {rcHub "X0 tp RFP VSS VSS__b sky130_fd_pr__nfet_01v8\nRw0 VSS VSS__b 1"} two] $two
} -result {1 {extracted holds no resistor on the port node VSS} 1 {extracted: no device current enters VSS}}

test rc-core-reduce-12 "a netlist that already has a hub node is refused" -body {
    rcHub "X0 tp RFP VSS__hub VSS sky130_fd_pr__nfet_01v8\nRw0 VSS VSS__hub 1"
} -returnCodes error -result "extracted already holds a node VSS__hub"

proc rcNetCards {text} {
    lmap card [regexp -all -line -inline {^Rnet\d+ .*$} $text] {set card}
}

test rc-core-exact-1 "the exact form keeps the eliminated network between the pieces: 3.5, 4.2 and 7 ohm by hand" -body {
    set text [lindex [::rc_core::reduce [rcCase rc_core_hub.spice] VSS extracted exact] 0]
    list [rcNetCards $text] [rcHubCards $text] [regexp -all -line {^Rw\d+ } $text] [regexp -line {^X2 VSS VSS VSS VSS } $text]
} -result {{{Rnet0 VSS__s1 VSS 3.5} {Rnet1 VSS__s1 VSS__s2 4.2} {Rnet2 VSS__s2 VSS 7}} {} 1 1}

test rc-core-exact-2 "the exact form with the pieces in the other order gives the same resistors" -body {
    set case [string map {"X0 tp RFP VSS__s1" "X0 tp RFP VSS__s2" "X1 tn RFN VSS__s2" "X1 tn RFN VSS__s1"} [rcCase rc_core_hub.spice]]
    set case [string map {"X0 tp RFP VSS__s2 VSS__b1 sky130_fd_pr__nfet_01v8 w=2 l=0.3\nX1 tn RFN VSS__s1" \
        "X1 tn RFN VSS__s1 VSS__b1 sky130_fd_pr__nfet_01v8 w=2 l=0.3\nX0 tp RFP VSS__s2"} $case]
    lsort [lmap card [rcNetCards [lindex [::rc_core::reduce $case VSS extracted exact] 0]] {lrange $card 1 end}]
} -result {{VSS__s1 VSS 3.5} {VSS__s1 VSS__s2 4.2} {VSS__s2 VSS 7}}

test rc-core-exact-3 "two pieces on separate paths to the port get no resistor between them" -body {
    rcNetCards [lindex [::rc_core::reduce ".subckt gilbert_core IFCP IFCN LOP LON RFP RFN VDD VSS\nX0 tp RFP VSS__a VSS sky130_fd_pr__nfet_01v8\nX1 tn RFN VSS__b VSS sky130_fd_pr__nfet_01v8\nRw0 VSS VSS__m 2\nRw1 VSS__m VSS__a 1\nRw2 VSS VSS__b 0.5\n.ends gilbert_core\n" VSS extracted exact] 0]
} -result {{Rnet0 VSS__a VSS 3} {Rnet1 VSS__b VSS 0.5}}

test rc-core-quick-1 "the short compression form starts its steps at -6 dBm and repeats them from -27 dBm if that is already compressed" -body {
    set long [::rc_core::read_text [file join $::root benches sky130A compression.sp] testbench]
    set text [::rc_core::quick_deck compression $long]
    list [regexp -line {^let level = -9$} $text] [regexp -all -line {^ *while \(bracketed < 0\.5\)} $text] \
        [regexp -line {^if \(bracketed > 0\.5\) & \(lo_level < -29\.5\)$} $text] \
        [regexp -all -line {^ *while \(hi_level - lo_level > 0\.1\)} $text] \
        [string match "*generated by cocmix benches*, short form of tools/rc_core.tcl -quick" [lindex [split $text \n] 0]]
} -result {1 2 1 1 1}

test rc-core-quick-2 "the short two-tone form runs the RF off and -30 dBm only, and still prints iip3_dbm" -body {
    set long [::rc_core::read_text [file join $::root benches sky130A twotone.sp] testbench]
    set text [::rc_core::quick_deck twotone $long]
    list [regexp -all -line {^tran } $long] [regexp -all -line {^tran } $text] [regexp {tone_dbm = -25} $text] \
        [regexp -line {^        print iip3_dbm$} $text] [regexp {iip3_plus5_dbm void|slope of} $text] [regexp -line {^\.endc$} $text]
} -result {3 2 0 1 0 1}

test rc-core-quick-3 "a testbench without the expected steps is refused" -body {
    ::rc_core::quick_deck compression "title\n.control\n.endc\n"
} -returnCodes error -result "the compression testbench has no 'while (bracketed < 0.5)' ahead of '* bisection of the bracket'"

test rc-core-cli-4 "a net both merged and reduced, or reduced but absent, stops the command before any run" -body {
    set first [catch {exec tclsh [file join $::root tools rc_core.tcl] -out build/tests/rc_core_reduce \
        -extracted tests/cases/rc_core_hub.spice -merge VSS -reduce VSS conversion 2>@1} one]
    set second [catch {exec tclsh [file join $::root tools rc_core.tcl] -out build/tests/rc_core_reduce \
        -extracted tests/cases/rc_core_hub.spice -reduce GND conversion 2>@1} two]
    list $first [string match "*rc_core: VSS cannot be both merged and reduced*" $one] \
        $second [string match "*rc_core: tests/cases/rc_core_hub.spice holds no resistor on the port node GND*" $two] \
        [file exists [file join $::root build tests rc_core_reduce gilbert_mixer.spice]]
} -result {1 1 1 1 0}

test rc-core-cli-5 "-exact without -reduce stops the command before anything is written" -body {
    set status [catch {exec tclsh [file join $::root tools rc_core.tcl] -out build/tests/rc_core_exact \
        -extracted tests/cases/rc_core_hub.spice -exact conversion 2>@1} output]
    list $status [string match "*rc_core: -exact needs -reduce NETS*" $output] \
        [file exists [file join $::root build tests rc_core_exact extract.toml]]
} -result {1 1 0}

source [file join $::root tests standin.tcl]

proc rcQuickDeck {bench} {
    set deck [file join $::root build tests rc_core_quick $bench.sp]
    ::rc_core::write_text $deck [::rc_core::quick_deck $bench \
        [::rc_core::read_text [file join $::root benches sky130A $bench.sp] testbench]]
    return $deck
}

proc rcStandinCompression {deck name a3} {
    ::cocmix::figures::parse_print [standinOutput $deck rc_core_$name [dict create standin_a3 $a3] cubic_standin.spice] {p1db_dbm runs}
}

test rc-core-quick-4 "on the cubic stand-in the short compression form reads the long form's 1 dB point in fewer runs" -body {
    set a3 [expr {-1 / 0.6 / pow(10, 0.6)}]
    set long [rcStandinCompression [file join $::root benches sky130A compression.sp] long $a3]
    set short [rcStandinCompression [rcQuickDeck compression] short $a3]
    list [format %.4f [dict get $long p1db_dbm]] [expr {[dict get $short p1db_dbm] == [dict get $long p1db_dbm]}] \
        [format %.0f [dict get $long runs]] [format %.0f [dict get $short runs]]
} -result {-3.6190 1 15 8}

test rc-core-quick-5 "a 1 dB point under -6 dBm sends the short form back to the long form's steps" -body {
    set a3 [expr {-1 / 0.6}]
    set long [rcStandinCompression [file join $::root benches sky130A compression.sp] long_low $a3]
    set short [rcStandinCompression [rcQuickDeck compression] short_low $a3]
    list [format %.4f [dict get $long p1db_dbm]] [expr {[dict get $short p1db_dbm] == [dict get $long p1db_dbm]}] \
        [format %.0f [dict get $long runs]] [format %.0f [dict get $short runs]]
} -result {-9.5928 1 13 14}
