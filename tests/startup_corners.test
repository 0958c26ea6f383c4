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

foreach {number config limits} {
    1 mixer_sky130.toml mixer_sky130.limits.toml
    2 mixer_sg13g2.toml mixer_sg13g2.limits.toml
} {
    test startup-corners-$number "the reference of $config starts at every locked corner" -body {
        set results [dict create]
        foreach corner [lockedCorners [file join $::root signoff $limits]] {
            set output [exec signoff sim [file join $::root signoff $config] startup \
                --corner $corner --schematic 2>@1]
            dict set results $corner [::cocmix::figures::parse_sim $output startup $corner \
                $::cocmix::startup::figures]
        }
        set verdict [::cocmix::startup::judge $results $::cocmix::startup::low $::cocmix::startup::high]
        puts "start-up worst of $config: [dict get $verdict worst] over [dict size $results] corners"
        dict get $verdict pass
    } -result 1
}
