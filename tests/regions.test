proc regionSizes {{extra {}}} {
    set sizes [dict create]
    dict for {cell body} $::cocmix::netlist::topology {
        dict for {group members} [dict get $body groups] {
            foreach {name kind pins role} $members {
                if {$kind ne "cell"} {
                    # any size serves, because the judge reads only names, roles and counts
                    dict set sizes $name {w 1 l 1}
                }
            }
        }
    }
    dict merge $sizes $extra
}

# the "name = value" lines are taken as they stand, so that a garbled value
# reaches the judge
proc caseFigures {name} {
    set handle [open [file join $::root tests cases $name]]
    set lines [split [read $handle] \n]
    close $handle
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S*)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# the figures of tests/cases/regions_tt.txt meet every rule by 75 mV or more,
# and each case moves one figure to 1 mV either side of a limit
proc judgeWith {changes {sizes {}}} {
    if {$sizes eq ""} {
        set sizes [regionSizes]
    }
    set kit [::cocmix::kit::load $::root sky130A]
    ::cocmix::regions::judge $kit $sizes [dict merge [caseFigures regions_tt.txt] $changes]
}

# verdict and worst margin
proc verdict {result} {
    set worst [dict get $result worst]
    list [dict get $result pass] [dict get $worst device] [dict get $worst rule] \
        [format %.1f [expr {1000 * [dict get $worst margin]}]]
}

# judge cases
test regions-judge-1 {the synthetic figures pass every rule} -body {
    set result [judgeWith {}]
    list [dict get $result pass] [dict size [dict get $result devices]]
} -result {1 14}

test regions-judge-2 {V-I pair: a mean VDS at VDSAT-49 mV fails the triode rule} -body {
    verdict [judgeWith {xm5_vds_mean 0.151}]
} -result {0 XM5 triode_mean -1.0}

test regions-judge-3 {V-I pair: a mean VDS at VDSAT-51 mV passes} -body {
    verdict [judgeWith {xm5_vds_mean 0.149}]
} -result {1 XM5 triode_mean 1.0}

test regions-judge-4 {V-I pair: the peak is reported and not judged} -body {
    set result [judgeWith {xm5_vds_peak 0.400}]
    list [dict get $result pass] [dict get $result devices XM5 figures vds_peak]
} -result {1 0.400}

test regions-judge-5 {stacked V-I replica: a quiescent VDS at VDSAT-49 mV fails} -body {
    verdict [judgeWith {xm14_vds 0.151}]
} -result {0 XM14 triode -1.0}

test regions-judge-6 {stacked V-I replica: a quiescent VDS at VDSAT-51 mV passes} -body {
    verdict [judgeWith {xm14_vds 0.149}]
} -result {1 XM14 triode 1.0}

foreach {device role vdsat} {
    XM1 quad 0.080
    XM7 follower 0.085
    XM10 sink 0.100
    XM9 sink_mirror 0.100
    XM12 replica_vi_diode 0.200
    XM13 replica_switch 0.087
} {
    set figure [string tolower $device]_vds
    test regions-judge-$role-saturation-49 "$role: VDS at VDSAT+49 mV fails saturation" -body {
        verdict [judgeWith [list $figure [expr {$vdsat + 0.049}]]]
    } -result [list 0 $device saturation -1.0]

    test regions-judge-$role-saturation-51 "$role: VDS at VDSAT+51 mV passes" -body {
        verdict [judgeWith [list $figure [expr {$vdsat + 0.051}]]]
    } -result [list 1 $device saturation 1.0]
}

test regions-judge-7 {quad: VGS-VT at -51 mV fails the window} -body {
    verdict [judgeWith {xm2_vgs 0.699}]
} -result {0 XM2 threshold_low -1.0}

test regions-judge-8 {quad: VGS-VT at -49 mV passes} -body {
    verdict [judgeWith {xm2_vgs 0.701}]
} -result {1 XM2 threshold_low 1.0}

test regions-judge-9 {quad: VGS-VT at +101 mV fails the window} -body {
    verdict [judgeWith {xm3_vgs 0.851}]
} -result {0 XM3 threshold_high -1.0}

test regions-judge-10 {quad: VGS-VT at +99 mV passes} -body {
    verdict [judgeWith {xm3_vgs 0.849}]
} -result {1 XM3 threshold_high 1.0}

test regions-judge-11 {sink: a trough at VDSAT+49 mV fails} -body {
    verdict [judgeWith {xm11_vds_trough 0.149}]
} -result {0 XM11 saturation_trough -1.0}

test regions-judge-12 {sink: a trough at VDSAT+51 mV passes} -body {
    verdict [judgeWith {xm11_vds_trough 0.151}]
} -result {1 XM11 saturation_trough 1.0}

test regions-judge-13 {the worst of two sinks, both orders} -body {
    set a [judgeWith {xm10_vds_trough 0.160 xm11_vds_trough 0.170}]
    set b [judgeWith {xm10_vds_trough 0.170 xm11_vds_trough 0.160}]
    list [verdict $a] [verdict $b]
} -result {{1 XM10 saturation_trough 10.0} {1 XM11 saturation_trough 10.0}}

test regions-judge-14 {the worst across roles and rules, both orders} -body {
    set a [judgeWith {xm5_vds_mean 0.120 xm12_vds 0.270}]
    set b [judgeWith {xm5_vds_mean 0.130 xm12_vds 0.280}]
    list [verdict $a] [verdict $b]
} -result {{1 XM12 saturation 20.0} {1 XM5 triode_mean 20.0}}

test regions-judge-15 {a missing figure fails} -body {
    set kit [::cocmix::kit::load $::root sky130A]
    ::cocmix::regions::judge $kit [regionSizes] [dict remove [caseFigures regions_tt.txt] xm14_vds_mean]
} -returnCodes error -match glob -result "*xm14_vds_mean of XM14 is missing*"

test regions-judge-16 {a device of the sizes with no figure fails} -body {
    judgeWith {} [regionSizes {XM10 {w 1 l 1 count 2}}]
} -returnCodes error -match glob -result "*xm10a_vgs of XM10A is missing*"

test regions-judge-17 {a garbled figure file fails} -body {
    judgeWith [caseFigures regions_garbled.txt]
} -returnCodes error -match glob -result "*xm12_vdsat of XM12 is not a number: '0.2O0'*"

test regions-judge-18 {a figure file with nan fails} -body {
    judgeWith [caseFigures regions_nan.txt]
} -returnCodes error -match glob -result "*xm5_vds_mean of XM5 is not a number*"

test regions-judge-19 {an infinite figure fails} -body {
    judgeWith {xm7_vdsat inf}
} -returnCodes error -match glob -result "*xm7_vdsat of XM7 is not a number*"

test regions-judge-20 {no figures at all fail} -body {
    ::cocmix::regions::judge [::cocmix::kit::load $::root sky130A] [regionSizes] {}
} -returnCodes error -match glob -result "*is missing*"

# deck for the kit
test regions-deck-1 {the deck starts with its title and takes the probe paths of the kit} -body {
    set kit [::cocmix::kit::load $::root ihp-sg13g2]
    set spec [::cocmix::spec::load $::root [file join $::root specs ihp-sg13g2.tcl]]
    set lines [split [::cocmix::regions::deck $kit [regionSizes] $spec] \n]
    list [string match "gilbert_mixer region check*" [lindex $lines 0]] \
        [expr {"let xm5_vdsat = @n.xdut.xcore.xm5.nsg13_lv_nmos\[vdss\]" in $lines}] \
        [expr {"let xm13_vds = v(xdut.vblo) - v(xdut.rs)" in $lines}]
} -result {1 1 1}

# sizes from netlist instance lines
proc netlistSizes {file} {
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set instances [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {[Xx]*} [lindex $words 0]]} {
            continue
        }
        set size [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(w|l|nf)=([0-9.eE+-]+)$} $word -> key value]} {
                dict set size $key $value
            }
        }
        dict set instances [string toupper [lindex $words 0]] $size
    }
    set sizes [dict create]
    foreach name [dict keys [regionSizes]] {
        if {[dict exists $instances $name]} {
            dict set sizes $name [dict get $instances $name]
            continue
        }
        set count 0
        foreach letter {A B C D E F G H I J K L M N O P Q R S T U V W X Y Z} {
            if {![dict exists $instances $name$letter]} {
                break
            }
            incr count
        }
        if {$count == 0} {
            error "$file has no instance $name"
        }
        dict set sizes $name [dict merge [dict get $instances ${name}A] [dict create count $count]]
    }
    return $sizes
}

# independent operating point of TP
proc independentTp {kit spec netlist} {
    set folder [file join $::root build tests regions_op]
    set deck [list "operating point of gilbert_mixer" [::cocmix::kit::header $kit tt typ typ] \
        ".option temp=27" ".param vdd=[dict get $spec supply nominal]" ".include $netlist" \
        "vsup vdd 0 {vdd}" "xdut vdd 0 rfp rfn lop lon ifp ifn gilbert_mixer" "rload ifp ifn 100" \
        ".control" "op" "let tp_op = v(xdut.xcore.tp)" "print tp_op" ".endc" ".end"]
    ::cocmix::tables::write_run $kit $folder [join $deck \n]
    set ::env(PDK_ROOT) [::cocmix::kit::pdk_root]
    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    dict get [::cocmix::figures::parse_print $output {tp_op}] tp_op
}

test regions-run-1 {quiescent VDS of XM5 on the SKY130 netlist equals TP of an independent operating point within 1 mV} -body {
    set kit [::cocmix::kit::load $::root sky130A]
    set spec [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]]
    set netlist [file join $::root design sky130A gilbert_mixer.spice]
    set ::regionsResult [::cocmix::regions::run $kit [netlistSizes $netlist] $spec $netlist \
        [file join $::root build tests regions_sky130A]]
    set ::regionsTp [independentTp $kit $spec $netlist]
    set xm5 [dict get $::regionsResult devices XM5 figures]
    puts "regions tt: pass [dict get $::regionsResult pass], worst [dict get $::regionsResult worst];\
        XM5 VDS [dict get $xm5 vds], mean [dict get $xm5 vds_mean], peak [dict get $xm5 vds_peak],\
        TP [format %.6g $::regionsTp]"
    expr {abs([dict get $xm5 vds] - $::regionsTp) <= 1e-3}
} -result 1

test regions-run-2 {the replica VDS of XM14 fails the same comparison with TP} -body {
    set xm14 [dict get $::regionsResult devices XM14 figures]
    expr {abs([dict get $xm14 vds] - $::regionsTp) <= 1e-3}
} -result 0
