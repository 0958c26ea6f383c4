proc signoffSamples {config out} {
    set output [exec signoff sim [file join $::root signoff $config.toml] feedthrough --corner tt --schematic \
        --samples $::cocmix::feedthrough::count --out $out 2>@1]
    set path [file join $out spec values.csv]
    if {![file exists $path]} {
        error "signoff sim left no $path: $output"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    ::cocmix::feedthrough::samples $text lo_feedthrough
}

test feedthrough-target-1 "the worst SG13G2 feedthrough sample lies under the own target" -body {
    set target [::cocmix::feedthrough::target [::cocmix::kit::load $::root ihp-sg13g2]]
    set values [signoffSamples mixer_sg13g2 [file join $::root build tests feedthrough_target]]
    set verdict [::cocmix::feedthrough::judge $values $target $::cocmix::feedthrough::count]
    puts "feedthrough of mixer_sg13g2: worst [dict get $verdict value] dBm at sample [dict get $verdict sample],\
        [format %.2f [dict get $verdict margin]] dB under $target dBm"
    dict get $verdict pass
} -result 1

# the judge and the reader
proc sampleValues {list} {
    set values [dict create]
    set sample 0
    foreach value $list {
        dict set values [incr sample] $value
    }
    return $values
}

test feedthrough-judge-1 {a worst sample 0.01 dB over the target fails, 0.01 dB under it passes} -body {
    list [dict get [::cocmix::feedthrough::judge [sampleValues {-50 -38.59 -60}] -38.6 3] pass] \
        [dict get [::cocmix::feedthrough::judge [sampleValues {-50 -38.61 -60}] -38.6 3] pass]
} -result {0 1}

test feedthrough-judge-2 {the worst sample is found first or last} -body {
    list [dict get [::cocmix::feedthrough::judge [sampleValues {-40 -50 -60}] -38.6 3] sample] \
        [dict get [::cocmix::feedthrough::judge [sampleValues {-60 -50 -40}] -38.6 3] sample]
} -result {1 3}

test feedthrough-judge-3 {29 samples of 30 fail} -body {
    ::cocmix::feedthrough::judge [sampleValues [lrepeat 29 -50]] -38.6 30
} -returnCodes error -result "29 samples, not 30"

set ::valuesText "row,where,value,unit,netlist\nlo_feedthrough,tt sample 1,-56.1,dBm,schematic\nlo_feedthrough,tt sample 2,-45.5,dBm,schematic\nif_bandwidth,tt,1118.9,MHz,schematic\n"

test feedthrough-read-3 {the samples of the row are read by number, other rows left out} -body {
    ::cocmix::feedthrough::samples $::valuesText lo_feedthrough
} -result {1 -56.1 2 -45.5}

test feedthrough-read-4 {a garbled value fails} -body {
    ::cocmix::feedthrough::samples [string map {-45.5 -45.q} $::valuesText] lo_feedthrough
} -returnCodes error -match glob -result "*garbled line*tt sample 2*"

test feedthrough-read-5 {a file without its header fails} -body {
    ::cocmix::feedthrough::samples [join [lrange [split $::valuesText \n] 1 end] \n] lo_feedthrough
} -returnCodes error -match glob -result "*not its header*"

test feedthrough-read-6 {a sample given twice fails} -body {
    ::cocmix::feedthrough::samples [string map {"sample 2" "sample 1"} $::valuesText] lo_feedthrough
} -returnCodes error -match glob -result "*sample 1 of lo_feedthrough is in values.csv twice*"

test feedthrough-read-7 {an empty file fails} -body {
    ::cocmix::feedthrough::samples "" lo_feedthrough
} -returnCodes error -match glob -result "*not its header*"
