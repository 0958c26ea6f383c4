# The gain and current arithmetic of the conversion testbench, with the block
# replaced by a tone of known amplitude. Hand calculation: the RF source is
# -30 dBm available from 100 ohm, so its open-circuit amplitude is
# sqrt(8 * 100 ohm * 1 uW) = 28.284 mV, and a differential IF amplitude A at
# the load gives a gain of 20 log10(2 A / 28.284 mV).

proc conversionRun {name amplitude hertz {standin conversion_standin.spice}} {
    set bench [file join $::root benches sky130A conversion.sp]
    set standin [file join $::root tests cases $standin]
    set folder [file join $::root build tests conversion_$name]
    file mkdir $folder
    set handle [open $bench]
    set lines [split [read $handle] \n]
    close $handle
    set deck [list [lindex $lines 0] ".param vdd = 1.8" ".include $standin" \
        ".param standin_amp = $amplitude" ".param standin_hz = $hertz"]
    set deck [concat $deck [lrange $lines 1 end]]
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $deck \n]
    close $handle
    if {[catch {exec ngspice -b [file join $folder deck.sp] 2>@1} output]} {
        error "ngspice failed in $folder: [string range $output end-400 end]"
    }
    ::cocmix::figures::parse_print $output {gain_db supply_ma}
}

proc handGainDb {amplitude} {
    set sourceAmplitude [expr {sqrt(8 * 100 * 1e-6)}]
    expr {20 * log10(2 * $amplitude / $sourceAmplitude)}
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
