namespace eval ::cocmix::startup {
    variable figures {startup_fast startup_slow supply_fast supply_slow}
    variable low 0.99
    variable high 1.01
}

# ratios to the powered point
proc ::cocmix::startup::judge {results low high} {
    variable figures
    if {[dict size $results] == 0} {
        error "no start-up result to judge"
    }
    set worst {}
    set distance -1.0
    set pass 1
    dict for {corner values} $results {
        foreach name $figures {
            if {![dict exists $values $name]} {
                error "start-up figure $name is missing at $corner"
            }
            set ratio [dict get $values $name]
            if {![::cocmix::figures::finite $ratio]} {
                error "start-up figure $name at $corner is not a number: $ratio"
            }
            if {$ratio < $low || $ratio > $high} {
                set pass 0
            }
            if {abs($ratio - 1.0) > $distance} {
                set distance [expr {abs($ratio - 1.0)}]
                set worst [list $corner $name $ratio]
            }
        }
    }
    return [dict create pass $pass worst $worst]
}
