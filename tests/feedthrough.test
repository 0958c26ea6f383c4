source [file join $::root tests standin.tcl]

set ::feedthroughBench [file join $::root benches sky130A feedthrough.sp]

proc feedthroughFigures {name parameters} {
    ::cocmix::figures::parse_print [standinOutput $::feedthroughBench feedthrough_$name $parameters \
        feedthrough_standin.spice] {lo_if_dbm lo2_if_dbm floor_dbm}
}

# a differential amplitude A behind the two 1 nH bond wires reaches the 100 ohm
# load as A * 100 / |100 + j w 2 nH|, and A^2/(2 * 100 ohm) of power
proc handLoadDbm {amplitude hertz} {
    set reactance [expr {2 * acos(-1) * $hertz * 2e-9}]
    set atLoad [expr {$amplitude * 100 / sqrt(1e4 + $reactance ** 2)}]
    expr {10 * log10($atLoad ** 2 / 200 / 1e-3)}
}

test feedthrough-hand-1 {a 1 mV LO tone reads its hand power at the load within 0.05 dB} -body {
    set figures [feedthroughFigures hand {standin_lo 1e-3 standin_lo2 2e-3}]
    puts "feedthrough stand-in: lo_if_dbm [dict get $figures lo_if_dbm], hand [format %.3f [handLoadDbm 1e-3 2.3e9]]"
    list [::cocmix::figures::within_db [dict get $figures lo_if_dbm] [handLoadDbm 1e-3 2.3e9] 0.05] \
        [::cocmix::figures::within_db [dict get $figures lo2_if_dbm] [handLoadDbm 2e-3 4.6e9] 0.05]
} -result {1 1}

# LO bin against neighbours
test feedthrough-bin-1 {a larger tone in the bin above leaves the LO figure alone and sets the floor} -body {
    set figures [feedthroughFigures above_larger {standin_lo 1e-3 standin_above 3e-3}]
    list [::cocmix::figures::within_db [dict get $figures lo_if_dbm] [handLoadDbm 1e-3 2.3e9] 0.05] \
        [::cocmix::figures::within_db [dict get $figures floor_dbm] [handLoadDbm 3e-3 2.4e9] 0.05]
} -result {1 1}

test feedthrough-bin-2 {a smaller tone in the bin above leaves the LO figure alone} -body {
    set figures [feedthroughFigures above_smaller {standin_lo 3e-3 standin_above 1e-3}]
    ::cocmix::figures::within_db [dict get $figures lo_if_dbm] [handLoadDbm 3e-3 2.3e9] 0.05
} -result 1

test feedthrough-bin-3 {a larger tone in the bin below leaves the LO figure alone} -body {
    set figures [feedthroughFigures below_larger {standin_lo 1e-3 standin_below 3e-3}]
    ::cocmix::figures::within_db [dict get $figures lo_if_dbm] [handLoadDbm 1e-3 2.3e9] 0.05
} -result 1

test feedthrough-bin-4 {the LO's second harmonic is read apart from the LO} -body {
    set figures [feedthroughFigures harmonic {standin_lo 1e-4 standin_lo2 3e-3}]
    list [::cocmix::figures::within_db [dict get $figures lo_if_dbm] [handLoadDbm 1e-4 2.3e9] 0.05] \
        [::cocmix::figures::within_db [dict get $figures lo2_if_dbm] [handLoadDbm 3e-3 4.6e9] 0.05]
} -result {1 1}

test feedthrough-read-1 {output without lo_if_dbm fails} -body {
    ::cocmix::figures::parse_print "lo2_if_dbm = -60\nfloor_dbm = -150\n" {lo_if_dbm lo2_if_dbm floor_dbm}
} -returnCodes error -match glob -result "*lo_if_dbm is missing*"

test feedthrough-read-2 {a garbled lo_if_dbm fails} -body {
    ::cocmix::figures::parse_print "lo_if_dbm = -4.5e+0q1\nlo2_if_dbm = -60\nfloor_dbm = -150\n" {lo_if_dbm lo2_if_dbm floor_dbm}
} -returnCodes error -match glob -result "*lo_if_dbm has no number*"

test feedthrough-deck-1 {the deck terminates the RF port, drives the LO alone and reads the LO bin and twice it} -body {
    set handle [open $::feedthroughBench]
    set text [read $handle]
    close $handle
    list [regexp -all {(?n)^vrf} $text] [regexp -all {(?n)^rrf[pn] rfs[pn] 0 50$} $text] \
        [lsort -unique [regexp -all -inline {cos\(2\*pi\*[0-9.e]+\*wt\)} $text]]
} -result {0 2 {cos(2*pi*2.3e9*wt) cos(2*pi*2.4e9*wt) cos(2*pi*4.6e9*wt)}}
