namespace eval ::cocmix::figures {}

# ngspice print lines
proc ::cocmix::figures::parse_print {text wanted} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]} {
            continue
        }
        if {$name ni $wanted} {
            continue
        }
        set value [string trim $rest]
        if {![::cocmix::figures::finite $value]} {
            error "figure $name has no number: '$line'"
        }
        if {[dict exists $figures $name]} {
            error "figure $name is printed twice"
        }
        dict set figures $name $value
    }
    return [::cocmix::figures::require $figures $wanted "from the simulator output"]
}

# one signoff sim line
proc ::cocmix::figures::parse_sim {text bench corner wanted} {
    set found 0
    foreach line [split $text \n] {
        if {[string match "$bench $corner: *" $line]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "no result line for $bench at $corner"
    }
    set figures [dict create]
    set body [string range $line [string length "$bench $corner: "] end]
    foreach pair [split $body ,] {
        set pair [string trim $pair]
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $pair -> name value]
                || ![::cocmix::figures::finite $value]} {
            error "garbled figure '$pair' for $bench at $corner"
        }
        dict set figures $name $value
    }
    return [::cocmix::figures::require $figures $wanted "for $bench at $corner"]
}

# lower-bound bandwidths
proc ::cocmix::figures::bandwidth {text bench name} {
    set value [dict get [::cocmix::figures::parse_print $text [list $name]] $name]
    set pattern "^$bench: $name is a lower bound\\M.* up to (\\S+) MHz\$"
    set lines [regexp -all -inline -line $pattern $text]
    set mentions [regexp -all -line "^$bench: $name is a lower bound" $text]
    if {$mentions != [llength $lines] / 2 || $mentions > 1} {
        error "garbled lower-bound line for $name: [lindex [regexp -all -inline -line "^$bench: $name is a lower bound.*\$" $text] 0]"
    }
    if {$mentions == 0} {
        return [dict create value $value bound 0]
    }
    set top [lindex $lines 1]
    if {![::cocmix::figures::finite $top] || abs($top - $value) > 1e-6 * abs($top)} {
        error "$name = $value, but its lower-bound line says up to $top MHz"
    }
    dict create value $value bound 1
}

proc ::cocmix::figures::require {figures wanted where} {
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            error "figure $name is missing $where"
        }
    }
    return $figures
}

proc ::cocmix::figures::finite {value} {
    expr {[string is double -strict $value]
          && ![string match -nocase *nan* $value]
          && ![string match -nocase *inf* $value]}
}

proc ::cocmix::figures::within_db {measured expected tolerance} {
    expr {abs($measured - $expected) <= $tolerance}
}

proc ::cocmix::figures::within_percent {measured expected percent} {
    if {$expected == 0} {
        error "no relative tolerance about zero"
    }
    expr {abs($measured - $expected) <= abs($expected) * $percent / 100.0}
}

# open-circuit amplitude a side
proc ::cocmix::figures::side_amplitude {dbm} {
    expr {sqrt(8 * 100 * 1e-3 * pow(10, $dbm / 10.0)) / 2}
}
