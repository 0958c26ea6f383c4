source [file join $::root tests standin.tcl]

set ::ifbandBench [file join $::root benches sky130A ifband.sp]

proc ifbandOutput {name parameters} {
    standinOutput $::ifbandBench ifband_$name $parameters ifband_standin.spice
}

proc ifbandFigures {name parameters} {
    set output [ifbandOutput $name $parameters]
    dict merge [::cocmix::figures::parse_print $output {gain_ref_db floor_margin_db}] \
        [::cocmix::figures::bandwidth $output ifband bw_mhz]
}

# the stand-in's power gain is its RC pole times the two 1 nH IF bond wires
# into 100 ohm
proc standinGainDb {hertz pole} {
    set reactance [expr {2 * acos(-1) * $hertz * 2e-9}]
    expr {10 * log10(1.0 / (1 + ($hertz / $pole) ** 2) * 1e4 / (1e4 + $reactance ** 2))}
}

proc standinRelativeDb {hertz pole} {
    expr {[standinGainDb $hertz $pole] - [standinGainDb 100e6 $pole]}
}

# hand -3 dB crossing
proc handCrossingMhz {pole} {
    set low 100e6
    set high 100e9
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[standinRelativeDb $middle $pole] > -3} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {$low / 1e6}
}

proc poleFor {crossingMhz} {
    set low 100e6
    set high 100e9
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[handCrossingMhz $middle] < $crossingMhz} {
            set low $middle
        } else {
            set high $middle
        }
    }
    format %.10g $low
}

test ifband-plan-1 {the shipped spec gives tones from 25 MHz to 2225 MHz around the 100 MHz reference} -body {
    set plan [::cocmix::benches::ifband_plan [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]]]
    list [llength [dict get $plan tones]] [lmap tone [lrange [dict get $plan tones] 0 3] {format %.0f $tone}] \
        [format %.0f [dict get $plan top]] \
        [dict get $plan tone_dbm] [format %.1f [dict get $plan total_dbm]]
} -result {24 {25000000 100000000 125000000 225000000} 2225000000 -50 -36.2}

test ifband-plan-2 {an LO of 2.35 GHz, no multiple of the IF, moves the tones to whole multiples of the IF} -body {
    set plan [::cocmix::benches::ifband_plan [::cocmix::spec::load $::root [file join $::root tests cases spec_ism_centre.tcl]]]
    list [lmap tone [lrange [dict get $plan tones] 0 3] {format %.0f $tone}] [format %.0f [dict get $plan top]] \
        [lmap bin [dict get $plan floors] {format %.0f $bin}]
} -result {{25000000 100000000 200000000 300000000} 2300000000 {75000000 2275000000}}

test ifband-plan-4 {a tone whose image about twice the LO lands on another tone is refused} -body {
    ::cocmix::benches::ifband_products 2.3e9 {25e6 100e6 2275e6} {25e6 100e6 2275e6}
} -returnCodes error -match glob -result "*2.325 GHz RF, which mixes with LO harmonic 2 to 2.275 GHz, onto the IF bin at 2.275 GHz*"

test ifband-plan-5 {a tone whose image lands on a floor bin is refused, and on no bin is passed} -body {
    list [catch {::cocmix::benches::ifband_products 2.3e9 {25e6} {2275e6}}] \
        [catch {::cocmix::benches::ifband_products 2.3e9 {25e6} {2250e6}}]
} -result {1 0}

test ifband-plan-3 {tones 20 dB under an RF level of -10 dBm are lowered to keep their sum 20 dB under the p1db min} -body {
    set spec [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]]
    dict set spec rf_dbm -10
    set plan [::cocmix::benches::ifband_plan $spec]
    list [dict get $plan tone_dbm] [expr {[dict get $plan total_dbm] <= -32}]
} -result {-46.0 1}

# crossing against hand figure
test ifband-hand-1 {a 1 GHz pole reads its hand crossing within 0.5 %} -body {
    set figures [ifbandFigures pole_1ghz {standin_pole_hz 1e9}]
    set hand [handCrossingMhz 1e9]
    puts "ifband stand-in, 1 GHz pole: bench [dict get $figures value] MHz, hand [format %.2f $hand] MHz"
    list [::cocmix::figures::within_percent [dict get $figures value] $hand 0.5] [dict get $figures bound] \
        [::cocmix::figures::within_db [dict get $figures gain_ref_db] [standinGainDb 100e6 1e9] 0.01]
} -result {1 0 1}

test ifband-hand-2 {a 400 MHz pole reads its hand crossing within 0.5 %} -body {
    set figures [ifbandFigures pole_400mhz {standin_pole_hz 4e8}]
    ::cocmix::figures::within_percent [dict get $figures value] [handCrossingMhz 4e8] 0.5
} -result 1

# around the top tone
test ifband-top-1 {a crossing at 2200 MHz, under the 2225 MHz top tone, gives a figure} -body {
    set figures [ifbandFigures inside [list standin_pole_hz [poleFor 2200]]]
    list [dict get $figures bound] [::cocmix::figures::within_percent [dict get $figures value] 2200 0.5]
} -result {0 1}

test ifband-top-2 {a crossing at 2250 MHz, over the top tone, gives the top as a bound} -body {
    set output [ifbandOutput outside [list standin_pole_hz [poleFor 2250]]]
    list [::cocmix::figures::bandwidth $output ifband bw_mhz] \
        [llength [regexp -all -inline -line {^ifband: bw_mhz is a lower bound.*$} $output]]
} -result {{value 2.225000e+03 bound 1} 1}

test ifband-top-3 {a flat response gives the top as a bound} -body {
    dict get [ifbandFigures flat {standin_pole_hz 1e13}] bound
} -result 1

# floor margin near 20 dB
proc floorAmplitude {marginDb} {
    set tone [expr {sqrt(8 * 100 * 1e-3 * pow(10, -50 / 10.0)) / 2}]
    set weakest [expr {$tone * pow(10, [standinGainDb 2225e6 1e13] / 20.0)}]
    expr {$weakest * pow(10, -$marginDb / 20.0)}
}

test ifband-floor-1 {a tone 19.8 dB over the floor voids the figure} -body {
    set output [ifbandOutput floor_under [list standin_pole_hz 1e13 standin_floor [floorAmplitude 19.8]]]
    list [regexp -line {^ifband: bw_mhz void, a tone lies 19\.[0-9]+ dB over} $output] \
        [regexp -line {^bw_mhz =} $output]
} -result {1 0}

test ifband-floor-2 {a tone 20.2 dB over the floor gives the figure} -body {
    set output [ifbandOutput floor_over [list standin_pole_hz 1e13 standin_floor [floorAmplitude 20.2]]]
    list [regexp -line {void} $output] [format %.1f [dict get [::cocmix::figures::parse_print $output floor_margin_db] floor_margin_db]]
} -result {0 20.2}

# dead path near -24 dB
proc standinGainFor {gainDb pole} {
    format %.10g [expr {pow(10, ($gainDb - [standinGainDb 100e6 $pole]) / 20.0)}]
}

set ::deadLine {^ifband: bw_mhz void, the gain at 100 MHz is (\S+) dB, more than 20 dB under the conversion gain limit of -4 dB$}

test ifband-dead-1 {a gain of -24.1 dB at 100 MHz voids the figure} -body {
    set output [ifbandOutput dead_under [list standin_pole_hz 1e9 standin_gain [standinGainFor -24.1 1e9]]]
    set gain [lindex [regexp -inline -line $::deadLine $output] 1]
    list [::cocmix::figures::within_db $gain -24.1 0.01] [regexp -line {^bw_mhz =} $output] \
        [catch {::cocmix::figures::bandwidth $output ifband bw_mhz}]
} -result {1 0 1}

test ifband-dead-2 {a gain of -23.9 dB at 100 MHz gives the figure} -body {
    set output [ifbandOutput dead_over [list standin_pole_hz 1e9 standin_gain [standinGainFor -23.9 1e9]]]
    set figure [lindex [regexp -inline -line {^bw_mhz = (\S+)$} $output] 1]
    list [regexp -line {void} $output] [::cocmix::figures::within_percent $figure [handCrossingMhz 1e9] 0.5] \
        [::cocmix::figures::within_db [dict get [::cocmix::figures::parse_print $output gain_ref_db] gain_ref_db] -23.9 0.01]
} -result {0 1 1}

test ifband-dead-3 {the frozen-LO deck carries the same void} -body {
    set spec [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]]
    set plan [::cocmix::benches::ifband_plan $spec]
    set timing [::cocmix::benches::window tone [dict get $plan pairs]]
    set deck [::cocmix::benches::ifband_frozen $spec specs/sky130A.tcl $plan $timing]
    regexp -line {^if gain_ref_db < -24\necho "ifband_frozen: frozen_bw_mhz void, the gain at 100 MHz is \$&gain_ref_db dB, more than 20 dB under the conversion gain limit of -4 dB"$} $deck
} -result 1

test ifband-dead-4 {a spec without a conversion gain minimum is refused by the deck writer} -body {
    set spec [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]]
    dict unset spec limits conversion_gain
    set plan [::cocmix::benches::ifband_plan $spec]
    set timing [::cocmix::benches::window tone [dict get $plan pairs]]
    lmap bench {ifband ifband_frozen} {
        catch {::cocmix::benches::$bench $spec specs/sky130A.tcl $plan $timing} message
        string match "key 'limits conversion_gain min' is missing*" $message
    }
} -result {1 1}

# bandwidth reader
set ::crossed "ifband: 100 MHz IF, gain 3.4 dB\nbw_mhz = 1.327864e+03\n"
set ::bounded "ifband: bw_mhz is a lower bound, the gain stays within 3 dB of its 100 MHz value up to 2225 MHz\nbw_mhz = 2.225000e+03\n"

test ifband-read-1 {a crossing is read as a figure} -body {
    ::cocmix::figures::bandwidth $::crossed ifband bw_mhz
} -result {value 1.327864e+03 bound 0}

test ifband-read-2 {the lower-bound line is never read as a crossing} -body {
    dict get [::cocmix::figures::bandwidth $::bounded ifband bw_mhz] bound
} -result 1

test ifband-read-3 {a lower-bound line without its figure fails} -body {
    ::cocmix::figures::bandwidth [lindex [split $::bounded \n] 0] ifband bw_mhz
} -returnCodes error -match glob -result "*bw_mhz is missing*"

test ifband-read-4 {a lower bound whose line and figure disagree fails} -body {
    ::cocmix::figures::bandwidth [string map {2.225000e+03 2.125000e+03} $::bounded] ifband bw_mhz
} -returnCodes error -match glob -result "*says up to 2225 MHz*"

test ifband-read-5 {a garbled lower-bound line fails} -body {
    ::cocmix::figures::bandwidth [string map {"up to 2225 MHz" "up to MHz"} $::bounded] ifband bw_mhz
} -returnCodes error -match glob -result "*garbled lower-bound line*"

test ifband-read-6 {a garbled figure fails} -body {
    ::cocmix::figures::bandwidth "bw_mhz = 1.3e+0x3\n" ifband bw_mhz
} -returnCodes error -match glob -result "*bw_mhz has no number*"

test ifband-read-7 {a void run, with no figure, fails} -body {
    ::cocmix::figures::bandwidth "ifband: bw_mhz void, the run stopped early\n" ifband bw_mhz
} -returnCodes error -match glob -result "*bw_mhz is missing*"

test ifband-read-8 {a run voided by its gain at 100 MHz has no figure} -body {
    ::cocmix::figures::bandwidth "ifband: bw_mhz void, the gain at 100 MHz is -85.2 dB, more than 20 dB under the conversion gain limit of -4 dB\n" ifband bw_mhz
} -returnCodes error -match glob -result "*bw_mhz is missing*"
