proc specFile {name} {
    file join $::root specs $name.tcl
}

proc caseFile {name} {
    file join $::root tests cases $name.tcl
}

proc sortedRows {rows} {
    dict map {name row} $rows {lsort -stride 2 $row}
}

proc canonical {spec} {
    dict set spec limits [dict map {name row} [dict get $spec limits] {list {*}$row}]
    list {*}$spec
}

set shipped [::cocmix::spec::load $::root [specFile sky130A]]

# shipped specs

foreach kitName {sky130A ihp-sg13g2} {
    test spec-shipped-$kitName {the shipped spec loads and its limits are the locked rows} -body {
        set spec [::cocmix::spec::load $::root [specFile $kitName]]
        set kit [::cocmix::kit::load $::root [dict get $spec kit]]
        set locked [::cocmix::kit::rows $kit]
        list [dict get $spec kit] [dict keys [dict get $spec limits]] \
            [expr {[sortedRows [dict get $spec limits]] eq [sortedRows $locked]}]
    } -result [list $kitName {conversion_gain iip3 p1db supply_current if_bandwidth lo_feedthrough noise_figure area} 1]
}

test spec-shipped-supply {each kit has its own nominal supply} -body {
    list [dict get [::cocmix::spec::load $::root [specFile sky130A]] supply nominal] \
        [dict get [::cocmix::spec::load $::root [specFile ihp-sg13g2]] supply nominal]
} -result {1.8 1.2}

# refused case files

foreach {case pattern} {
    spec_nokit               "*key 'kit'*nokit*"
    spec_missing_lo_hz       "*key 'lo_hz' is missing*"
    spec_missing_tolerance   "*key 'supply tolerance' is missing*"
    spec_unknown_key         "*key 'bandwidth_hz' is not a spec key*"
    spec_garbled_number      "*key 'rf_hz' is not a number*"
    spec_supply_range        "*key 'supply nominal' is 18 V*"
    spec_temperature_order   "*key 'temperatures' has min 125*"
    spec_if_mismatch         "*key 'if_hz'*rf_hz - lo_hz*"
    spec_limit_without_bound "*key 'limits iip3' has neither min nor max*"
    spec_limit_garbled       "*key 'limits p1db min' is not a number*"
    spec_not_a_dict          "*does not return a dict*"
    spec_source_error        "*fails when sourced*gain*"
    spec_lo_under_if         "*key 'if_hz' is 100 MHz, not under the LO of 50 MHz*"
    spec_strong_rf           "*key 'rf_dbm' is 4 dBm, which leaves no coarse step*"
    spec_long_window         "*keys 'rf_hz', 'lo_hz', 'if_hz'*window of 1000 us, longer than 1 us*"
    spec_tone_grid           "*keys 'rf_hz', 'lo_hz', 'if_hz'*common divisor of 3 Hz*"
    spec_half_hertz          "*key 'rf_hz' is 2400000000.5 Hz, which is not on a 1 Hz grid*"
    spec_no_p1db             "*key 'limits p1db' is missing*"
    spec_high_supply_sky130  "*key 'supply nominal' is 2.0 V*high supply*2.2 V, above 1.98 V*1.95 V (SkyWater SKY130*"
    spec_high_supply_sg13g2  "*key 'supply nominal' is 1.5 V*high supply*1.65 V, above 1.5 V*"
    spec_current_in_amperes  "*key 'limits supply_current unit' is 'A', but the row supply_current is in mA*"
    spec_iip3_in_db          "*key 'limits iip3 unit' is 'dB', but the row iip3 is in dBm*"
    spec_unknown_row         "*row 'image_rejection', which is not a row of the specification*"
    spec_key_twice           "*fails when sourced at line 10: key 'rf_dbm' is given twice*"
    spec_inner_key_twice     "*key 'supply nominal' is given twice*"
    spec_row_twice           "*key 'limits iip3' is given twice*"
    spec_odd_words           "*fails when sourced at line 8: key 'rf_dbm' has no value*"
    spec_exit                "*fails when sourced at line 2: a spec may not call exit*"
} {
    test spec-case-$case "tests/cases/$case.tcl is refused" -body {
        ::cocmix::spec::load $::root [caseFile $case]
    } -returnCodes error -match glob -result $pattern
}

test spec-scope-1 {a spec sees no variable of the caller} -setup {
    set gain 2.0
} -body {
    ::cocmix::spec::load $::root [caseFile spec_source_error]
} -cleanup {
    unset gain
} -returnCodes error -match glob -result "*can't read \"gain\"*"

test spec-safe-1 {a spec may read names with file but not touch files} -body {
    set folder [file join $::root build tests spec_safe]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder spec_delete.tcl]
    set handle [open $path w]
    puts $handle "file delete [file join $folder victim]"
    close $handle
    set handle [open [file join $folder victim] w]
    close $handle
    list [catch {::cocmix::spec::load $::root $path} message] \
        [string match "*may use file only on names*not file delete*" $message] \
        [file exists [file join $folder victim]]
} -result {1 1 1}

test spec-safe-2 {a spec given as a list with a key twice is refused} -body {
    ::cocmix::spec::check $::root [concat $::shipped [list rf_dbm -20]]
} -returnCodes error -match glob -result "*key 'rf_dbm' is given twice*"

test spec-file-1 {a missing spec file is refused} -body {
    ::cocmix::spec::load $::root [caseFile spec_absent]
} -returnCodes error -match glob -result "*no such spec file*"

# ranges, past and inside

# an inside value of a frequency or temperature moves the keys tied to it, so
# that only the key under test sits near its end
proc insideSpec {key value} {
    set spec $::shipped
    dict set spec {*}$key $value
    switch -- $key {
        rf_hz {
            dict set spec lo_hz [expr {$value / 2.0}]
            dict set spec if_hz [expr {$value - $value / 2.0}]
        }
        lo_hz {
            set rfHz [expr {($value + 100e9) / 2.0}]
            dict set spec rf_hz $rfHz
            dict set spec if_hz [expr {$rfHz - $value}]
        }
        if_hz {
            set loHz [expr {(100e9 - $value) / 2.0}]
            dict set spec lo_hz $loHz
            dict set spec rf_hz [expr {$value + $loHz}]
        }
        {temperatures min} {
            if {[dict get $spec temperatures max] <= $value} {
                dict set spec temperatures max 175
            }
        }
        {temperatures max} {
            if {[dict get $spec temperatures min] >= $value} {
                dict set spec temperatures min -55
            }
        }
    }
    return $spec
}

foreach {key unit low high ends} $::cocmix::spec::ranges {
    set step [expr {($high - $low) * 1e-6}]
    set label [join $key _]
    foreach {end bound outward} [list low $low -1 high $high 1] {
        set past [expr {$bound + $outward * $step}]
        set inside [expr {$bound - $outward * $step}]

        test spec-range-$label-$end-past "$key just past its $end end is refused" -body {
            set spec $::shipped
            dict set spec {*}$key $past
            ::cocmix::spec::check $::root $spec
        } -returnCodes error -match glob -result "*key '$key' is*"

        test spec-range-$label-$end-inside "$key just inside its $end end is accepted" -body {
            ::cocmix::spec::check_ranges [insideSpec $key $inside]
            dict get [insideSpec $key $inside] {*}$key
        } -result $inside
    }
}

test spec-range-open-1 {a frequency of exactly 0 Hz is refused} -body {
    ::cocmix::spec::check $::root [dict replace $shipped lo_hz 0]
} -returnCodes error -match glob -result "*key 'lo_hz' is 0 Hz*"

test spec-range-closed-1 {a supply of exactly 0.5 V passes the range} -body {
    ::cocmix::spec::check_ranges [dict replace $shipped supply {nominal 0.5 tolerance 0.1}]
} -result {}

# high supply against rating
proc supplyVerdict {kitName nominal} {
    set spec [::cocmix::spec::load $::root [specFile $kitName]]
    dict set spec supply nominal $nominal
    expr {![catch {::cocmix::spec::check $::root $spec}]}
}

test spec-supply-1 {SKY130: a high supply 1 mV over the locked 1.98 V is refused, 1 mV under is accepted} -body {
    list [supplyVerdict sky130A [expr {1.981 / 1.1}]] [supplyVerdict sky130A [expr {1.979 / 1.1}]]
} -result {0 1}

test spec-supply-2 {SG13G2: a high supply 1 mV over the rated 1.5 V is refused, 1 mV under is accepted} -body {
    list [supplyVerdict ihp-sg13g2 [expr {1.501 / 1.1}]] [supplyVerdict ihp-sg13g2 [expr {1.499 / 1.1}]]
} -result {0 1}

test spec-supply-3 {a kit file without its supply rating is refused} -body {
    set kit [dict remove [::cocmix::kit::load $::root sky130A] supply_rating]
    ::cocmix::spec::check_supply $kit $::shipped
} -returnCodes error -match glob -result "*gives no supply_rating*"

test spec-rows-1 {the rows read from the locked limits carry their units} -body {
    dict map {name row} [::cocmix::kit::rows [::cocmix::kit::load $::root ihp-sg13g2]] {dict get $row unit}
} -result {conversion_gain dB iip3 dBm p1db dBm supply_current mA if_bandwidth MHz lo_feedthrough dBm noise_figure dB area um2}

test spec-rows-2 {a spec without the conversion gain minimum is refused with the key named} -body {
    set spec $::shipped
    dict set spec limits conversion_gain {max 10 unit dB}
    ::cocmix::spec::check $::root $spec
} -returnCodes error -match glob -result "*key 'limits conversion_gain min' is missing*"

test spec-if-1 {an IF 1 Hz off RF minus LO passes the IF rule, 2 Hz is refused} -body {
    list [catch {::cocmix::spec::check_ranges [dict replace $shipped if_hz 100000001]}] \
        [catch {::cocmix::spec::check_ranges [dict replace $shipped if_hz 100000002]} message] $message
} -result {0 1 {key 'if_hz' is 100000002 Hz, but rf_hz - lo_hz is 100000000 Hz}}

# spec command

set tclsh [info nameofexecutable]
set here [pwd]

test spec-command-1 {cocmix spec prints the checked dict and exits 0} -setup {
    cd $::root
} -body {
    set printed [exec $tclsh bin/cocmix spec specs/sky130A.tcl]
    expr {[canonical $printed] eq [canonical $shipped]}
} -cleanup {
    cd $here
} -result 1

test spec-command-2 {a kit not on this machine exits 1 and names kit on stderr} -setup {
    cd $::root
    lassign [chan pipe] reader writer
} -body {
    set status [catch {exec $tclsh bin/cocmix spec tests/cases/spec_nokit.tcl 2>@ $writer} output options]
    close $writer
    set message [read $reader]
    list $status [lindex [dict get $options -errorcode] end] $output \
        [string match "cocmix: *key 'kit'*nokit*" $message]
} -cleanup {
    catch {close $writer}
    close $reader
    cd $here
} -result {1 1 {child process exited abnormally} 1}

test spec-command-3 {a refused spec leaves no file in the working folder} -setup {
    set folder [file join $::root build tests spec_refusal]
    file delete -force $folder
    file mkdir $folder
    cd $folder
} -body {
    foreach case {spec_nokit spec_if_mismatch spec_not_a_dict} {
        catch {exec $tclsh [file join $::root bin cocmix] spec [caseFile $case]}
    }
    glob -nocomplain -directory $folder *
} -cleanup {
    cd $here
    file delete -force $folder
} -result {}
