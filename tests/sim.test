proc signoffConversion {kitName config} {
    set output [exec signoff sim [file join $::root signoff $config] conversion --corner tt --schematic \
        --out [file join $::root build tests signoff_conversion_$kitName] 2>@1]
    ::cocmix::figures::parse_sim $output conversion tt {gain_db supply_ma}
}

proc ownConversion {kitName {changes {}}} {
    set kit [dict merge [::cocmix::kit::load $::root $kitName] $changes]
    set spec [::cocmix::spec::load $::root [file join $::root specs $kitName.tcl]]
    set handle [open [file join $::root benches $kitName conversion.sp]]
    set deck [read $handle]
    close $handle
    set output [::cocmix::sim::run_deck $kit [file join $::root build tests own_conversion_$kitName] $deck \
        [file join $::root design $kitName gilbert_mixer.spice] 27 [dict get $spec supply nominal] "gain_db ="]
    ::cocmix::figures::parse_print $output {gain_db supply_ma}
}

# the own runs of cocmix sim and the region check load the kit as sign-off
# does; on SKY130 they read 0.30 dB low before the kit's hsa mode was set
foreach {kitName config} {sky130A mixer_sky130.toml ihp-sg13g2 mixer_sg13g2.toml} {
    test sim-second-$kitName "the own conversion run agrees with signoff sim at tt on $kitName" -body {
        set theirs [signoffConversion $kitName $config]
        set ours [ownConversion $kitName]
        puts "$kitName conversion at tt: own $ours, signoff sim $theirs"
        list [::cocmix::figures::within_db [dict get $ours gain_db] [dict get $theirs gain_db] 0.01] \
            [::cocmix::figures::within_percent [dict get $ours supply_ma] [dict get $theirs supply_ma] 0.1]
    } -result {1 1}
}

test sim-second-hsa {without the kit's hsa mode the own SKY130 run fails the same comparison} -body {
    set theirs [signoffConversion sky130A mixer_sky130.toml]
    set ours [ownConversion sky130A {spiceinit {}}]
    puts "sky130A conversion at tt without hsa: own $ours"
    ::cocmix::figures::within_db [dict get $ours gain_db] [dict get $theirs gain_db] 0.01
} -result 0

test sim-run-1 {a run that never prints its mark fails} -body {
    set kit [::cocmix::kit::load $::root sky130A]
    ::cocmix::sim::run_deck $kit [file join $::root build tests own_no_mark] \
        "no mark\n.control\necho something else\n.endc\n.end\n" \
        [file join $::root design sky130A gilbert_mixer.spice] 27 1.8 "gain_db ="
} -returnCodes error -match glob -result "*ngspice failed*"

test sim-run-2 {a missing netlist fails before ngspice starts} -body {
    set kit [::cocmix::kit::load $::root sky130A]
    ::cocmix::sim::run_deck $kit [file join $::root build tests own_no_netlist] "title\n.end\n" \
        [file join $::root build tests no_such_netlist.spice] 27 1.8 "done"
} -returnCodes error -match glob -result "*netlist*is missing*"

set ::predicted {gain_db 4.0 supply_ma 10.0 iip3_dbm 2.0 p1db_typical_dbm -6.0 if_bandwidth 1.0e9}
set ::simulated {gain_db 4.0 supply_ma 10.0 iip3_dbm 2.0 p1db_dbm -6.0 bw_mhz 1000.0}

proc verdict {figure value {bounds {}}} {
    set rows [::cocmix::sim::compare $::predicted [dict replace $::simulated $figure $value] $bounds]
    foreach row $rows {
        if {[lindex $row 0] eq $figure} {
            return [lindex $row 5]
        }
    }
    error "no row for $figure"
}

test sim-compare-1 {a gain 1.51 dB off the prediction is a miss, 1.49 dB is met, in both senses} -body {
    lmap gain {5.51 2.49 5.49 2.51} {verdict gain_db $gain}
} -result {miss miss met met}

test sim-compare-2 {a current 15.1 % off the prediction is a miss, 14.9 % is met} -body {
    lmap current {11.51 8.49 11.49 8.51} {verdict supply_ma $current}
} -result {miss miss met met}

test sim-compare-3 {an IIP3 1.51 dB off the prediction is a miss, 1.49 dB is met, in both senses} -body {
    lmap iip3 {3.51 0.49 3.49 0.51} {verdict iip3_dbm $iip3}
} -result {miss miss met met}

test sim-compare-4 {a P1dB 1.51 dB off the typical prediction is a miss, 1.49 dB is met, in both senses} -body {
    lmap p1db {-4.49 -7.51 -4.51 -7.49} {verdict p1db_dbm $p1db}
} -result {miss miss met met}

test sim-compare-5 {the P1dB is compared with the typical prediction, not the worst corner's} -body {
    set rows [::cocmix::sim::compare [dict replace $::predicted p1db_dbm -9.0] $::simulated]
    lindex [lsearch -index 0 -inline $rows p1db_dbm] 1
} -result -6

test sim-compare-6 {a simulated figure that is missing fails} -body {
    ::cocmix::sim::compare $::predicted [dict remove $::simulated iip3_dbm]
} -returnCodes error -match glob -result "*no simulated iip3_dbm*"

test sim-compare-7 {sizes without the typical P1dB fail} -body {
    ::cocmix::sim::compare [dict remove $::predicted p1db_typical_dbm] $::simulated
} -returnCodes error -match glob -result "*no predicted p1db_typical_dbm*"

test sim-compare-8 {a bandwidth 15.1 % off the prediction in MHz is a miss, 14.9 % is met, in both senses} -body {
    lmap bandwidth {1151 849 1149 851} {verdict bw_mhz $bandwidth}
} -result {miss miss met met}

test sim-compare-9 {a bandwidth printed as a lower bound is never met, even at the prediction} -body {
    list [verdict bw_mhz 1000 {bw_mhz 1}] [verdict bw_mhz 1000 {bw_mhz 0}]
} -result {bound met}

# the transient bandwidths against the .ac run
set ::bandwidths {bw_mhz 1000.0 frozen_bw_mhz 1000.0 path_bw_mhz 1000.0}

proc agreement {figure value {bounds {}}} {
    set rows [::cocmix::sim::agree [dict replace $::bandwidths $figure $value] $bounds]
    lindex [lsearch -index 0 -inline $rows [lindex $figure 0]*] 5
}

test sim-agree-1 {a transient bandwidth 15.1 % off the .ac figure is a miss, 14.9 % is met, in both senses} -body {
    lmap bandwidth {1151 849 1149 851} {agreement bw_mhz $bandwidth}
} -result {miss miss met met}

test sim-agree-2 {the frozen transient must lie within 5 % of the .ac figure, in both senses} -body {
    lmap bandwidth {1051 949 1049 951} {agreement frozen_bw_mhz $bandwidth}
} -result {miss miss met met}

test sim-agree-3 {a transient bound is never an agreement} -body {
    agreement bw_mhz 1000 {bw_mhz 1}
} -result bound

test sim-agree-4 {a missing .ac figure fails} -body {
    ::cocmix::sim::agree [dict remove $::bandwidths path_bw_mhz]
} -returnCodes error -match glob -result "*no simulated path_bw_mhz*"

test sim-agree-5 {the rows name the transient figure and the .ac run} -body {
    lmap row [::cocmix::sim::agree $::bandwidths] {lindex $row 0}
} -result {{bw_mhz ac} {frozen_bw_mhz ac}}
