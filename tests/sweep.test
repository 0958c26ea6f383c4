set ::sweepKit [::cocmix::kit::load $::root sky130A]
set ::sweepSpec [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]]
set ::sweepLimits [dict get $::sweepSpec limits]

proc sweepRow {figure value {process tt} {temp 27}} {
    dict create process $process res typ supply nominal vdd 1.8 temp $temp figure $figure value $value
}

proc worstOf {rows figure end} {
    foreach verdict [dict get [::cocmix::sweep::summary $rows $::sweepLimits] verdicts] {
        if {[dict get $verdict figure] eq $figure && [dict get $verdict end] eq $end} {
            return [list [dict get $verdict value] [dict get $verdict point process]]
        }
    }
    error "no worst $end of $figure"
}

proc sweepCsv {name lines} {
    file mkdir [file join $::root build tests]
    set path [file join $::root build tests $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# points

test sweep-points-1 {135 points a kit: five processes, three resistor corners, three supplies, three temperatures} -body {
    lmap name {sky130A ihp-sg13g2} {
        set kit [::cocmix::kit::load $::root $name]
        set spec [::cocmix::spec::load $::root [file join $::root specs $name.tcl]]
        set points [::cocmix::sweep::points $kit $spec]
        list [llength $points] [lsort -unique [lmap point $points {dict get $point process}]] \
            [lsort -unique [lmap point $points {dict get $point res}]] \
            [lsort -unique -real [lmap point $points {dict get $point vdd}]] \
            [lsort -unique -real [lmap point $points {dict get $point temp}]]
    }
} -result {{135 {ff fs sf ss tt} {high low typ} {1.62 1.8 1.98} {-40 27 125}} {135 {ff fs sf ss tt} {bcs typ wcs} {1.08 1.2 1.32} {-40 27 125}}}

test sweep-crossings-1 {the crossings: slow and cold, fast and hot at the low supply, both resistor ends with the fast and slow process} -body {
    lmap point [::cocmix::sweep::crossings $::sweepKit $::sweepSpec] {::cocmix::sweep::point_name $point}
} -result {ss_typ_low_m40 ss_low_nominal_27 ss_high_nominal_27 ff_typ_low_125 ff_low_nominal_27 ff_high_nominal_27}

# the worst point

test sweep-worst-1 {the lowest gain is picked whichever order the points come in} -body {
    list [worstOf [list [sweepRow gain_db 3.0 ss] [sweepRow gain_db 1.0 ff]] gain_db low] \
        [worstOf [list [sweepRow gain_db 1.0 ff] [sweepRow gain_db 3.0 ss]] gain_db low]
} -result {{1.0 ff} {1.0 ff}}

test sweep-worst-2 {the highest gain and the highest current are picked whichever order they come in} -body {
    list [worstOf [list [sweepRow gain_db 3.0 ss] [sweepRow gain_db 1.0 ff]] gain_db high] \
        [worstOf [list [sweepRow supply_ma 9.0 ss] [sweepRow supply_ma 12.0 ff]] supply_ma high] \
        [worstOf [list [sweepRow supply_ma 12.0 ff] [sweepRow supply_ma 9.0 ss]] supply_ma high]
} -result {{3.0 ss} {12.0 ff} {12.0 ff}}

test sweep-worst-3 {the lowest margin of a region rule is picked whichever order the points come in} -body {
    list [worstOf [list [sweepRow "region XM5 triode_mean" 0.02 tt] [sweepRow "region XM5 triode_mean" -0.01 ff]] "region XM5 triode_mean" low] \
        [worstOf [list [sweepRow "region XM5 triode_mean" -0.01 ff] [sweepRow "region XM5 triode_mean" 0.02 tt]] "region XM5 triode_mean" low]
} -result {{-0.01 ff} {-0.01 ff}}

proc marginOf {rows figure end} {
    foreach verdict [dict get [::cocmix::sweep::summary $rows $::sweepLimits] verdicts] {
        if {[dict get $verdict figure] eq $figure && [dict get $verdict end] eq $end} {
            return [expr {[dict get $verdict margin] >= 0 ? "met" : "miss"}]
        }
    }
}

test sweep-limit-1 {a gain 0.01 dB under the -4 dB row misses, 0.01 dB over it is met} -body {
    list [marginOf [list [sweepRow gain_db -4.01]] gain_db low] [marginOf [list [sweepRow gain_db -3.99]] gain_db low]
} -result {miss met}

test sweep-limit-2 {a current 0.01 mA over the 16 mA row misses, 0.01 mA under it is met} -body {
    list [marginOf [list [sweepRow supply_ma 16.01]] supply_ma high] [marginOf [list [sweepRow supply_ma 15.99]] supply_ma high]
} -result {miss met}

test sweep-limit-3 {a region margin of -0.1 mV misses, +0.1 mV is met, and a start-up flag of 0 misses} -body {
    list [marginOf [list [sweepRow "region XM10 saturation_trough" -0.0001]] "region XM10 saturation_trough" low] \
        [marginOf [list [sweepRow "region XM10 saturation_trough" 0.0001]] "region XM10 saturation_trough" low] \
        [marginOf [list [sweepRow startup_slow 0]] startup_slow low] \
        [marginOf [list [sweepRow startup_slow 1]] startup_slow low]
} -result {miss met miss met}

test sweep-limit-4 {a figure with no bound fails} -body {
    ::cocmix::sweep::summary [list [sweepRow if_dbm -20]] $::sweepLimits
} -returnCodes error -match glob -result "*no bound for the figure if_dbm*"

# failed runs

test sweep-failed-1 {a run that failed is a failed point, never a missing one} -body {
    set runs [list [dict create point [sweepRow x 0] bench conversion] [dict create point [sweepRow x 0 ss] bench conversion]]
    set outputs [dict create 0 {ok "gain_db = 3.0\nsupply_ma = 9.7\n"} 1 {failed "ngspice failed in somewhere"}]
    set rows [::cocmix::sweep::rows $::sweepKit {} $runs $outputs]
    set summary [::cocmix::sweep::summary $rows $::sweepLimits]
    list [lmap row $rows {list [dict get $row process] [dict get $row figure] [dict get $row value]}] [dict get $summary failed]
} -result {{{tt gain_db 3.0} {tt supply_ma 9.7} {ss conversion failed}} {{conversion at ss_typ_nominal_27}}}

test sweep-failed-2 {a run that printed no figure is a failed point} -body {
    set runs [list [dict create point [sweepRow x 0] bench conversion]]
    set rows [::cocmix::sweep::rows $::sweepKit {} $runs [dict create 0 {ok "gain_db = 3.0\n"}]]
    lmap row $rows {dict get $row value}
} -result failed

test sweep-pool-1 {the pool keeps the output of a run that prints its mark and fails one that does not} -body {
    set folder [file join $::root build tests sweep_pool]
    file delete -force $folder
    set good "title\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"gain_db = 3.0\"\n.endc\n.end\n"
    set bad "title\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"nothing\"\n.endc\n.end\n"
    set runs [list \
        [dict create point [sweepRow x 0] folder [file join $folder good] deck $good mark "gain_db ="] \
        [dict create point [sweepRow x 0 ss 125] folder [file join $folder bad] deck $bad mark "gain_db ="]]
    set outputs [::cocmix::sweep::pool $::sweepKit $runs [file join $::root design sky130A gilbert_mixer.spice] 2]
    list [lindex [dict get $outputs 0] 0] [lindex [dict get $outputs 1] 0]
} -result {ok failed}

# the table

test sweep-csv-1 {the table is read back row by row} -body {
    set path [sweepCsv sweep_good.csv [list "# generated" [join $::cocmix::sweep::columns ,] \
        "tt,typ,nominal,1.8,27,gain_db,3.48" "ss,low,low,1.62,125,conversion,failed"]]
    lmap row [::cocmix::sweep::read_csv $path] {dict get $row value}
} -result {3.48 failed}

test sweep-csv-2 {a line with a field missing fails} -body {
    set path [sweepCsv sweep_short.csv [list "# generated" [join $::cocmix::sweep::columns ,] "tt,typ,nominal,1.8,27,gain_db"]]
    ::cocmix::sweep::read_csv $path
} -returnCodes error -match glob -result "*line 3 has 6 fields, not 7*"

test sweep-csv-3 {a value that is not a number fails} -body {
    set path [sweepCsv sweep_word.csv [list "# generated" [join $::cocmix::sweep::columns ,] "tt,typ,nominal,1.8,27,gain_db,high"]]
    ::cocmix::sweep::read_csv $path
} -returnCodes error -match glob -result "*line 3 has no number*"

test sweep-csv-4 {a missing table, a table without its header and an empty table fail} -body {
    set missing [catch {::cocmix::sweep::read_csv [file join $::root build tests no_such_sweep.csv]} one]
    set headless [catch {::cocmix::sweep::read_csv [sweepCsv sweep_headless.csv [list "# generated" "tt,typ,nominal,1.8,27,gain_db,3.48"]]} two]
    set empty [catch {::cocmix::sweep::read_csv [sweepCsv sweep_empty.csv [list "# generated" [join $::cocmix::sweep::columns ,]]]} three]
    list $missing [string match "*is missing*" $one] $headless [string match "*no header line*" $two] \
        $empty [string match "*holds no row*" $three]
} -result {1 1 1 1 1 1}

# verdicts against the list

test sweep-listed-1 {a miss is excused only by its own key, and a listed figure that is met is a fault of the list} -body {
    set rows [list [sweepRow gain_db -4.5] [sweepRow "region XM5 triode_mean" -0.02] [sweepRow supply_ma 9.0]]
    set summary [::cocmix::sweep::summary $rows $::sweepLimits]
    set listed {cocmix:sweep:sky130A:XM5:triode_mean cocmix:sweep:sky130A:supply_ma}
    ::cocmix::sweep::unlisted [::cocmix::sweep::entries $::sweepKit $summary $listed] $listed
} -result {cocmix:sweep:sky130A:gain_db {cocmix:sweep:sky130A:supply_ma (listed, but met)}}
