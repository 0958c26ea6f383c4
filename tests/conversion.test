source [file join $::root tests standin.tcl]

proc conversionRun {name amplitude hertz {standin conversion_standin.spice}} {
    standinRun [file join $::root benches sky130A conversion.sp] $name \
        [dict create standin_amp $amplitude standin_hz $hertz] $standin
}

test conversion-fft-1 {gain of a known IF tone agrees with the hand calculation within 0.1 dB} -body {
    set figures [conversionRun known 0.02 100e6]
    ::cocmix::figures::within_db [dict get $figures gain_db] [handGainDb 0.02] 0.1
} -result 1

test conversion-fft-2 {supply current of the 180 ohm stand-in is 10 mA within 0.5 %} -body {
    set figures [conversionRun known 0.02 100e6]
    expr {abs([dict get $figures supply_ma] - 10.0) < 0.05}
} -result 1

test conversion-fft-3 {a tone of twice the amplitude fails the comparison} -body {
    set figures [conversionRun doubled 0.04 100e6]
    ::cocmix::figures::within_db [dict get $figures gain_db] [handGainDb 0.02] 0.1
} -result 0

test conversion-fft-4 {a tone one bin away (200 MHz) fails the comparison} -body {
    set figures [conversionRun next_bin 0.02 200e6]
    ::cocmix::figures::within_db [dict get $figures gain_db] [handGainDb 0.02] 0.1
} -result 0

test conversion-fft-5 {a deck without the block fails} -body {
    conversionRun no_block 0.02 100e6 missing_standin.spice
} -returnCodes error -match glob -result "*"
