package require cmdline
package require sha256

namespace eval ::cocmix::spec {
    # keys and their inner keys
    variable keys {
        kit {}
        supply {nominal tolerance}
        temperatures {min max}
        rf_hz {}
        lo_hz {}
        if_hz {}
        rf_dbm {}
        lo_dbm {}
        limits {}
    }

    # physical ranges
    variable ranges {
        {supply nominal}   V   0.5  5     closed
        {supply tolerance} {}  0    0.3   closed
        {temperatures min} C   -55  175   closed
        {temperatures max} C   -55  175   closed
        rf_hz              Hz  0    100e9 open
        lo_hz              Hz  0    100e9 open
        if_hz              Hz  0    100e9 open
        rf_dbm             dBm -120 10    closed
        lo_dbm             dBm -40  20    closed
    }

    variable limitKeys {min max unit stretch samples}

    variable ifTolerance 1.0
}

proc ::cocmix::spec::main {root arguments} {
    if {[llength $arguments] != 1} {
        error "usage: cocmix spec SPEC"
    }
    puts [::cocmix::spec::show [::cocmix::spec::load $root [lindex $arguments 0]]]
}

# The file is sourced inside apply, so that it sees no variable of the caller.
proc ::cocmix::spec::load {root path} {
    set file [file normalize $path]
    if {![file isfile $file]} {
        error "$path: no such spec file"
    }
    if {[catch {apply [list {} [list source $file]]} spec options]} {
        set where ""
        if {[regexp {\(file "[^"]*" line (\d+)\)} [dict get $options -errorinfo] -> line]} {
            set where " at line $line"
        }
        error "$path: the spec fails when sourced$where: $spec"
    }
    if {[catch {dict size $spec} size] || $size == 0} {
        error "$path: the spec does not return a dict"
    }
    if {[catch {::cocmix::spec::check $root $spec} message]} {
        error "$path: $message"
    }
    return $spec
}

proc ::cocmix::spec::check {root spec} {
    variable keys
    variable ranges
    variable ifTolerance

    # spec keys
    ::cocmix::spec::require_keys $spec {} [dict keys $keys]
    dict for {key inner} $keys {
        if {[llength $inner]} {
            ::cocmix::spec::require_keys [dict get $spec $key] $key $inner
        }
    }

    # kit on this machine
    if {[catch {::cocmix::kit::load $root [dict get $spec kit]} message]} {
        error "key 'kit': $message"
    }

    # numbers and ranges
    foreach {key unit low high ends} $ranges {
        set value [dict get $spec {*}$key]
        if {![::cocmix::figures::finite $value]} {
            error "key '$key' is not a number: '$value'"
        }
        if {$ends eq "open"} {
            if {$value <= $low || $value >= $high} {
                error "key '$key' is [::cocmix::spec::quantity $value $unit],\
                    it must be above $low and below [::cocmix::spec::quantity $high $unit]"
            }
        } elseif {$value < $low || $value > $high} {
            error "key '$key' is [::cocmix::spec::quantity $value $unit],\
                it must be from $low to [::cocmix::spec::quantity $high $unit]"
        }
    }

    # temperature order
    set coldest [dict get $spec temperatures min]
    set hottest [dict get $spec temperatures max]
    if {$coldest >= $hottest} {
        error "key 'temperatures' has min $coldest C, which is not below max $hottest C"
    }

    # intermediate frequency
    set rfHz [dict get $spec rf_hz]
    set loHz [dict get $spec lo_hz]
    set ifHz [dict get $spec if_hz]
    if {abs($ifHz - ($rfHz - $loHz)) > $ifTolerance} {
        error "key 'if_hz' is $ifHz Hz, but rf_hz - lo_hz is [expr {$rfHz - $loHz}] Hz"
    }

    ::cocmix::spec::check_limits [dict get $spec limits]
    return $spec
}

proc ::cocmix::spec::require_keys {value parent wanted} {
    set where [expr {$parent eq "" ? "the spec" : "key '$parent'"}]
    if {[catch {dict size $value} size] || $size == 0} {
        error "$where is not a dict of [join $wanted {, }]"
    }
    foreach key [dict keys $value] {
        if {$key ni $wanted} {
            error "key '[string trim "$parent $key"]' is not a spec key"
        }
    }
    foreach key $wanted {
        if {![dict exists $value $key]} {
            error "key '[string trim "$parent $key"]' is missing"
        }
    }
}

proc ::cocmix::spec::check_limits {limits} {
    variable limitKeys
    if {[catch {dict size $limits} size] || $size == 0} {
        error "key 'limits' holds no limit row"
    }
    dict for {name row} $limits {
        set key "limits $name"
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "key 'limits' has a row named '$name', which is not a row name"
        }
        if {[catch {dict size $row} size] || $size == 0} {
            error "key '$key' is not a dict of [join $limitKeys {, }]"
        }
        foreach field [dict keys $row] {
            if {$field ni $limitKeys} {
                error "key '$key $field' is not a limit key"
            }
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "key '$key' has neither min nor max"
        }
        foreach bound {min max} {
            if {[dict exists $row $bound]
                    && ![::cocmix::figures::finite [dict get $row $bound]]} {
                error "key '$key $bound' is not a number: '[dict get $row $bound]'"
            }
        }
        if {[dict exists $row min] && [dict exists $row max]
                && [dict get $row min] > [dict get $row max]} {
            error "key '$key' has min [dict get $row min] above max [dict get $row max]"
        }
        if {![dict exists $row unit] || [dict get $row unit] eq ""} {
            error "key '$key unit' is missing"
        }
        if {[dict exists $row stretch] && ![string is boolean -strict [dict get $row stretch]]} {
            error "key '$key stretch' is not true or false: '[dict get $row stretch]'"
        }
        if {[dict exists $row samples]} {
            set samples [dict get $row samples]
            if {![string is integer -strict $samples] || $samples < 1} {
                error "key '$key samples' is not a positive whole number: '$samples'"
            }
        }
    }
}

# a command's leading name (SPEC or KIT) and its options as a dict
proc ::cocmix::spec::arguments {arguments options usage} {
    set name [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
    if {$name eq "" || [string index $name 0] eq "-"} {
        error "usage: $usage"
    }
    if {[catch {::cmdline::getoptions arguments $options $usage} parsed]} {
        error $parsed
    }
    if {[llength $arguments]} {
        error "usage: $usage"
    }
    list $name $parsed
}

# the checked spec, its path inside the project and its kit
proc ::cocmix::spec::load_with_kit {root path} {
    set spec [::cocmix::spec::load $root $path]
    list $spec [::cocmix::spec::relative $root $path] [::cocmix::kit::load $root [dict get $spec kit]]
}

# Paths inside the project are given relative to it, so that a title line does
# not depend on the folder a command was started from.
proc ::cocmix::spec::relative {root path} {
    set file [file normalize $path]
    set prefix [file normalize $root]/
    if {[string first $prefix $file] == 0} {
        return [string range $file [string length $prefix] end]
    }
    return $file
}

# sha256 of the printed spec
proc ::cocmix::spec::digest {spec} {
    ::sha2::sha256 -hex [::cocmix::spec::show $spec]
}

proc ::cocmix::spec::quantity {value unit} {
    string trim "$value $unit"
}

# line per key or row
proc ::cocmix::spec::show {spec} {
    set lines {}
    dict for {key value} $spec {
        if {$key ne "limits"} {
            lappend lines [list $key $value]
            continue
        }
        lappend lines "limits \{"
        dict for {name row} $value {
            lappend lines "    [list $name [list {*}$row]]"
        }
        lappend lines "\}"
    }
    join $lines \n
}
