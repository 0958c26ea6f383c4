proc sizesPath {} {
    file join $::root build sky130A sizes.tcl
}

# the trial sizes are copied onto the shipped path, as a hand copy would, so
# that it holds sizes made from another spec until it is put back
proc withTrialSizes {script} {
    set saved [sizesPath].saved
    file copy -force [sizesPath] $saved
    try {
        set kit [::cocmix::kit::load $::root sky130A]
        set shipped [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]]
        set design [dict get [::cocmix::size::read $kit $shipped specs/sky130A.tcl] design]
        set trial [::cocmix::spec::load $::root [file join $::root tests cases spec_trial_level.tcl]]
        set trialPath [::cocmix::size::write $kit $trial tests/cases/spec_trial_level.tcl $design]
        file copy -force $trialPath [sizesPath]
        uplevel 1 $script
    } finally {
        file rename -force $saved [sizesPath]
    }
}
