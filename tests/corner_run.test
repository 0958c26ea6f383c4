source [file join $::root tools corner_run.tcl]

test corner-run-1 "the own run at ff, low resistors, -40 C and 1.98 V agrees with signoff sim at ff_cold_high" -body {
    set output [exec signoff sim [file join $::root signoff mixer_sky130.toml] conversion --corner ff_cold_high \
        --schematic --out [file join $::root build tests corner_run_signoff] 2>@1]
    set theirs [::cocmix::figures::parse_sim $output conversion ff_cold_high {gain_db supply_ma}]
    set lines [::corner_run::run $::root sky130A [file join $::root design sky130A gilbert_mixer.spice] \
        conversion ff low -40 1.98 [file join $::root build tests corner_run_own]]
    set ours [::cocmix::figures::parse_print [join $lines \n] {gain_db supply_ma}]
    puts "sky130A conversion at ff_cold_high: own $ours, signoff sim $theirs"
    list [::cocmix::figures::within_db [dict get $ours gain_db] [dict get $theirs gain_db] 0.01] \
        [::cocmix::figures::within_percent [dict get $ours supply_ma] [dict get $theirs supply_ma] 0.1]
} -result {1 1}

test corner-run-2 "a resistor corner that the kit does not have is refused before a run" -body {
    ::corner_run::run $::root sky130A [file join $::root design sky130A gilbert_mixer.spice] \
        conversion ff bcs 125 1.98 [file join $::root build tests corner_run_refused]
} -returnCodes error -result "kit sky130A has no res corner 'bcs'"

test corner-run-3 "a bench without an end mark is refused" -body {
    ::corner_run::run $::root sky130A [file join $::root design sky130A gilbert_mixer.spice] \
        ifband_frozen tt typ 27 1.8 [file join $::root build tests corner_run_refused]
} -returnCodes error -match glob -result "bench 'ifband_frozen' is not one of *"

test corner-run-4 "a temperature that is not a number is refused" -body {
    ::corner_run::run $::root sky130A [file join $::root design sky130A gilbert_mixer.spice] \
        conversion tt typ hot 1.8 [file join $::root build tests corner_run_refused]
} -returnCodes error -result "TEMP 'hot' is not a number"
