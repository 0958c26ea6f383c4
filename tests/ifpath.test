source [file join $::root tests standin.tcl]

set ::ifpathBench [file join $::root benches sky130A ifpath.sp]

proc ifpathFigures {name parameters} {
    ::cocmix::figures::parse_print [standinOutput $::ifpathBench ifpath_$name $parameters ifpath_standin.spice] \
        {gate_difference transimpedance_ohm core_bw_mhz path_bw_mhz gate_rise_db}
}

# |a + jb|^2 of complex pairs
proc magnitude2 {re im} {
    expr {$re * $re + $im * $im}
}

# the stand-in's IF node, R parallel C, and behind the followers the two 1 nH
# bond wires into 100 ohm
proc coreDb {r c hertz} {
    set omega [expr {2 * acos(-1) * $hertz}]
    expr {10 * log10($r * $r / (1 + ($omega * $r * $c) ** 2))}
}

proc pathDb {r c hertz} {
    set omega [expr {2 * acos(-1) * $hertz}]
    expr {[coreDb $r $c $hertz] + 10 * log10(1e4 / (1e4 + ($omega * 2e-9) ** 2))}
}

proc fallMhz {command} {
    set reference [{*}$command 100e6]
    set low 100e6
    set high 100e9
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$command $middle] - $reference > -3} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {$low / 1e6}
}

# source to gate a side: 50 ohm, the 1 uF block and 1 nH into the gate's
# capacitance parallel 10 kohm
proc gateDb {hertz gateC} {
    set omega [expr {2 * acos(-1) * $hertz}]
    set denominator [magnitude2 1e-4 [expr {$omega * $gateC}]]
    set gateRe [expr {1e-4 / $denominator}]
    set gateIm [expr {-$omega * $gateC / $denominator}]
    set seriesIm [expr {$omega * 1e-9 - 1 / ($omega * 1e-6)}]
    expr {10 * log10([magnitude2 $gateRe $gateIm] / [magnitude2 [expr {50 + $gateRe}] [expr {$seriesIm + $gateIm}]])}
}

test ifpath-hand-1 {the IF path's -3 dB points and transimpedance read their hand figures} -body {
    set figures [ifpathFigures hand {standin_r 500 standin_c 200e-15}]
    set core [fallMhz {coreDb 500 200e-15}]
    set path [fallMhz {pathDb 500 200e-15}]
    puts "ifpath stand-in: core [dict get $figures core_bw_mhz] MHz against [format %.1f $core],\
        load [dict get $figures path_bw_mhz] MHz against [format %.1f $path]"
    list [::cocmix::figures::within_percent [dict get $figures core_bw_mhz] $core 0.5] \
        [::cocmix::figures::within_percent [dict get $figures path_bw_mhz] $path 0.5] \
        [::cocmix::figures::within_percent [dict get $figures transimpedance_ohm] \
            [expr {pow(10, [pathDb 500 200e-15 100e6] / 20)}] 0.1]
} -result {1 1 1}

test ifpath-hand-2 {a doubled capacitance halves the bandwidth} -body {
    set figures [ifpathFigures doubled {standin_r 500 standin_c 400e-15}]
    ::cocmix::figures::within_percent [dict get $figures core_bw_mhz] [fallMhz {coreDb 500 400e-15}] 0.5
} -result 1

test ifpath-freeze-1 {the LO gates are held 0.359 V apart, the gate amplitude of -1.9 dBm} -body {
    set figures [ifpathFigures freeze {}]
    ::cocmix::figures::within_percent [dict get $figures gate_difference] [::cocmix::figures::side_amplitude -1.9] 0.1
} -result 1

test ifpath-gate-1 {the RF gates' rise to LO + path_bw_mhz reads the hand divider within 0.02 dB} -body {
    set figures [ifpathFigures gate {standin_gate_c 300e-15}]
    set top [expr {2.3e9 + 1e6 * [dict get $figures path_bw_mhz]}]
    set hand [expr {[gateDb $top 300e-15] - [gateDb 2.4e9 300e-15]}]
    puts "ifpath stand-in: gate rise [dict get $figures gate_rise_db] dB against [format %.4f $hand]"
    ::cocmix::figures::within_db [dict get $figures gate_rise_db] $hand 0.02
} -result 1
