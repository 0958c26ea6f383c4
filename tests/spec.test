proc specFile {name} {
    file join $::root specs $name.tcl
}

proc caseFile {name} {
    file join $::root tests cases $name.tcl
}

# locked spec rows
proc lockedLimits {file} {
    set handle [open [file join $::root $file]]
    set lines [split [read $handle] \n]
    close $handle
    set rows [dict create]
    set row {}
    set inSpec 0
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inSpec} {
                dict set rows [dict get $row name] [dict remove $row name figure about]
            }
            set inSpec [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {$inSpec && [regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            dict set row $key [string trim $value {"}]
        }
    }
    return $rows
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
        set locked [lockedLimits [dict get $kit limits]]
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

test spec-file-1 {a missing spec file is refused} -body {
    ::cocmix::spec::load $::root [caseFile spec_absent]
} -returnCodes error -match glob -result "*no such spec file*"

# ranges, past and inside

# An inside value of a frequency or temperature moves the keys tied to it, so
# that only the key under test sits near its end.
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
            dict get [::cocmix::spec::check $::root [insideSpec $key $inside]] {*}$key
        } -result $inside
    }
}

test spec-range-open-1 {a frequency of exactly 0 Hz is refused} -body {
    ::cocmix::spec::check $::root [dict replace $shipped lo_hz 0]
} -returnCodes error -match glob -result "*key 'lo_hz' is 0 Hz*"

test spec-range-closed-1 {a supply of exactly 0.5 V is accepted} -body {
    dict get [::cocmix::spec::check $::root [dict replace $shipped supply {nominal 0.5 tolerance 0.1}]] supply
} -result {nominal 0.5 tolerance 0.1}

test spec-if-1 {an IF 1 Hz off RF minus LO is accepted, 2 Hz is refused} -body {
    set near [::cocmix::spec::check $::root [dict replace $shipped if_hz 100000001]]
    list [dict get $near if_hz] [catch {::cocmix::spec::check $::root [dict replace $shipped if_hz 100000002]}]
} -result {100000001 1}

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
