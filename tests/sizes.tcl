proc sizesPath {} {
    file join $::root build sky130A sizes.tcl
}

# the shipped sizes are put back after each run on trial sizes
proc withTrialSizes {script} {
    set saved [sizesPath].saved
    file copy -force [sizesPath] $saved
    try {
        set kit [::cocmix::kit::load $::root sky130A]
        set shipped [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]]
        set design [dict get [::cocmix::size::read $kit $shipped specs/sky130A.tcl] design]
        set trial [::cocmix::spec::load $::root [file join $::root tests cases spec_trial_level.tcl]]
        ::cocmix::size::write $kit $trial tests/cases/spec_trial_level.tcl $design
        uplevel 1 $script
    } finally {
        file rename -force $saved [sizesPath]
    }
}
