test lolift-hand-1 {terminated LO swing on a quad gate is the hand value within 5 %} -body {
    set output [exec signoff sim [file join $::root signoff mixer_sky130.toml] lolift \
        --corner tt --schematic 2>@1]
    set ::loliftFigures [::cocmix::figures::parse_sim $output lolift tt \
        {lo_gate_amp lo_gate_amp_open lift_mean lift_mean_open}]

    # -1.9 dBm from 100 ohm is 0.3594 V a side open-circuit; the termination's
    # 50 ohm a side, the 50 ohm source and 14.5 ohm of bond wire at 2.3 GHz leave
    # a gate 0.3594 * 50 / |100 + j14.5| = 0.1778 V, and about twice that opened
    ::cocmix::figures::within_percent [dict get $::loliftFigures lo_gate_amp] 0.1778 5
} -result 1

test lolift-hand-2 {the opened termination is a factor of 2 away and fails the same comparison} -body {
    ::cocmix::figures::within_percent [dict get $::loliftFigures lo_gate_amp_open] 0.1778 5
} -result 0

test lolift-hand-3 {opening the termination raises the lift of the common source} -body {
    expr {[dict get $::loliftFigures lift_mean_open] > [dict get $::loliftFigures lift_mean]}
} -result 1
