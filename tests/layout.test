source [file join $::root tests sizes.tcl]

proc magicLayout {} {
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc \
        [file join $::root layout sky130A gilbert_core.tcl] < /dev/null 2>@1} output]
    list $status $output
}

test layout-other-1 {the layout script refuses sizes made from another spec and writes no GDS} -body {
    set gds [file join $::root build sky130A gilbert_core.gds]
    set before [expr {[file exists $gds] ? [file mtime $gds] : 0}]
    after 1100
    withTrialSizes {
        lassign [magicLayout] status output
    }
    set after [expr {[file exists $gds] ? [file mtime $gds] : 0}]
    list $status [string match "*gilbert_core: *made from tests/cases/spec_trial_level.tcl*not from specs/sky130A.tcl*" $output] \
        [expr {$after == $before}]
} -result {1 1 1}
