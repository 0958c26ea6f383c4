# The bias reference must reach its operating point from an unpowered state at
# every locked corner, for a fast and a slow supply ramp.

proc lockedCorners {limits} {
    set handle [open $limits]
    set text [read $handle]
    close $handle
    set corners {}
    foreach {-> name} [regexp -all -inline {\[\[corner\]\]\s*\nname\s*=\s*"([^"]+)"} $text] {
        lappend corners $name
    }
    if {[llength $corners] == 0} {
        error "no corner in $limits"
    }
    return $corners
}

test startup-corners-1 {the sky130 reference starts at every locked corner} -body {
    set results [dict create]
    foreach corner [lockedCorners [file join $::root signoff mixer_sky130.limits.toml]] {
        set output [exec signoff sim [file join $::root signoff mixer_sky130.toml] startup \
            --corner $corner --schematic 2>@1]
        dict set results $corner [::cocmix::figures::parse_sim $output startup $corner \
            $::cocmix::startup::figures]
    }
    set verdict [::cocmix::startup::judge $results $::cocmix::startup::low $::cocmix::startup::high]
    puts "start-up worst: [dict get $verdict worst] over [dict size $results] corners"
    dict get $verdict pass
} -result 1
