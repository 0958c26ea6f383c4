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

set ::kitSky [::cocmix::kit::load $::root sky130A]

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
} -output "*gain_db       predicted     4.000 simulated     9.000  MISS*iip3_dbm*miss, listed*supply_ma*met*bw_mhz        .ac        1140.000 transient  1328.000  MISS*" \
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
    file delete -force [file join $::root build sky130A spec_trial_level sizes.tcl] {*}[simFolders sky130A spec_trial_level]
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
    list $shippedStatus [regexp -line {^iip3_dbm .*miss, listed$} $shippedOutput] \
        $trialStatus [regexp -line {^iip3_dbm .*MISS$} $trialOutput] \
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
    list $shippedStatus [regexp -line {^bw_mhz +predicted .*miss, listed$} $shippedOutput] \
        $trialStatus [regexp -line {^bw_mhz +predicted .*MISS$} $trialOutput] \
        [string match "*misses without a row of its own in signoff/pending: *cocmix:prediction:sky130A:bw_mhz*" $trialOutput]
} -result {0 1 1 1 1}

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
