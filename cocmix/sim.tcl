namespace eval ::cocmix::sim {
    # simulated against predicted figures, the prediction scaled to the
    # figure's unit
    variable compared {
        gain_db gain_db 1 dB 1.5
        supply_ma supply_ma 1 percent 15
        iip3_dbm iip3_dbm 1 dB 1.5
        p1db_dbm p1db_typical_dbm 1 dB 1.5
        bw_mhz if_bandwidth 1e-6 percent 15
    }
    # the transient bandwidths against the .ac run of the IF path
    variable agreed {
        bw_mhz path_bw_mhz percent 15
        frozen_bw_mhz path_bw_mhz percent 5
    }
    # testbenches run at tt, the line that a finished run prints, and the
    # figures read from it
    variable runs {
        conversion "gain_db =" {gain_db supply_ma}
        twotone "iip3_dbm =" {iip3_dbm}
        compression "p1db_dbm =" {p1db_dbm}
        ifband "bw_mhz =" {bw_mhz}
        ifband_frozen "frozen_bw_mhz =" {frozen_bw_mhz}
        ifpath "gate_rise_db =" {path_bw_mhz core_bw_mhz gate_rise_db}
    }
    # figures that a bench may print as a lower bound
    variable bounded {bw_mhz frozen_bw_mhz}
}

proc ::cocmix::sim::main {root arguments} {
    if {[llength $arguments] != 1} {
        error "usage: cocmix sim SPEC"
    }
    set specFile [lindex $arguments 0]
    lassign [::cocmix::spec::load_with_kit $root $specFile] spec name kit
    set sized [::cocmix::size::read $kit $spec $name]
    set design [dict get $sized design]
    set sizes [dict get $sized sizes]
    set folder [file join $root build sim [dict get $kit name]]
    file mkdir $folder
    set netlist [::cocmix::netlist::write $kit $sizes $name [file join $folder gilbert_mixer.spice]]
    set temp [::cocmix::size::typical_temp $spec]
    set vdd [dict get $spec supply nominal]
    puts "simulated at tt, $temp C, $vdd V"

    # testbenches of the spec, run side by side
    variable runs
    variable bounded
    set decks [::cocmix::benches::decks $kit $spec $name]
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
    puts [format "ifpath        .ac -3 dB at the core %.0f MHz, at the load %.0f MHz; RF gates %+.2f dB from %s to LO + %.0f MHz" \
        [dict get $simulated core_bw_mhz] [dict get $simulated path_bw_mhz] [dict get $simulated gate_rise_db] \
        [::cocmix::benches::readable [dict get $spec rf_hz]] [dict get $simulated path_bw_mhz]]
    set rows [concat [::cocmix::sim::compare $design $simulated $bounds] \
        [::cocmix::sim::agree $simulated $bounds]]
    set pending [concat [::cocmix::sim::pending_rows [file join $root signoff pending] cocmix:prediction] \
        [::cocmix::sim::pending_rows [file join $root signoff pending] cocmix:agreement]]
    set unlisted {}
    set report {}
    lappend report "figure,predicted,simulated,difference,tolerance,verdict"
    foreach row $rows {
        lassign $row figure predicted value difference tolerance verdict
        lappend report [join $row ,]
        if {[string match "* ac" $figure]} {
            puts [format "%-13s .ac       %9.3f transient %9.3f  %s" [lindex $figure 0] $predicted $value $verdict]
            set key "cocmix:agreement:[dict get $kit name]:[lindex $figure 0]"
        } else {
            puts [format "%-13s predicted %9.3f simulated %9.3f  %s" $figure $predicted $value $verdict]
            set key "cocmix:prediction:[dict get $kit name]:$figure"
        }
        if {$verdict ne "met" && $key ni $pending} {
            lappend unlisted $key
        }
        if {$verdict eq "met" && $key in $pending} {
            lappend unlisted "$key (listed, but met)"
        }
    }
    set path [file join $folder sim.csv]
    set handle [open $path.new w]
    puts $handle [join $report \n]
    close $handle
    file rename -force $path.new $path

    # device regions
    set regions [::cocmix::regions::run $root $kit $sizes $spec $netlist]
    set worst [dict get $regions worst]
    puts [format "regions    worst margin %+.1f mV, %s %s" [expr {1e3 * [dict get $worst margin]}] \
        [dict get $worst device] [dict get $worst rule]]
    set listed [::cocmix::sim::pending_rows [file join $root signoff pending] cocmix:regions]
    dict for {device result} [dict get $regions devices] {
        dict for {rule result} [dict get $result rules] {
            set key "cocmix:regions:[dict get $kit name]:$device:$rule"
            if {![dict get $result pass]} {
                puts [format "regions    miss %s %s, margin %+.1f mV" $device $rule [expr {1e3 * [dict get $result margin]}]]
                if {$key ni $listed} {
                    lappend unlisted $key
                }
            } elseif {$key in $listed} {
                lappend unlisted "$key (listed, but met)"
            }
        }
    }
    if {[llength $unlisted]} {
        error "signoff/pending does not match the predictions: [join $unlisted {, }]"
    }
}

proc ::cocmix::sim::run_deck {kit folder deck netlist temp vdd mark} {
    ::cocmix::sim::finish_deck [::cocmix::sim::start_deck $kit $folder $deck $netlist $temp $vdd] $mark
}

# ngspice started on a deck at tt, in the background; the run is the folder
# and the pipe that finish_deck waits on
proc ::cocmix::sim::start_deck {kit folder deck netlist temp vdd} {
    set netlist [file normalize $netlist]
    if {![file isfile $netlist]} {
        error "netlist $netlist is missing"
    }
    set lines [split $deck \n]
    set text [join [concat [list [lindex $lines 0] [::cocmix::kit::header $kit tt typ typ] \
        ".option temp=$temp" ".param vdd=$vdd" ".include $netlist"] [lrange $lines 1 end]] \n]
    file delete -force $folder
    ::cocmix::tables::write_run $kit $folder $text
    set ::env(PDK_ROOT) [::cocmix::kit::pdk_root]
    set pipe [open "|sh -c {cd '$folder' && exec ngspice -b deck.sp > run.log 2>&1}" r]
    list $folder $pipe
}

# The log must hold the last printed mark, because ngspice can exit 0 after a
# failed analysis.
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

# bounds: figures that were printed as lower bounds, which are never met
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

# The second simulations of the bandwidth; a row's figure names the
# transient figure and ends in 'ac'.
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

proc ::cocmix::sim::pending_rows {file prefix} {
    if {![file exists $file]} {
        error "$file is missing"
    }
    set handle [open $file]
    set keys {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\S+)} $line -> key] && [string match $prefix:* $key]} {
            lappend keys $key
        }
    }
    close $handle
    return $keys
}
