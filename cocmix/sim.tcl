namespace eval ::cocmix::sim {
    # figure, key, scale, kind, tolerance
    variable compared {
        gain_db gain_db 1 dB 1.5
        supply_ma supply_ma 1 percent 15
        iip3_dbm iip3_dbm 1 dB 1.5
        p1db_dbm p1db_typical_dbm 1 dB 1.5
        bw_mhz if_bandwidth 1e-6 percent 15
    }
    # transient against .ac bandwidths
    variable agreed {
        bw_mhz path_bw_mhz percent 15
        frozen_bw_mhz path_bw_mhz percent 5
    }
    # bench, end mark, figures
    variable runs {
        conversion "gain_db =" {gain_db supply_ma}
        twotone "iip3_dbm =" {iip3_dbm}
        compression "p1db_dbm =" {p1db_dbm}
        ifband "bw_mhz =" {bw_mhz}
        ifband_frozen "frozen_bw_mhz =" {frozen_bw_mhz}
        ifpath "gate_rise_db =" {path_bw_mhz core_bw_mhz gate_rise_db}
    }
    variable bounded {bw_mhz frozen_bw_mhz}

    # figure, spec row, unit of the figure
    variable limited {
        gain_db conversion_gain dB
        supply_ma supply_current mA
        iip3_dbm iip3 dBm
        p1db_dbm p1db dBm
        bw_mhz if_bandwidth MHz
    }
    # a figure's unit and its scale into each unit that a row may use
    variable units {
        dB {dB 1}
        dBm {dBm 1}
        mA {mA 1 A 1e-3 uA 1e3}
        MHz {MHz 1 GHz 1e-3 kHz 1e3 Hz 1e6}
    }
}

proc ::cocmix::sim::main {root arguments} {
    lassign [::cocmix::spec::arguments $arguments {} "cocmix sim SPEC"] specFile
    lassign [::cocmix::spec::load_with_kit $root $specFile] spec name kit
    set sized [::cocmix::size::read $kit $spec $name]
    set decks [::cocmix::benches::decks $kit $spec $name]
    set digest [::cocmix::spec::digest $spec]
    set folder [::cocmix::sim::folder $kit $name $digest]
    ::cocmix::sim::claim $folder $name [::cocmix::spec::relative $root $folder]
    try {
        file delete [file join $folder sim.csv] [file join $folder oppoint.tsv]
        set netlist [::cocmix::netlist::write $kit [dict get $sized sizes] $name \
            [file join $folder gilbert_mixer.spice]]
        set temp [::cocmix::size::typical_temp $spec]
        set vdd [dict get $spec supply nominal]
        puts "simulated at tt, $temp C, $vdd V in [::cocmix::spec::relative $root $folder]"
        lassign [::cocmix::sim::run_benches $kit $folder $decks $netlist $temp $vdd] simulated bounds
        ::cocmix::sim::show_path $spec $simulated
        set listed [::cocmix::sim::listed [file join $root signoff pending] $name $digest]
        set unlisted [::cocmix::sim::judge_limits $kit \
            [::cocmix::sim::limits [dict get $spec limits] $simulated $bounds] $listed]
        set rows [concat [::cocmix::sim::compare [dict get $sized design] $simulated $bounds] \
            [::cocmix::sim::agree $simulated $bounds]]
        lappend unlisted {*}[::cocmix::sim::judge_rows $kit $rows $listed]
        ::cocmix::sim::write_csv [file join $folder sim.csv] $name $digest $rows
        set regions [::cocmix::regions::run $kit [dict get $sized sizes] $spec $netlist [file join $folder regions]]
        lappend unlisted {*}[::cocmix::sim::judge_regions $kit $regions $listed]
        lappend unlisted {*}[::cocmix::oppoint::check $kit $sized $spec $netlist $folder $name $digest]
    } finally {
        file delete [file join $folder lock]
    }
    if {[llength $unlisted]} {
        error [::cocmix::sim::outcome $name $unlisted]
    }
    puts [::cocmix::sim::outcome $name {}]
}

# the last line names what failed, or that nothing did
proc ::cocmix::sim::outcome {name unlisted} {
    set failed {}
    foreach {kinds words} {
        limit "the spec's limits"
        {prediction agreement} "the predictions"
        regions "the region check"
        oppoint "the operating point"
    } {
        foreach key $unlisted {
            if {[lindex [split $key :] 1] in $kinds} {
                lappend failed $words
                break
            }
        }
    }
    if {![llength $unlisted]} {
        return "$name holds the spec's limits at tt and agrees with its predictions"
    }
    if {[llength $failed] > 1} {
        set failed [list "[join [lrange $failed 0 end-1] {, }] and [lindex $failed end]"]
    }
    return "$name fails on [lindex $failed 0]\
        (misses without a row of its own in signoff/pending: [join $unlisted {, }])"
}

# spec limits against simulated figures
# A figure printed as a lower bound decides a min row only when it lies over
# it, and a max row only when it lies over that; otherwise the row is bound.
proc ::cocmix::sim::limits {limits simulated {bounds {}}} {
    variable limited
    variable units
    set rows {}
    foreach {figure name unit} $limited {
        if {![dict exists $limits $name]} {
            error "the spec has no limit row $name"
        }
        set limit [dict get $limits $name]
        if {![dict exists $simulated $figure] || ![::cocmix::figures::finite [dict get $simulated $figure]]} {
            error "the testbenches gave no simulated $figure for the limit row $name"
        }
        set rowUnit [expr {[dict exists $limit unit] ? [dict get $limit unit] : ""}]
        if {![dict exists $units $unit $rowUnit]} {
            error "the limit row $name is in '$rowUnit', which $figure in $unit cannot be given in"
        }
        set value [expr {[dict get $simulated $figure] * [dict get $units $unit $rowUnit]}]
        set bound [expr {[dict exists $bounds $figure] && [dict get $bounds $figure]}]
        set verdict met
        if {[dict exists $limit min] && $value < [dict get $limit min]} {
            set verdict [expr {$bound ? "bound" : "miss"}]
        }
        if {[dict exists $limit max] && $value > [dict get $limit max]} {
            set verdict miss
        } elseif {[dict exists $limit max] && $bound && $verdict eq "met"} {
            set verdict bound
        }
        set stretch [expr {[dict exists $limit stretch] && [dict get $limit stretch]}]
        lappend rows [dict create row $name figure $figure value $value unit $rowUnit \
            limit [::cocmix::sim::limit_text $limit] bound $bound stretch $stretch verdict $verdict]
    }
    return $rows
}

proc ::cocmix::sim::limit_text {limit} {
    set parts {}
    foreach end {min max} {
        if {[dict exists $limit $end]} {
            lappend parts "$end [dict get $limit $end]"
        }
    }
    return "[join $parts {, }] [dict get $limit unit]"
}

# limit rows against signoff/pending
proc ::cocmix::sim::judge_limits {kit rows listed} {
    set unlisted {}
    foreach row $rows {
        set name [dict get $row row]
        set key "cocmix:limit:[dict get $kit name]:$name"
        set value [format %.2f [dict get $row value]]
        if {[dict get $row bound]} {
            set value "$value or more"
        }
        set text "$name $value [dict get $row unit], [dict get $row limit]"
        set verdict [dict get $row verdict]
        if {$verdict eq "met"} {
            puts "limit met $text"
            if {$key in $listed} {
                lappend unlisted "$key (listed, but met)"
            }
        } elseif {$key in $listed} {
            puts "limit [expr {$verdict eq "bound" ? "undecided" : "miss"}], listed $text"
        } elseif {[dict get $row stretch]} {
            puts "limit [expr {$verdict eq "bound" ? "undecided" : "miss"}], stretch $text"
        } else {
            puts "LIMIT [expr {$verdict eq "bound" ? "UNDECIDED" : "MISS"}] $text"
            lappend unlisted $key
        }
    }
    return $unlisted
}

# named by the spec's whole path, because two specs of one file name and
# content in two folders would otherwise share a folder
proc ::cocmix::sim::folder {kit name digest} {
    set stem [string map {/ -} [string trimleft [file rootname $name] /]]
    file join [dict get $kit root] build sim [dict get $kit name] $stem-[string range $digest 0 11]
}

# a lock naming a process that is gone comes from a killed run and is taken over
proc ::cocmix::sim::claim {folder name shown} {
    file mkdir $folder
    set lock [file join $folder lock]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} handle]} {
            puts $handle [pid]
            close $handle
            return
        }
        set owner ""
        catch {
            set handle [open $lock]
            set owner [string trim [read $handle]]
            close $handle
        }
        if {[::cocmix::sim::running $owner]} {
            error "another cocmix sim of $name is running (process $owner) in $shown"
        }
        file delete $lock
    }
    error "cannot take the lock $lock"
}

proc ::cocmix::sim::running {process} {
    if {![string is integer -strict $process] || $process == [pid]} {
        return 0
    }
    if {[catch {open /proc/$process/cmdline} handle]} {
        return 0
    }
    set command [read $handle]
    close $handle
    string match *cocmix* $command
}

# benches side by side
proc ::cocmix::sim::run_benches {kit folder decks netlist temp vdd} {
    variable runs
    variable bounded
    set started {}
    foreach {bench mark figures} $runs {
        lappend started $bench [::cocmix::sim::start_deck $kit [file join $folder $bench] \
            "[dict get $decks $bench]\n" $netlist $temp $vdd]
    }
    set simulated [dict create]
    set bounds [dict create]
    set failures {}
    foreach {bench mark figures} $runs {
        if {[catch {::cocmix::sim::finish_deck [dict get $started $bench] $mark} output]} {
            lappend failures "$bench: $output"
            continue
        }

        # notes without per-step lines
        foreach line [regexp -all -inline -line "^$bench: (?!\\S+ dBm in|\\S+ MHz IF).*\$" $output] {
            puts $line
        }
        foreach figure $figures {
            if {$figure in $bounded} {
                dict set bounds $figure [dict get [::cocmix::figures::bandwidth $output $bench $figure] bound]
            }
        }
        set simulated [dict merge $simulated [::cocmix::figures::parse_print $output $figures]]
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    list $simulated $bounds
}

proc ::cocmix::sim::show_path {spec simulated} {
    puts [format "ifpath        .ac -3 dB at the core %.0f MHz, at the load %.0f MHz; RF gates %+.2f dB from %s to LO + %.0f MHz" \
        [dict get $simulated core_bw_mhz] [dict get $simulated path_bw_mhz] [dict get $simulated gate_rise_db] \
        [::cocmix::benches::readable [dict get $spec rf_hz]] [dict get $simulated path_bw_mhz]]
}

# rows against signoff/pending
proc ::cocmix::sim::judge_rows {kit rows listed} {
    set unlisted {}
    foreach row $rows {
        lassign $row figure predicted value difference tolerance verdict
        if {[string match "* ac" $figure]} {
            set key "cocmix:agreement:[dict get $kit name]:[lindex $figure 0]"
            set words [list [lindex $figure 0] .ac $predicted transient $value]
        } else {
            set key "cocmix:prediction:[dict get $kit name]:$figure"
            set words [list $figure predicted $predicted simulated $value]
        }
        set shown [::cocmix::sim::verdict $verdict $key $listed {agrees disagrees DISAGREES}]
        puts [format "%-13s %-9s %9.3f %-9s %9.3f  %s" {*}$words $shown]
        if {$shown eq "DISAGREES"} {
            lappend unlisted $key
        }
        if {$verdict eq "met" && $key in $listed} {
            lappend unlisted "$key (listed, but met)"
        }
    }
    return $unlisted
}

# words for a met row, a listed miss and an unlisted one
proc ::cocmix::sim::verdict {verdict key listed {words {met miss MISS}}} {
    lassign $words met miss unlisted
    if {$verdict eq "met"} {
        return $met
    }
    if {$key in $listed} {
        return "$miss, listed"
    }
    return $unlisted
}

proc ::cocmix::sim::judge_regions {kit regions listed} {
    set worst [dict get $regions worst]
    puts [format "regions    worst margin %+.1f mV, %s %s" [expr {1e3 * [dict get $worst margin]}] \
        [dict get $worst device] [dict get $worst rule]]
    set unlisted {}
    dict for {device result} [dict get $regions devices] {
        dict for {rule result} [dict get $result rules] {
            set key "cocmix:regions:[dict get $kit name]:$device:$rule"
            if {![dict get $result pass]} {
                puts [format "regions    %s %s %s, margin %+.1f mV" [::cocmix::sim::verdict miss $key $listed] \
                    $device $rule [expr {1e3 * [dict get $result margin]}]]
                if {$key ni $listed} {
                    lappend unlisted $key
                }
            } elseif {$key in $listed} {
                lappend unlisted "$key (listed, but met)"
            }
        }
    }
    return $unlisted
}

proc ::cocmix::sim::write_csv {path name digest rows} {
    set handle [open $path.new w]
    puts $handle "# generated by cocmix sim (cocmix/sim.tcl) from $name, sha256 $digest"
    puts $handle "figure,predicted,simulated,difference,tolerance,verdict"
    foreach row $rows {
        puts $handle [join $row ,]
    }
    close $handle
    file rename -force $path.new $path
}

proc ::cocmix::sim::run_deck {kit folder deck netlist temp vdd mark {models {tt typ typ}}} {
    ::cocmix::sim::finish_deck [::cocmix::sim::start_deck $kit $folder $deck $netlist $temp $vdd $models] $mark
}

# models is the process, resistor and capacitor corner of the kit's header
proc ::cocmix::sim::start_deck {kit folder deck netlist temp vdd {models {tt typ typ}}} {
    set netlist [file normalize $netlist]
    if {![file isfile $netlist]} {
        error "netlist $netlist is missing"
    }
    set lines [split $deck \n]
    set text [join [concat [list [lindex $lines 0] [::cocmix::kit::header $kit {*}$models] \
        ".option temp=$temp" ".param vdd=$vdd" ".include \"$netlist\""] [lrange $lines 1 end]] \n]
    file delete -force $folder
    ::cocmix::tables::write_run $kit $folder $text
    list $folder [::cocmix::tables::spawn $folder]
}

# the log must hold the last printed mark, because ngspice can exit 0 after a
# failed analysis
proc ::cocmix::sim::finish_deck {run mark} {
    lassign $run folder pipe
    read $pipe
    set status [catch {close $pipe}]
    set handle [open [file join $folder run.log]]
    set output [read $handle]
    close $handle
    if {$status || [string first $mark $output] < 0
            || [regexp -nocase {\merror\M|aborted|singular matrix|FAILED} $output]} {
        error "ngspice failed in $folder: [string range $output end-600 end]"
    }
    return $output
}

proc ::cocmix::sim::compare {design simulated {bounds {}}} {
    variable compared
    set rows {}
    foreach {figure predictedKey scale kind tolerance} $compared {
        if {![dict exists $design $predictedKey]} {
            error "the sizes hold no predicted $predictedKey"
        }
        if {![dict exists $simulated $figure]} {
            error "the testbenches gave no simulated $figure"
        }
        set predicted [expr {$scale * [dict get $design $predictedKey]}]
        lappend rows [::cocmix::sim::row $figure $predicted $simulated $bounds $kind $tolerance]
    }
    return $rows
}

proc ::cocmix::sim::agree {simulated {bounds {}}} {
    variable agreed
    set rows {}
    foreach {figure reference kind tolerance} $agreed {
        foreach name [list $figure $reference] {
            if {![dict exists $simulated $name]} {
                error "the testbenches gave no simulated $name"
            }
        }
        if {[dict exists $bounds $reference] && [dict get $bounds $reference]} {
            error "the .ac figure $reference is a bound"
        }
        lappend rows [::cocmix::sim::row $figure [dict get $simulated $reference] $simulated $bounds $kind $tolerance]
        lset rows end 0 "$figure ac"
    }
    return $rows
}

proc ::cocmix::sim::row {figure expected simulated bounds kind tolerance} {
    set value [dict get $simulated $figure]
    if {$kind eq "dB"} {
        set difference [expr {$value - $expected}]
        set met [::cocmix::figures::within_db $value $expected $tolerance]
    } else {
        set difference [expr {100.0 * ($value - $expected) / $expected}]
        set met [::cocmix::figures::within_percent $value $expected $tolerance]
    }
    if {[dict exists $bounds $figure] && [dict get $bounds $figure]} {
        set verdict bound
    } else {
        set verdict [expr {$met ? "met" : "miss"}]
    }
    list $figure [format %.4g $expected] [format %.4g $value] [format %.3g $difference] "$tolerance $kind" $verdict
}

# pending rows of this spec
proc ::cocmix::sim::listed {file name digest {families {prediction agreement limit regions sweep}}} {
    if {![file exists $file]} {
        error "$file is missing"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set keys {}
    foreach line $lines {
        set pattern "^(cocmix:(?:[join $families |]):\\S+:\\S+)(?:\\s+(\\S+)\\s+(\\S+))?"
        if {![regexp $pattern $line -> key path prefix]} {
            continue
        }
        if {![regexp {^[0-9a-f]{12}$} $prefix]} {
            error "signoff/pending row $key names no spec and sha256 prefix"
        }
        if {$path eq $name && $prefix eq [string range $digest 0 11]} {
            lappend keys $key
        }
    }
    return $keys
}
