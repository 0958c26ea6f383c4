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

# the own runs must load the kit's spiceinit as sign-off does, because without
# its hsa mode the SKY130 gain reads low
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

test sim-second-hsa-2 {without the kit's hsa mode the own SKY130 run reads another gain or finds no model} -body {
    set theirs [signoffConversion sky130A mixer_sky130.toml]
    if {[catch {ownConversion sky130A {spiceinit {}}} ours]} {
        return [string match "*could not find a valid modelname*" $ours]
    }
    expr {![::cocmix::figures::within_db [dict get $ours gain_db] [dict get $theirs gain_db] 0.01]}
} -result 1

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

# transient against .ac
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

# spec limits against the simulated figures
set ::kitSky [::cocmix::kit::load $::root sky130A]
set ::limitsSky [dict get [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]] limits]
set ::figures {gain_db 2.0 supply_ma 10.0 iip3_dbm -1.0 p1db_dbm -5.0 bw_mhz 1000.0}

proc limitVerdict {figure value {limits {}} {bounds {}}} {
    if {$limits eq ""} {
        set limits $::limitsSky
    }
    set rows [::cocmix::sim::limits $limits [dict replace $::figures $figure $value] $bounds]
    foreach row $rows {
        if {[dict get $row figure] eq $figure} {
            return [dict get $row verdict]
        }
    }
    error "no limit row for $figure"
}

test sim-limit-1 {a gain 0.01 dB under the min -4 dB row misses, 0.01 dB over it is met} -body {
    lmap gain {-4.01 -3.99} {limitVerdict gain_db $gain}
} -result {miss met}

test sim-limit-2 {a current 0.01 mA over the max 16 mA row misses, 0.01 mA under it is met} -body {
    lmap current {16.01 15.99} {limitVerdict supply_ma $current}
} -result {miss met}

test sim-limit-3 {IIP3, P1dB and IF bandwidth just under their min rows miss, just over are met} -body {
    list [lmap iip3 {-3.01 -2.99} {limitVerdict iip3_dbm $iip3}] \
        [lmap p1db {-12.01 -11.99} {limitVerdict p1db_dbm $p1db}] \
        [lmap bandwidth {149.9 150.1} {limitVerdict bw_mhz $bandwidth}]
} -result {{miss met} {miss met} {miss met}}

test sim-limit-4 {a row with both ends misses just past either end, in either order of the values} -body {
    set both [dict replace $::limitsSky conversion_gain {min -4 max 6 unit dB}]
    list [lmap gain {-4.01 6.01 5.99 -3.99} {limitVerdict gain_db $gain $both}] \
        [lmap gain {6.01 -4.01 -3.99 5.99} {limitVerdict gain_db $gain $both}]
} -result {{miss miss met met} {miss miss met met}}

test sim-limit-5 {a bandwidth printed as a lower bound meets a min row only from above it, and is undecided under it} -body {
    list [limitVerdict bw_mhz 150.1 {} {bw_mhz 1}] [limitVerdict bw_mhz 149.9 {} {bw_mhz 1}] \
        [limitVerdict bw_mhz 149.9 {} {bw_mhz 0}]
} -result {met bound miss}

test sim-limit-6 {a lower bound over a max row misses it, and under it is undecided} -body {
    set capped [dict replace $::limitsSky if_bandwidth {max 1200 unit MHz}]
    list [limitVerdict bw_mhz 1200.1 $capped {bw_mhz 1}] [limitVerdict bw_mhz 1199.9 $capped {bw_mhz 1}] \
        [limitVerdict bw_mhz 1199.9 $capped {bw_mhz 0}]
} -result {miss bound met}

test sim-limit-7 {a bandwidth row in GHz is judged in GHz} -body {
    set gigahertz [dict replace $::limitsSky if_bandwidth {min 0.15 unit GHz}]
    list [lmap bandwidth {149.9 150.1} {limitVerdict bw_mhz $bandwidth $gigahertz}] \
        [dict get [lindex [::cocmix::sim::limits $gigahertz $::figures] end] value]
} -result {{miss met} 1.0}

test sim-limit-8 {a row in a unit that the figure cannot be given in fails} -body {
    ::cocmix::sim::limits [dict replace $::limitsSky if_bandwidth {min 150 unit dB}] $::figures
} -returnCodes error -match glob -result "*limit row if_bandwidth is in 'dB'*"

test sim-limit-9 {a missing simulated figure fails} -body {
    ::cocmix::sim::limits $::limitsSky [dict remove $::figures p1db_dbm]
} -returnCodes error -match glob -result "*no simulated p1db_dbm for the limit row p1db*"

test sim-limit-10 {a garbled simulated figure fails} -body {
    ::cocmix::sim::limits $::limitsSky [dict replace $::figures gain_db nan]
} -returnCodes error -match glob -result "*no simulated gain_db for the limit row conversion_gain*"

test sim-limit-11 {a spec without a row that a figure is held to fails} -body {
    ::cocmix::sim::limits [dict remove $::limitsSky iip3] $::figures
} -returnCodes error -match glob -result "*spec has no limit row iip3*"

test sim-limit-12 {an unlisted miss fails in its own words, a listed miss and a stretch miss do not, and a listed row that is met is a fault of the list} -body {
    set limits [dict replace $::limitsSky supply_current {max 9 stretch true unit mA} iip3 {min 0 unit dBm}]
    set rows [::cocmix::sim::limits $limits [dict replace $::figures gain_db -5.24 p1db_dbm -13]]
    ::cocmix::sim::judge_limits $::kitSky $rows {cocmix:limit:sky130A:iip3 cocmix:limit:sky130A:if_bandwidth}
} -output "LIMIT MISS conversion_gain -5.24 dB, min -4 dB
limit miss, stretch supply_current 10.00 mA, max 9 mA
limit miss, listed iip3 -1.00 dBm, min 0 dBm
LIMIT MISS p1db -13.00 dBm, min -12 dBm
limit met if_bandwidth 1000.00 MHz, min 150 MHz
" -result {cocmix:limit:sky130A:conversion_gain cocmix:limit:sky130A:p1db {cocmix:limit:sky130A:if_bandwidth (listed, but met)}}

test sim-limit-13 {a stretch row that misses leaves nothing to fail on} -body {
    set limits [dict replace $::limitsSky conversion_gain {min 6 stretch true unit dB}]
    set unlisted [::cocmix::sim::judge_limits $::kitSky [::cocmix::sim::limits $limits $::figures] {}]
    list $unlisted [::cocmix::sim::outcome specs/sky130A.tcl $unlisted]
} -output "*limit miss, stretch conversion_gain 2.00 dB, min 6 dB*" -match glob \
    -result {{} {specs/sky130A.tcl holds the spec's limits at tt and agrees with its predictions}}

test sim-limit-14 {an undecided bandwidth under the min row fails as undecided} -body {
    set rows [::cocmix::sim::limits $::limitsSky [dict replace $::figures bw_mhz 120] {bw_mhz 1}]
    ::cocmix::sim::judge_limits $::kitSky $rows {}
} -output "*LIMIT UNDECIDED if_bandwidth 120.00 or more MHz, min 150 MHz*" -match glob \
    -result cocmix:limit:sky130A:if_bandwidth

# the last line names what failed
test sim-outcome-1 {the last line names the limits, the predictions or both, whichever order the keys come in} -body {
    set limit cocmix:limit:sky130A:conversion_gain
    set prediction cocmix:prediction:sky130A:gain_db
    set agreement cocmix:agreement:sky130A:bw_mhz
    lmap keys [list [list $limit] [list $prediction] [list $agreement] [list $limit $prediction] [list $prediction $limit]] {
        regsub { \(misses.*} [::cocmix::sim::outcome trial.tcl $keys] {}
    }
} -result {{trial.tcl fails on the spec's limits} {trial.tcl fails on the predictions} {trial.tcl fails on the predictions}\
    {trial.tcl fails on the spec's limits and the predictions} {trial.tcl fails on the spec's limits and the predictions}}

test sim-outcome-2 {a region miss is named beside the others, and the keys follow} -body {
    list [::cocmix::sim::outcome trial.tcl {cocmix:regions:sky130A:XM5:triode cocmix:limit:sky130A:p1db cocmix:prediction:sky130A:gain_db}] \
        [::cocmix::sim::outcome trial.tcl [list "cocmix:limit:sky130A:p1db (listed, but met)"]]
} -result {{trial.tcl fails on the spec's limits, the predictions and the region check (misses without a row of its own in signoff/pending: cocmix:regions:sky130A:XM5:triode, cocmix:limit:sky130A:p1db, cocmix:prediction:sky130A:gain_db)} {trial.tcl fails on the spec's limits (misses without a row of its own in signoff/pending: cocmix:limit:sky130A:p1db (listed, but met))}}

test sim-outcome-3 {an operating-point miss alone is named, never left blank} -body {
    ::cocmix::sim::outcome trial.tcl {cocmix:oppoint:sky130A:XMP2}
} -result {trial.tcl fails on the operating point (misses without a row of its own in signoff/pending: cocmix:oppoint:sky130A:XMP2)}

# signoff/pending rows

proc pendingFile {name text} {
    file mkdir [file join $::root build tests]
    set path [file join $::root build tests $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set ::digestA [string repeat a 64]
set ::digestB [string repeat b 64]

test sim-listed-1 {a row applies only to the spec path and digest that it names} -body {
    set file [pendingFile pending_listed_1 [join [list \
        "cocmix:prediction:sky130A:iip3_dbm specs/sky130A.tcl aaaaaaaaaaaa predicted 5, simulated 1" \
        "cocmix:prediction:sky130A:bw_mhz   specs/sky130A.tcl bbbbbbbbbbbb predicted 1692, simulated 1328" \
        "cocmix:agreement:sky130A:bw_mhz    tests/cases/other.tcl aaaaaaaaaaaa the transient and .ac differ" \
        "cocmix:regions:corners             the region check runs at tt only" ""] \n]]
    list [::cocmix::sim::listed $file specs/sky130A.tcl $::digestA] \
        [::cocmix::sim::listed $file specs/sky130A.tcl $::digestB] \
        [::cocmix::sim::listed $file tests/cases/other.tcl $::digestA] \
        [::cocmix::sim::listed $file tests/cases/third.tcl $::digestA]
} -result {cocmix:prediction:sky130A:iip3_dbm cocmix:prediction:sky130A:bw_mhz cocmix:agreement:sky130A:bw_mhz {}}

test sim-listed-7 {a limit row applies to the spec and digest it names, and one without them fails} -body {
    set good [pendingFile pending_listed_7 "cocmix:limit:sky130A:conversion_gain tests/cases/trial.tcl aaaaaaaaaaaa simulated -5.24 dB\n"]
    set bad [pendingFile pending_listed_8 "cocmix:limit:sky130A:conversion_gain simulated -5.24 dB\n"]
    list [::cocmix::sim::listed $good tests/cases/trial.tcl $::digestA] [::cocmix::sim::listed $good specs/sky130A.tcl $::digestA] \
        [catch {::cocmix::sim::listed $bad tests/cases/trial.tcl $::digestA} message] \
        [string match "*names no spec and sha256 prefix*" $message]
} -result {cocmix:limit:sky130A:conversion_gain {} 1 1}

test sim-listed-2 {a prediction row that names no spec and digest fails} -body {
    set file [pendingFile pending_listed_2 "cocmix:prediction:sky130A:iip3_dbm predicted 5.04 dBm, simulated 1.06 dBm\n"]
    ::cocmix::sim::listed $file specs/sky130A.tcl $::digestA
} -returnCodes error -match glob -result "*cocmix:prediction:sky130A:iip3_dbm names no spec and sha256 prefix*"

test sim-listed-3 {a region row with a short digest fails} -body {
    set file [pendingFile pending_listed_3 "cocmix:regions:sky130A:XM5:triode specs/sky130A.tcl aaaaaaaaaaa margin -20 mV\n"]
    ::cocmix::sim::listed $file specs/sky130A.tcl $::digestA
} -returnCodes error -match glob -result "*names no spec and sha256 prefix*"

test sim-listed-4 {a missing signoff/pending fails} -body {
    ::cocmix::sim::listed [file join $::root build tests no_such_pending] specs/sky130A.tcl $::digestA
} -returnCodes error -match glob -result "*no_such_pending is missing*"

test sim-listed-5 {the shipped list excuses the shipped SKY130 spec and not a trial spec} -body {
    set pending [file join $::root signoff pending]
    set shipped [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]]
    set trial [::cocmix::spec::load $::root [file join $::root tests cases spec_warm_range.tcl]]
    list [expr {"cocmix:prediction:sky130A:iip3_dbm" in [::cocmix::sim::listed $pending specs/sky130A.tcl [::cocmix::spec::digest $shipped]]}] \
        [::cocmix::sim::listed $pending tests/cases/spec_warm_range.tcl [::cocmix::spec::digest $trial]]
} -result {1 {}}

test sim-listed-6 {the shipped list excuses the shipped SKY130 bandwidth miss and not a trial spec's} -body {
    set pending [file join $::root signoff pending]
    set shipped [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]]
    set trial [::cocmix::spec::load $::root [file join $::root tests cases spec_warm_range.tcl]]
    list [expr {"cocmix:prediction:sky130A:bw_mhz" in [::cocmix::sim::listed $pending specs/sky130A.tcl [::cocmix::spec::digest $shipped]]}] \
        [::cocmix::sim::listed $pending tests/cases/spec_warm_range.tcl [::cocmix::spec::digest $trial]]
} -result {1 {}}

# how each row is judged

test sim-verdict-1 {a miss is listed only with its own key, and a met row stays met} -body {
    set listed {cocmix:prediction:sky130A:iip3_dbm}
    list [::cocmix::sim::verdict miss cocmix:prediction:sky130A:iip3_dbm $listed] \
        [::cocmix::sim::verdict miss cocmix:prediction:sky130A:gain_db $listed] \
        [::cocmix::sim::verdict met cocmix:prediction:sky130A:gain_db $listed] \
        [::cocmix::sim::verdict bound cocmix:prediction:sky130A:gain_db {}]
} -result {{miss, listed} MISS met MISS}

test sim-judge-1 {an unlisted miss is returned, a listed miss is not, and a met row that is listed is a fault of the list} -body {
    set rows {
        {gain_db 4 9 5 {1.5 dB} miss}
        {iip3_dbm 5 1 -4 {1.5 dB} miss}
        {supply_ma 10 10 0 {15 percent} met}
        {{bw_mhz ac} 1140 1328 16.5 {15 percent} miss}
    }
    set listed {cocmix:prediction:sky130A:iip3_dbm cocmix:prediction:sky130A:supply_ma}
    ::cocmix::sim::judge_rows $::kitSky $rows $listed
} -output "*gain_db       predicted     4.000 simulated     9.000  DISAGREES*iip3_dbm*disagrees, listed*supply_ma*agrees*bw_mhz        .ac        1140.000 transient  1328.000  DISAGREES*" \
    -match glob -result {cocmix:prediction:sky130A:gain_db {cocmix:prediction:sky130A:supply_ma (listed, but met)} cocmix:agreement:sky130A:bw_mhz}

test sim-judge-2 {the same rows in the other order give the same keys in that order} -body {
    set rows {
        {{bw_mhz ac} 1140 1328 16.5 {15 percent} miss}
        {supply_ma 10 10 0 {15 percent} met}
        {iip3_dbm 5 1 -4 {1.5 dB} miss}
        {gain_db 4 9 5 {1.5 dB} miss}
    }
    ::cocmix::sim::judge_rows $::kitSky $rows {cocmix:prediction:sky130A:iip3_dbm}
} -output * -match glob -result {cocmix:agreement:sky130A:bw_mhz cocmix:prediction:sky130A:gain_db}

test sim-judge-3 {a region rule that misses is returned unless listed; a listed rule that passes is a fault of the list} -body {
    set regions {
        worst {margin -0.02 device XM5 rule triode}
        devices {
            XM5 {rules {triode {pass 0 margin -0.02} saturation {pass 1 margin 0.1}}}
            XM7 {rules {saturation {pass 0 margin -0.001}}}
            XM9 {rules {saturation {pass 1 margin 0.2}}}
        }
    }
    set listed {cocmix:regions:sky130A:XM7:saturation cocmix:regions:sky130A:XM9:saturation}
    ::cocmix::sim::judge_regions $::kitSky $regions $listed
} -output "*worst margin -20.0 mV, XM5 triode*MISS XM5 triode, margin -20.0 mV*miss, listed XM7 saturation, margin -1.0 mV*" \
    -match glob -result {cocmix:regions:sky130A:XM5:triode {cocmix:regions:sky130A:XM9:saturation (listed, but met)}}

# run folders, lock and table

test sim-folder-1 {two specs, or one spec with two digests, get two folders} -body {
    set a [::cocmix::sim::folder $::kitSky specs/sky130A.tcl $::digestA]
    set b [::cocmix::sim::folder $::kitSky specs/sky130A.tcl $::digestB]
    set c [::cocmix::sim::folder $::kitSky tests/cases/spec_warm_range.tcl $::digestA]
    list [file tail $a] [file tail $b] [file tail $c] [file tail [file dirname $a]]
} -result {specs-sky130A-aaaaaaaaaaaa specs-sky130A-bbbbbbbbbbbb tests-cases-spec_warm_range-aaaaaaaaaaaa sky130A}

test sim-folder-2 {a trial spec of the shipped spec's file name and content in another folder gets a folder of its own} -body {
    set shipped [::cocmix::sim::folder $::kitSky specs/sky130A.tcl $::digestA]
    set trial [::cocmix::sim::folder $::kitSky trials/sky130A.tcl $::digestA]
    set outside [::cocmix::sim::folder $::kitSky /tmp/trials/sky130A.tcl $::digestA]
    list [expr {$shipped ne $trial}] [file tail $trial] [file tail $outside]
} -result {1 trials-sky130A-aaaaaaaaaaaa tmp-trials-sky130A-aaaaaaaaaaaa}

proc lockFolder {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc writeLock {folder text} {
    set handle [open [file join $folder lock] w]
    puts $handle $text
    close $handle
}

test sim-claim-1 {a lock held by a running cocmix is refused and names its process} -body {
    set folder [lockFolder claim_live]
    set owner [exec sh -c {sleep 30; : cocmix sim} &]
    try {
        writeLock $folder $owner
        list [catch {::cocmix::sim::claim $folder specs/sky130A.tcl shown} message] \
            [string match "*another cocmix sim of specs/sky130A.tcl is running (process $owner) in shown*" $message]
    } finally {
        exec kill $owner
    }
} -result {1 1}

test sim-claim-2 {a lock of a process that is gone, of a process that is not cocmix, or garbled is taken over} -body {
    lmap text {999999999 1 {not a process} {}} {
        set folder [lockFolder claim_stale]
        writeLock $folder $text
        ::cocmix::sim::claim $folder specs/sky130A.tcl shown
        set handle [open [file join $folder lock]]
        set held [string trim [read $handle]]
        close $handle
        expr {$held == [pid]}
    }
} -result {1 1 1 1}

test sim-claim-3 {a folder without a lock is claimed with this process} -body {
    set folder [lockFolder claim_new]
    ::cocmix::sim::claim $folder specs/sky130A.tcl shown
    set handle [open [file join $folder lock]]
    set held [string trim [read $handle]]
    close $handle
    expr {$held == [pid]}
} -result 1

test sim-csv-1 {the table names the spec and its digest on its first line} -body {
    set path [file join [lockFolder csv] sim.csv]
    ::cocmix::sim::write_csv $path tests/cases/spec_warm_range.tcl $::digestA {{gain_db 4 4.1 0.1 {1.5 dB} met}}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [lindex $lines 0] [lindex $lines 2]
} -result [list "# generated by cocmix sim (cocmix/sim.tcl) from tests/cases/spec_warm_range.tcl, sha256 $::digestA" \
    {gain_db,4,4.1,0.1,1.5 dB,met}]

# whole runs

proc simFolders {kitName stem} {
    glob -nocomplain -directory [file join $::root build sim $kitName] tests-cases-$stem-*
}

test sim-refuse-1 {a spec that the check refuses makes no run folder} -body {
    file delete -force {*}[simFolders sky130A spec_lo_under_if]
    set status [catch {exec tclsh [file join $::root bin cocmix] sim \
        [file join $::root tests cases spec_lo_under_if.tcl] 2>@1} output]
    list $status [llength [simFolders sky130A spec_lo_under_if]]
} -result {1 0}

test sim-refuse-2 {a trial spec without sizes is refused with the command that makes them, and makes no run folder} -body {
    set case [file join $::root tests cases spec_trial_level.tcl]
    file delete -force [::cocmix::size::path $::kitSky tests/cases/spec_trial_level.tcl] {*}[simFolders sky130A spec_trial_level]
    set status [catch {exec tclsh [file join $::root bin cocmix] sim $case 2>@1} output]
    list $status [string match "*run cocmix size tests/cases/spec_trial_level.tcl first*" $output] \
        [llength [simFolders sky130A spec_trial_level]]
} -result {1 1 0}

proc startSim {spec} {
    open "|tclsh [list [file join $::root bin cocmix]] sim [list $spec] 2>@1" r
}

proc finishSim {pipe} {
    set output [read $pipe]
    set status [catch {close $pipe} message options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

# the trial's range starts at 30.5 C, which moves its typical point off 27 C,
# and signoff/pending lists no IIP3 row for it, so only the trial fails
test sim-side-1 {the shipped spec and a trial spec run side by side, each in its own folder} -body {
    set case [file join $::root tests cases spec_warm_range.tcl]
    exec tclsh [file join $::root bin cocmix] size $case 2>@1
    set shipped [startSim [file join $::root specs sky130A.tcl]]
    set trial [startSim $case]
    lassign [finishSim $shipped] shippedStatus shippedOutput
    lassign [finishSim $trial] trialStatus trialOutput
    set trialFolder [lindex [simFolders sky130A spec_warm_range] 0]
    set handle [open [file join $trialFolder sim.csv]]
    set first [gets $handle]
    close $handle
    list $shippedStatus [regexp -line {^iip3_dbm .*disagrees, listed$} $shippedOutput] \
        $trialStatus [regexp -line {^iip3_dbm .*DISAGREES$} $trialOutput] \
        [string match "*misses without a row of its own in signoff/pending: *cocmix:prediction:sky130A:iip3_dbm*" $trialOutput] \
        [string match "*from tests/cases/spec_warm_range.tcl, sha256 *" $first] \
        [llength [simFolders sky130A spec_warm_range]]
} -result {0 1 1 1 1 1 1}

test sim-side-2 {side by side, the shipped bandwidth miss is listed and the trial spec's same miss is not} -body {
    set case [file join $::root tests cases spec_warm_range.tcl]
    exec tclsh [file join $::root bin cocmix] size $case 2>@1
    set shipped [startSim [file join $::root specs sky130A.tcl]]
    set trial [startSim $case]
    lassign [finishSim $shipped] shippedStatus shippedOutput
    lassign [finishSim $trial] trialStatus trialOutput
    list $shippedStatus [regexp -line {^bw_mhz +predicted .*disagrees, listed$} $shippedOutput] \
        $trialStatus [regexp -line {^bw_mhz +predicted .*DISAGREES$} $trialOutput] \
        [string match "*misses without a row of its own in signoff/pending: *cocmix:prediction:sky130A:bw_mhz*" $trialOutput]
} -result {0 1 1 1 1}

# the supply current of about 10 mA lies over a 9 mA row, and the sizes are
# those of the shipped spec, so the predictions agree and only the limit fails
test sim-limit-run-1 {a limit that the simulated current misses fails the run, and the last line names the limits alone} -body {
    set case [file join $::root tests cases spec_current_9ma.tcl]
    catch {exec tclsh [file join $::root bin cocmix] size $case 2>@1}
    lassign [finishSim [startSim $case]] status output
    set lines [split [string trim $output] \n]
    list $status [regexp -line {^LIMIT MISS supply_current [0-9.]+ mA, max 9 mA$} $output] \
        [regexp -line {^supply_ma +predicted .*agrees$} $output] \
        [string match "cocmix: tests/cases/spec_current_9ma.tcl fails on the spec's limits (misses without a row of its own in signoff/pending: cocmix:limit:sky130A:supply_current)" [lindex $lines end]]
} -result {1 1 1 1}

test sim-limit-run-2 {the same miss on a stretch row is printed and the run exits 0} -body {
    set case [file join $::root tests cases spec_current_9ma_stretch.tcl]
    catch {exec tclsh [file join $::root bin cocmix] size $case 2>@1}
    lassign [finishSim [startSim $case]] status output
    set lines [split [string trim $output] \n]
    list $status [regexp -line {^limit miss, stretch supply_current [0-9.]+ mA, max 9 mA$} $output] \
        [lindex $lines end]
} -result {0 1 {tests/cases/spec_current_9ma_stretch.tcl holds the spec's limits at tt and agrees with its predictions}}

# the run folder of a spec path with a space holds one too, so the netlist's
# .include must be quoted
test sim-space-1 {a spec in a folder whose name holds a space runs every testbench} -body {
    set folder [file join $::root build tests {spec with space}]
    file delete -force $folder
    file mkdir $folder
    set case [file join $folder {trial spec.tcl}]
    set handle [open $case w]
    puts $handle "source [list [file join $::root specs sky130A.tcl]]"
    close $handle
    exec tclsh [file join $::root bin cocmix] size $case 2>@1
    lassign [finishSim [startSim $case]] status output
    set lines [split [string trim $output] \n]
    list $status [string match "*Could not find include file*" $output] [regexp -line {^gain_db +predicted} $output] \
        [lindex $lines end]
} -result {0 0 1 {build/tests/spec with space/trial spec.tcl holds the spec's limits at tt and agrees with its predictions}}

test sim-space-2 {a netlist in a folder whose name holds a space is included} -body {
    set folder [file join $::root build tests {netlist with space}]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root design sky130A gilbert_mixer.spice] $folder
    set deck "netlist in a folder with a space\nxdut VDD 0 RFP RFN LOP LON IFP IFN gilbert_mixer\nvdd VDD 0 1.8\n.control\nop\necho op done\n.endc\n.end\n"
    set output [::cocmix::sim::run_deck $::kitSky [file join $folder run] $deck [file join $folder gilbert_mixer.spice] 27 1.8 "op done"]
    string match "*op done*" $output
} -result 1

proc ngspiceUnder {folder} {
    set found {}
    foreach entry [glob -nocomplain -directory /proc -type d {[0-9]*}] {
        if {[catch {file readlink $entry/cwd} cwd] || [catch {open $entry/comm} handle]} {
            continue
        }
        set command [string trim [read $handle]]
        close $handle
        if {$command eq "ngspice" && [string match $folder/* $cwd]} {
            lappend found [file tail $entry]
        }
    }
    return $found
}

test sim-kill-1 {a sim that is killed leaves no ngspice running, and its lock is taken over by the next run} -body {
    set case [file join $::root tests cases spec_warm_range.tcl]
    exec tclsh [file join $::root bin cocmix] size $case 2>@1
    set pipe [startSim $case]
    set owner [pid $pipe]
    set folder [file normalize [::cocmix::sim::folder $::kitSky tests/cases/spec_warm_range.tcl \
        [::cocmix::spec::digest [::cocmix::spec::load $::root $case]]]]
    set seen {}
    for {set poll 0} {$poll < 300 && [llength $seen] == 0} {incr poll} {
        after 100
        set seen [ngspiceUnder $folder]
    }
    exec kill $owner
    catch {close $pipe}
    set left [ngspiceUnder $folder]
    for {set poll 0} {$poll < 50 && [llength $left]} {incr poll} {
        after 100
        set left [ngspiceUnder $folder]
    }
    ::cocmix::sim::claim $folder tests/cases/spec_warm_range.tcl shown
    file delete [file join $folder lock]
    list [expr {[llength $seen] > 0}] $left
} -result {1 {}}
