namespace eval ::cocmix::sweep {
    # figure, the end that is worst, and the spec row or rule it is held to
    variable judged {
        gain_db low conversion_gain
        gain_db high ""
        supply_ma high supply_current
    }
    variable columns {process res supply vdd temp figure value}
}

proc ::cocmix::sweep::main {root arguments} {
    set options {
        {jobs.arg "" "ngspice runs at once (the cores unless given)"}
    }
    set usage "cocmix sweep SPEC \[-jobs N\]"
    lassign [::cocmix::spec::arguments $arguments $options $usage] path parsed
    if {[catch {::cocmix::tables::jobs [dict get $parsed jobs]} jobs]} {
        ::cocmix::spec::usage $jobs $usage
    }
    lassign [::cocmix::spec::load_with_kit $root $path] spec name kit
    set sized [::cocmix::size::read $kit $spec $name]
    set decks [::cocmix::benches::decks $kit $spec $name]
    set digest [::cocmix::spec::digest $spec]
    set home [::cocmix::spec::home $kit $name]
    set folder [file join $home sweep]
    ::cocmix::sim::claim $folder $name [::cocmix::spec::relative $root $folder]
    try {
        set table [file join $home sweep.csv]
        file delete $table
        set netlist [::cocmix::netlist::write $kit [dict get $sized sizes] $name \
            [file join $folder gilbert_mixer.spice]]
        set runs [::cocmix::sweep::runs $kit $spec [dict get $sized sizes] $decks $folder]
        set start [clock milliseconds]
        set outputs [::cocmix::sweep::pool $kit $runs $netlist $jobs]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set rows [::cocmix::sweep::rows $kit [dict get $sized sizes] $runs $outputs]
        ::cocmix::sweep::write_csv $table $name $digest $rows
        puts "[llength [::cocmix::sweep::points $kit $spec]] points of [dict get $kit name] from $name,\
            [llength $runs] ngspice runs, $seconds s with $jobs at once, in [::cocmix::spec::relative $root $table]"
        set summary [::cocmix::sweep::summary [::cocmix::sweep::read_csv $table] [dict get $spec limits]]
        set listed [::cocmix::sim::listed [file join $root signoff pending] $name $digest]
        set entries [::cocmix::sweep::entries $kit $summary $listed]
        ::cocmix::sweep::print $entries
        ::cocmix::sweep::write_rst [file join $home sweep.rst] $name $digest $entries
        set unlisted [::cocmix::sweep::unlisted $entries $listed]
    } finally {
        file delete [file join $folder lock]
    }
    if {[llength [dict get $summary failed]]} {
        error "[llength [dict get $summary failed]] runs of the sweep failed:\
            [join [lrange [dict get $summary failed] 0 4] {; }]"
    }
    if {[llength $unlisted]} {
        error "$name misses without a row of its own in signoff/pending: [join $unlisted {, }]"
    }
}

# process x resistor x supply x temperature
proc ::cocmix::sweep::points {kit spec} {
    set nominal [dict get $spec supply nominal]
    set tolerance [dict get $spec supply tolerance]
    set supplies [list low [expr {$nominal * (1 - $tolerance)}] nominal $nominal \
        high [expr {$nominal * (1 + $tolerance)}]]
    set temps [lsort -real -unique [list [dict get $spec temperatures min] 27 [dict get $spec temperatures max]]]
    set points {}
    foreach process [dict keys [dict get $kit header process]] {
        foreach res [dict get $kit res_corners] {
            foreach {supply vdd} $supplies {
                foreach temp $temps {
                    lappend points [dict create process $process res $res supply $supply \
                        vdd [format %.6g $vdd] temp $temp]
                }
            }
        }
    }
    return $points
}

# slow and cold, fast and hot at the low supply, and both resistor ends against
# the fast and the slow process
proc ::cocmix::sweep::crossings {kit spec} {
    set coldest [dict get $spec temperatures min]
    set hottest [dict get $spec temperatures max]
    set ends [lrange [dict get $kit res_corners] 1 end]
    set wanted [list \
        [list ss typ low $coldest] \
        [list ff typ low $hottest]]
    foreach process {ff ss} {
        foreach res $ends {
            lappend wanted [list $process $res nominal 27]
        }
    }
    set crossings {}
    foreach point [::cocmix::sweep::points $kit $spec] {
        set key [list [dict get $point process] [dict get $point res] [dict get $point supply] [dict get $point temp]]
        if {$key in $wanted} {
            lappend crossings $point
        }
    }
    return $crossings
}

proc ::cocmix::sweep::point_name {point} {
    format "%s_%s_%s_%s" [dict get $point process] [dict get $point res] [dict get $point supply] \
        [string map {- m . p} [dict get $point temp]]
}

# the conversion testbench and the region check at every point, the start-up
# testbench at the crossings
proc ::cocmix::sweep::runs {kit spec sizes decks folder} {
    set regionDeck [::cocmix::regions::deck $kit $sizes $spec]
    set runs {}
    foreach point [::cocmix::sweep::points $kit $spec] {
        set name [::cocmix::sweep::point_name $point]
        lappend runs [dict create point $point bench conversion folder [file join $folder $name conversion] \
            deck "[dict get $decks conversion]\n" mark "gain_db ="]
        lappend runs [dict create point $point bench regions folder [file join $folder $name regions] \
            deck $regionDeck mark "regions done"]
    }
    foreach point [::cocmix::sweep::crossings $kit $spec] {
        set name [::cocmix::sweep::point_name $point]
        lappend runs [dict create point $point bench startup folder [file join $folder $name startup] \
            deck "[dict get $decks startup]\n" mark "supply_slow ="]
    }
    return $runs
}

# Runs are started as cores come free; the output of each, or its failure, is
# kept by its index.
proc ::cocmix::sweep::pool {kit runs netlist jobs} {
    variable outputs [dict create]
    variable running 0
    variable ended 0
    set index 0
    while {$index < [llength $runs] || $running} {
        while {$running < $jobs && $index < [llength $runs]} {
            set run [lindex $runs $index]
            set point [dict get $run point]
            if {[catch {::cocmix::sim::start_deck $kit [dict get $run folder] [dict get $run deck] $netlist \
                    [dict get $point temp] [dict get $point vdd] [list [dict get $point process] [dict get $point res] typ]} started]} {
                dict set outputs $index [list failed $started]
            } else {
                set pipe [lindex $started 1]
                fconfigure $pipe -blocking 0
                fileevent $pipe readable [list ::cocmix::sweep::finish $index $started [dict get $run mark]]
                incr running
            }
            incr index
        }
        if {$running} {
            vwait ::cocmix::sweep::ended
        }
    }
    return $outputs
}

proc ::cocmix::sweep::finish {index started mark} {
    variable outputs
    variable running
    variable ended
    set pipe [lindex $started 1]
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    if {[catch {::cocmix::sim::finish_deck $started $mark} output]} {
        dict set outputs $index [list failed $output]
    } else {
        dict set outputs $index [list ok $output]
    }
    incr running -1
    incr ended
}

# one row a figure and point; a run that failed or printed no figure is a row
# whose value is 'failed'
proc ::cocmix::sweep::rows {kit sizes runs outputs} {
    set rows {}
    set index 0
    foreach run $runs {
        set point [dict get $run point]
        set bench [dict get $run bench]
        lassign [dict get $outputs $index] status output
        incr index
        if {$status eq "ok" && [catch {::cocmix::sweep::figures $kit $sizes $bench $output} figures]} {
            set status failed
        }
        if {$status ne "ok"} {
            lappend rows [dict merge $point [dict create figure $bench value failed]]
            continue
        }
        dict for {figure value} $figures {
            lappend rows [dict merge $point [dict create figure $figure value $value]]
        }
    }
    return $rows
}

proc ::cocmix::sweep::figures {kit sizes bench output} {
    switch -- $bench {
        conversion {
            return [::cocmix::figures::parse_print $output {gain_db supply_ma}]
        }
        startup {
            return [::cocmix::figures::parse_print $output {startup_fast startup_slow supply_fast supply_slow}]
        }
        regions {
            set verdict [::cocmix::regions::judge $kit $sizes \
                [::cocmix::figures::parse_print $output [::cocmix::regions::figure_names $sizes]]]
            set figures [dict create]
            dict for {device result} [dict get $verdict devices] {
                dict for {rule checked} [dict get $result rules] {
                    dict set figures "region $device $rule" [format %.6g [dict get $checked margin]]
                }
            }
            return $figures
        }
    }
    error "no figures of a $bench run"
}

proc ::cocmix::sweep::write_csv {path name digest rows} {
    variable columns
    set handle [open $path.new w]
    puts $handle "# generated by cocmix sweep (cocmix/sweep.tcl) from $name, sha256 $digest"
    puts $handle [join $columns ,]
    foreach row $rows {
        puts $handle [join [lmap column $columns {dict get $row $column}] ,]
    }
    close $handle
    file rename -force $path.new $path
}

proc ::cocmix::sweep::read_csv {path} {
    variable columns
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 1] ne [join $columns ,]} {
        error "$path has no header line '[join $columns ,]'"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number has [llength $fields] fields, not [llength $columns]: '$line'"
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column $field
        }
        set value [dict get $row value]
        if {$value ne "failed" && ![::cocmix::figures::finite $value]} {
            error "$path line $number has no number: '$line'"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path holds no row"
    }
    return $rows
}

# The worst point of each figure: the lowest gain and the highest, the highest
# current, the lowest margin of each region rule and the lowest start-up flag.
proc ::cocmix::sweep::summary {rows limits} {
    variable judged
    set worst [dict create]
    set failed {}
    foreach row $rows {
        set figure [dict get $row figure]
        set value [dict get $row value]
        if {$value eq "failed"} {
            lappend failed "$figure at [::cocmix::sweep::point_name $row]"
            continue
        }
        set ends [lmap {name end row_} $judged {if {$name ne $figure} continue; set end}]
        if {![llength $ends]} {
            set ends low
        }
        foreach end $ends {
            set key [list $figure $end]
            if {![dict exists $worst $key]
                    || ($end eq "low" && $value < [dict get $worst $key value])
                    || ($end eq "high" && $value > [dict get $worst $key value])} {
                dict set worst $key [dict create value $value point $row]
            }
        }
    }
    set verdicts {}
    dict for {key found} $worst {
        lassign $key figure end
        set value [dict get $found value]
        lassign [::cocmix::sweep::bound $figure $end $limits] bound sense
        if {$sense eq ""} {
            set margin ""
        } elseif {$sense eq "min"} {
            set margin [expr {$value - $bound}]
        } else {
            set margin [expr {$bound - $value}]
        }
        lappend verdicts [dict create figure $figure end $end value $value point [dict get $found point] \
            bound $bound sense $sense margin $margin]
    }
    dict create verdicts $verdicts failed $failed
}

# the bound a worst figure is held to: a row of the spec, or 0 for a region
# margin, or 1 for a start-up flag
proc ::cocmix::sweep::bound {figure end limits} {
    variable judged
    foreach {name wanted row} $judged {
        if {$name eq $figure && $wanted eq $end} {
            if {$row eq ""} {
                return {"" ""}
            }
            foreach sense {min max} {
                if {[dict exists $limits $row $sense]} {
                    return [list [dict get $limits $row $sense] $sense]
                }
            }
            error "the spec's row $row has no bound"
        }
    }
    if {[string match "region *" $figure]} {
        return {0 min}
    }
    if {$figure in {startup_fast startup_slow supply_fast supply_slow}} {
        return {0.5 min}
    }
    error "no bound for the figure $figure"
}

proc ::cocmix::sweep::key {kit figure} {
    return "cocmix:sweep:[dict get $kit name]:[string map {{ } :} [string map {{region } {}} $figure]]"
}

# each worst figure with its point, margin and verdict
proc ::cocmix::sweep::entries {kit summary listed} {
    set entries {}
    foreach verdict [dict get $summary verdicts] {
        set figure [dict get $verdict figure]
        set margin [dict get $verdict margin]
        set shown ""
        if {$margin ne ""} {
            set shown [::cocmix::sim::verdict [expr {$margin >= 0 ? "met" : "miss"}] \
                [::cocmix::sweep::key $kit $figure] $listed]
        }
        lappend entries [dict merge $verdict [dict create label [::cocmix::sweep::point_label \
            [dict get $verdict point]] shown $shown key [::cocmix::sweep::key $kit $figure]]]
    }
    return $entries
}

proc ::cocmix::sweep::point_label {point} {
    format "%s, res %s, %s V, %s C" [dict get $point process] [dict get $point res] [dict get $point vdd] \
        [dict get $point temp]
}

# the keys of misses that signoff/pending does not list, and of listed rows that are met
proc ::cocmix::sweep::unlisted {entries listed} {
    set unlisted {}
    foreach entry $entries {
        if {[dict get $entry shown] eq "MISS"} {
            lappend unlisted [dict get $entry key]
        }
        if {[dict get $entry shown] eq "met" && [dict get $entry key] in $listed} {
            lappend unlisted "[dict get $entry key] (listed, but met)"
        }
    }
    return $unlisted
}

proc ::cocmix::sweep::print {entries} {
    foreach entry $entries {
        set line [format "%-32s %-4s %10.4g at %s" [dict get $entry figure] [dict get $entry end] \
            [dict get $entry value] [dict get $entry label]]
        if {[dict get $entry margin] ne ""} {
            append line [format ", %s %g, margin %+.4g  %s" [dict get $entry sense] [dict get $entry bound] \
                [dict get $entry margin] [dict get $entry shown]]
        }
        puts $line
    }
}

# the same entries as a reStructuredText table for the documents
proc ::cocmix::sweep::write_rst {path name digest entries} {
    set handle [open $path.new w]
    puts $handle ".. generated by cocmix sweep (cocmix/sweep.tcl) from $name, sha256 [string range $digest 0 11]"
    puts $handle ""
    puts $handle ".. list-table::"
    puts $handle "   :header-rows: 1"
    puts $handle ""
    foreach cell {figure end "worst value" point bound margin verdict} {
        puts $handle "   [expr {$cell eq "figure" ? "*" : " "}] - $cell"
    }
    foreach entry $entries {
        set margin [dict get $entry margin]
        set bound ""
        if {$margin ne ""} {
            set bound "[dict get $entry sense] [dict get $entry bound]"
            set margin [format %+.4g $margin]
        }
        set cells [list [dict get $entry figure] [dict get $entry end] [format %.4g [dict get $entry value]] \
            [dict get $entry label] $bound $margin [dict get $entry shown]]
        set first 1
        foreach cell $cells {
            puts $handle "   [expr {$first ? "*" : " "}] - $cell"
            set first 0
        }
    }
    close $handle
    file rename -force $path.new $path
}
