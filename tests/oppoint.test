set ::opKitSky [::cocmix::kit::load $::root sky130A]
set ::opKitSg [::cocmix::kit::load $::root ihp-sg13g2]
set ::opBar $::cocmix::oppoint::tolerance

proc opCaseText {} {
    set handle [open [file join $::root tests cases oppoint_sky130A.txt]]
    set text [read $handle]
    close $handle
    return $text
}

proc opNames {text} {
    lmap line [split $text \n] {
        if {![regexp {^oppoint (X\S+)} $line -> name]} continue
        set name
    }
}

proc opShipped {kitName} {
    set kit [::cocmix::kit::load $::root $kitName]
    set spec [::cocmix::spec::load $::root [file join $::root specs $kitName.tcl]]
    list $kit $spec [::cocmix::size::read $kit $spec specs/$kitName.tcl]
}

# branch figures from currents alone
proc opFigures {currents} {
    dict map {name current} $currents {
        dict create current $current vgs 0.7 vds 0.7 vdsat 0.1
    }
}

proc opVerdict {result} {
    set worst [dict get $result worst]
    list [dict get $result pass] [dict get $worst device] [format %+.1f [expr {100 * [dict get $worst deviation]}]]
}

# judge cases
test oppoint-judge-1 {a branch 15.1 % off its intended current misses and 14.9 % is met, in both senses} -body {
    lmap current {115.1e-6 114.9e-6 84.9e-6 85.1e-6} {
        opVerdict [::cocmix::oppoint::judge {XM9 100e-6} [opFigures [list XM9 $current]] $::opBar]
    }
} -result {{0 XM9 +15.1} {1 XM9 +14.9} {0 XM9 -15.1} {1 XM9 -14.9}}

test oppoint-judge-2 {the worst branch is the largest deviation in size, whatever the order of the branches} -body {
    set currents {XM9 110e-6 XM12 44e-6}
    set forward [::cocmix::oppoint::judge {XM9 100e-6 XM12 50e-6} [opFigures $currents] $::opBar]
    set backward [::cocmix::oppoint::judge {XM12 50e-6 XM9 100e-6} [opFigures $currents] $::opBar]
    set swapped [::cocmix::oppoint::judge {XM12 50e-6 XM9 100e-6} [opFigures {XM9 88e-6 XM12 55e-6}] $::opBar]
    list [opVerdict $forward] [opVerdict $backward] [opVerdict $swapped]
} -result {{1 XM12 -12.0} {1 XM12 -12.0} {1 XM9 -12.0}}

test oppoint-judge-3 {two misses are both kept, and the run fails on either} -body {
    set result [::cocmix::oppoint::judge {XMP2 50e-6 XMR1 50e-6} [opFigures {XMP2 30e-6 XMR1 70e-6}] $::opBar]
    list [dict get $result pass] [dict get $result branches XMP2 pass] [dict get $result branches XMR1 pass]
} -result {0 0 0}

test oppoint-judge-4 {a bias branch without an operating point fails} -body {
    ::cocmix::oppoint::judge {XM9 100e-6 XM13 50e-6} [opFigures {XM9 100e-6}] $::opBar
} -returnCodes error -result "no operating point of the bias device XM13"

test oppoint-judge-5 {a current that is not a number fails} -body {
    ::cocmix::oppoint::judge {XM9 100e-6} [opFigures {XM9 nan}] $::opBar
} -returnCodes error -match glob -result "*current of XM9 is 'nan'*"

test oppoint-judge-6 {an intended current of zero fails} -body {
    ::cocmix::oppoint::judge {XM9 0} [opFigures {XM9 100e-6}] $::opBar
} -returnCodes error -match glob -result "*intended current of XM9 is 0 A*"

test oppoint-judge-7 {no branch at all fails} -body {
    ::cocmix::oppoint::judge {} [opFigures {XM9 100e-6}] $::opBar
} -returnCodes error -result "no bias branch to judge"

# device lines
test oppoint-parse-1 {the lines of a SKY130 run give every device its four figures} -body {
    set text [opCaseText]
    set figures [::cocmix::oppoint::parse $text [opNames $text]]
    list [dict size $figures] [dict get $figures XM9] [dict get $figures XMP1 current]
} -result {29 {current 9.69556E-05 vgs 0.691212 vds 0.691212 vdsat 0.0793606} 4.71409E-05}

test oppoint-parse-2 {a missing device line fails and names the device} -body {
    set text [opCaseText]
    set names [opNames $text]
    regsub -line {^oppoint XM13 .*$} $text {} text
    ::cocmix::oppoint::parse $text $names
} -returnCodes error -result "no operating point line for XM13"

test oppoint-parse-3 {a garbled figure fails} -body {
    set text [opCaseText]
    ::cocmix::oppoint::parse [string map {{oppoint XM12 4.74471E-05} {oppoint XM12 4.7447lE-05}} $text] [opNames $text]
} -returnCodes error -match glob -result "*line of XM12 holds '4.7447lE-05', not a number*"

test oppoint-parse-4 {a line of three figures fails} -body {
    set text [opCaseText]
    ::cocmix::oppoint::parse [string map {{oppoint XM14 4.78927E-05 0.940274 } {oppoint XM14 4.78927E-05 }} $text] [opNames $text]
} -returnCodes error -match glob -result "*line of XM14 does not hold four figures*"

test oppoint-parse-5 {a device printed twice fails} -body {
    set text [opCaseText]
    ::cocmix::oppoint::parse "$text\noppoint XM9 1e-4 0.7 0.7 0.08" [opNames $text]
} -returnCodes error -result "operating point of XM9 is printed twice"

test oppoint-parse-6 {a line of a device that the sizes do not hold fails} -body {
    set text [opCaseText]
    ::cocmix::oppoint::parse "$text\noppoint XM99 1e-4 0.7 0.7 0.08" [opNames $text]
} -returnCodes error -match glob -result "*unknown device*XM99*"

test oppoint-parse-7 {an empty log fails} -body {
    ::cocmix::oppoint::parse "" {XM9}
} -returnCodes error -result "no operating point line for XM9"

# intended currents
test oppoint-intended-1 {the shipped SKY130 sizes: 50 uA a PMOS unit, two units into XM9, the sizer's sink current} -body {
    lassign [opShipped sky130A] kit spec sized
    set intended [::cocmix::oppoint::intended $kit [dict get $sized sizes] [dict get $sized design]]
    list [lsort [dict keys $intended]] \
        [lmap name {XMP1 XMR2 XMR1 XMP3A XMP3B XM9 XM12 XM13 XM14} {format %.1f [expr {1e6 * [dict get $intended $name]}]}] \
        [expr {[dict get $intended XM10] == [dict get $sized design sink_current]}]
} -result {{XM10 XM11 XM12 XM13 XM14 XM9 XMP1 XMP2 XMP3A XMP3B XMP4 XMP5 XMR1 XMR2} {50.0 50.0 50.0 50.0 50.0 100.0 50.0 50.0 50.0} 1}

test oppoint-intended-2 {a mirror of twice the W/L carries twice the reference, and three units give XM9 three times} -body {
    lassign [opShipped sky130A] kit spec sized
    set sizes [dict get $sized sizes]
    dict set sizes XMP2 {w 16 l 0.5 nf 2}
    dict set sizes XMP3 {w 16 l 1 nf 2 count 3}
    set intended [::cocmix::oppoint::intended $kit $sizes [dict get $sized design]]
    lmap name {XMR1 XMP3C XM9} {format %.1f [expr {1e6 * [dict get $intended $name]}]}
} -result {100.0 50.0 150.0}

test oppoint-intended-3 {a design without the sizer's sink current fails} -body {
    lassign [opShipped sky130A] kit spec sized
    ::cocmix::oppoint::intended $kit [dict get $sized sizes] [dict remove [dict get $sized design] sink_current]
} -returnCodes error -result "the sizes hold no sink_current"

test oppoint-intended-4 {a mirror without a length fails} -body {
    lassign [opShipped sky130A] kit spec sized
    set sizes [dict get $sized sizes]
    dict set sizes XMP4 {w 16 nf 2}
    ::cocmix::oppoint::intended $kit $sizes [dict get $sized design]
} -returnCodes error -result "the sizes give no w and l for XMP4"

# testbench
test oppoint-deck-1 {the deck takes each kit's probes, with the model of each device kind} -body {
    lassign [opShipped ihp-sg13g2] kit spec sized
    set lines [split [::cocmix::oppoint::deck $kit [dict get $sized sizes] $spec] \n]
    lassign [opShipped sky130A] skyKit skySpec skySized
    set skyLines [split [::cocmix::oppoint::deck $skyKit [dict get $skySized sizes] $skySpec] \n]
    list [string match "gilbert_mixer operating point at rest*" [lindex $lines 0]] \
        [expr {"let xmp1_id = abs(@n.xdut.xmp1.nsg13_lv_pmos\[ids\])" in $lines}] \
        [expr {"let xmp1_vgs = v(vdd) - v(xdut.pg)" in $lines}] \
        [expr {"let xm5_vds = v(xdut.xcore.tp) - v(vss)" in $lines}] \
        [expr {"let xms2_vdsat = abs(@m.xdut.xms2.msky130_fd_pr__pfet_01v8\[vdsat\])" in $skyLines}] \
        [expr {"let xmp3b_id = abs(@m.xdut.xmp3b.msky130_fd_pr__pfet_01v8_lvt\[id\])" in $skyLines}] \
        [expr {".param rf_on = 0" in $skyLines}]
} -result {1 1 1 1 1 1 1}

test oppoint-deck-2 {a kit without the current probe fails} -body {
    lassign [opShipped sky130A] kit spec sized
    dict unset kit probes mos_current
    ::cocmix::oppoint::deck $kit [dict get $sized sizes] $spec
} -returnCodes error -match glob -result "*has no probe 'mos_current'*"

# signoff/pending rows
proc opPending {name text} {
    set path [file join $::root build tests oppoint_$name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test oppoint-listed-1 {a row applies only to the spec path and digest that it names} -body {
    set digest [string repeat a 64]
    set file [opPending listed_1 [join [list \
        "cocmix:oppoint:sky130A:XMP2     specs/sky130A.tcl aaaaaaaaaaaa XMP2 in triode" \
        "cocmix:oppoint:sky130A:XMR1     specs/sky130A.tcl bbbbbbbbbbbb another digest" \
        "cocmix:oppoint:sky130A:XM9      tests/cases/spec_warm_range.tcl aaaaaaaaaaaa another spec" \
        "cocmix:regions:sky130A:XM5:triode specs/sky130A.tcl aaaaaaaaaaaa another check" ""] \n]]
    ::cocmix::oppoint::listed $file specs/sky130A.tcl $digest
} -result {cocmix:oppoint:sky130A:XMP2}

test oppoint-listed-2 {a row that names no spec and digest fails} -body {
    ::cocmix::oppoint::listed [opPending listed_2 "cocmix:oppoint:sky130A:XMP2 XMP2 is in triode\n"] \
        specs/sky130A.tcl [string repeat a 64]
} -returnCodes error -match glob -result "*cocmix:oppoint:sky130A:XMP2 names no spec and sha256 prefix*"

test oppoint-listed-3 {a missing signoff/pending fails} -body {
    ::cocmix::oppoint::listed [file join $::root build tests oppoint_none] specs/sky130A.tcl [string repeat a 64]
} -returnCodes error -match glob -result "*is missing"

test oppoint-unlisted-1 {an unlisted miss is returned, a listed miss is not, and a listed branch that is met is a fault of the list} -body {
    set result [::cocmix::oppoint::judge {XMP2 50e-6 XM9 100e-6 XM12 50e-6} \
        [opFigures {XMP2 30e-6 XM9 70e-6 XM12 50e-6}] $::opBar]
    ::cocmix::oppoint::unlisted $::opKitSky $result {cocmix:oppoint:sky130A:XMP2 cocmix:oppoint:sky130A:XM12}
} -output "*miss, listed XMP2*MISS XM9*" -match glob \
    -result {cocmix:oppoint:sky130A:XM9 {cocmix:oppoint:sky130A:XM12 (listed, but met)}}

# runs of the shipped netlists
test oppoint-run-1 {the shipped SKY130 netlist has no unlisted miss, and the table names its generator} -body {
    lassign [opShipped sky130A] kit spec sized
    set folder [file join $::root build tests oppoint_sky130A]
    file mkdir $folder
    set unlisted [::cocmix::oppoint::check $kit $sized $spec [file join $::root design sky130A gilbert_mixer.spice] \
        $folder specs/sky130A.tcl [::cocmix::spec::digest $spec]]
    set handle [open [file join $folder oppoint.tsv]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list $unlisted [string match "# generated by cocmix sim (cocmix/oppoint.tcl) from specs/sky130A.tcl, sha256 *" \
        [lindex $lines 0]] [llength $lines]
} -output "*oppoint*" -match glob -result {{} 1 31}

test oppoint-run-2 {the shipped SG13G2 netlist has no unlisted miss} -body {
    lassign [opShipped ihp-sg13g2] kit spec sized
    set folder [file join $::root build tests oppoint_ihp-sg13g2]
    file mkdir $folder
    ::cocmix::oppoint::check $kit $sized $spec [file join $::root design ihp-sg13g2 gilbert_mixer.spice] \
        $folder specs/ihp-sg13g2.tcl [::cocmix::spec::digest $spec]
} -output "*oppoint*" -match glob -result {}

# XMP1 alone, source at ground, at the VSG and VSD that the block gave it
proc opDirectPmos {kit vsg vsd} {
    set folder [file join $::root build tests oppoint_direct]
    set deck [list "XMP1 of gilbert_mixer alone" [::cocmix::kit::header $kit tt typ typ] ".option temp=27" \
        "vs s 0 0" "vb b 0 0" "vg g 0 [expr {-$vsg}]" "vd d 0 [expr {-$vsd}]" \
        "xd d g s b sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2" \
        ".control" "op" "let direct_id = abs(i(vd))" "print direct_id" ".endc" ".end"]
    ::cocmix::tables::write_run $kit $folder [join $deck \n]
    set ::env(PDK_ROOT) [::cocmix::kit::pdk_root]
    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    dict get [::cocmix::figures::parse_print $output {direct_id}] direct_id
}

test oppoint-direct-1 {the current of XMP1 in the SKY130 table equals a direct operating point of the device within 0.2 %} -body {
    set handle [open [file join $::root build tests oppoint_sky130A oppoint run.log]]
    set output [read $handle]
    close $handle
    set xmp1 [dict get [::cocmix::oppoint::parse $output [opNames $output]] XMP1]
    set direct [opDirectPmos $::opKitSky [dict get $xmp1 vgs] [dict get $xmp1 vds]]
    puts "XMP1: table [dict get $xmp1 current] A, direct $direct A"
    expr {abs([dict get $xmp1 current] / $direct - 1) <= 0.002}
} -output "*" -match glob -result 1
