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

test sim-compare-1 {a gain 1.51 dB off the prediction is a miss, 1.49 dB is met, in both senses} -body {
    lmap gain {5.51 2.49 5.49 2.51} {
        lindex [::cocmix::sim::compare {gain_db 4.0 supply_ma 10.0} [dict create gain_db $gain supply_ma 10.0]] 0 5
    }
} -result {miss miss met met}

test sim-compare-2 {a current 15.1 % off the prediction is a miss, 14.9 % is met} -body {
    lmap current {11.51 8.49 11.49 8.51} {
        lindex [::cocmix::sim::compare {gain_db 4.0 supply_ma 10.0} [dict create gain_db 4.0 supply_ma $current]] 1 5
    }
} -result {miss miss met met}
