namespace eval ::cocmix::sim {
    # figure of the conversion testbench, predicted figure, kind of tolerance, tolerance
    variable compared {
        gain_db gain_db dB 1.5
        supply_ma supply_ma percent 15
    }
}

proc ::cocmix::sim::main {root arguments} {
    if {[llength $arguments] != 1} {
        error "usage: cocmix sim SPEC"
    }
    set specFile [lindex $arguments 0]
    set spec [::cocmix::spec::load $root $specFile]
    set kit [::cocmix::kit::load $root [dict get $spec kit]]
    set design [dict get [::cocmix::size::read $kit] design]
    set config [dict get $kit signoff]
    set output [exec signoff sim [file join $root $config] conversion --corner tt --schematic 2>@1]
    set simulated [::cocmix::figures::parse_sim $output conversion tt {gain_db supply_ma}]
    set rows [::cocmix::sim::compare $design $simulated]
    set pending [::cocmix::sim::pending_rows [file join $root signoff pending] cocmix:prediction]
    set report [file join $root reports [dict get $kit name] sim.csv]
    file mkdir [file dirname $report]
    set handle [open $report.new w]
    puts $handle "figure,predicted,simulated,difference,tolerance,verdict"
    set unlisted {}
    foreach row $rows {
        lassign $row figure predicted value difference tolerance verdict
        puts $handle [join $row ,]
        puts [format "%-10s predicted %9.3f simulated %9.3f  %s" $figure $predicted $value $verdict]
        set key "cocmix:prediction:[dict get $kit name]:$figure"
        if {$verdict eq "miss" && $key ni $pending} {
            lappend unlisted $key
        }
        if {$verdict eq "met" && $key in $pending} {
            lappend unlisted "$key (listed, but met)"
        }
    }
    close $handle
    file rename -force $report.new $report

    # region of every device at tt, quiescent and over the LO period
    set sizes [dict get [::cocmix::size::read $kit] sizes]
    set netlist [file join design [dict get $kit name] gilbert_mixer.spice]
    set regions [::cocmix::regions::run $root $kit $sizes $spec $netlist]
    set worst [dict get $regions worst]
    set device [dict get $worst device]
    set rule [dict get $worst rule]
    set margin [dict get $worst margin]
    puts [format "regions    worst margin %+.1f mV, %s %s" [expr {1e3 * $margin}] $device $rule]
    set listed [::cocmix::sim::pending_rows [file join $root signoff pending] cocmix:regions]
    dict for {name result} [dict get $regions devices] {
        dict for {rule result} [dict get $result rules] {
            set key "cocmix:regions:[dict get $kit name]:$name:$rule"
            if {![dict get $result pass]} {
                puts [format "regions    miss %s %s, margin %+.1f mV" $name $rule [expr {1e3 * [dict get $result margin]}]]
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

# rows of figure, predicted, simulated, difference, tolerance, met or miss
proc ::cocmix::sim::compare {design simulated} {
    variable compared
    set rows {}
    foreach {figure predictedKey kind tolerance} $compared {
        if {![dict exists $design $predictedKey]} {
            error "the sizes hold no predicted $predictedKey"
        }
        set predicted [dict get $design $predictedKey]
        set value [dict get $simulated $figure]
        if {$kind eq "dB"} {
            set difference [expr {$value - $predicted}]
            set met [expr {abs($difference) <= $tolerance}]
        } else {
            set difference [expr {100.0 * ($value - $predicted) / $predicted}]
            set met [expr {abs($difference) <= $tolerance}]
        }
        lappend rows [list $figure [format %.4g $predicted] [format %.4g $value] \
            [format %.3g $difference] "$tolerance $kind" [expr {$met ? "met" : "miss"}]]
    }
    return $rows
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
