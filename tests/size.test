# The sizer's equations against hand calculations, its LO lift against a
# transient of the core alone, and the refusals that must reach it.

test size-follower-1 {follower gain: 40 mS, 4 mS of gmb into 50 ohm is 2 / 3.2 = 0.625} -body {
    ::cocmix::figures::within_percent [::cocmix::size::follower_gain 0.04 0.004 0 50.0] 0.625 0.5
} -result 1

test size-follower-2 {twice the hand value fails the same comparison} -body {
    ::cocmix::figures::within_percent [::cocmix::size::follower_gain 0.04 0.004 0 50.0] 1.25 0.5
} -result 0

test size-follower-3 {1 mS of output conductance lowers the load to 47.6 ohm, gain 0.6135} -body {
    ::cocmix::figures::within_percent [::cocmix::size::follower_gain 0.04 0.004 0.001 50.0] 0.6135 0.5
} -result 1

test size-core-1 {switching gain: (2/pi) 10 mS 500 ohm = 3.183 with ideal switching} -body {
    ::cocmix::figures::within_percent [::cocmix::size::core_gain 0.01 500.0 1.0 1.0] 3.1831 0.1
} -result 1

test size-core-2 {half the switching factor halves the gain} -body {
    ::cocmix::figures::within_percent [::cocmix::size::core_gain 0.01 500.0 0.5 1.0] 1.5915 0.1
} -result 1

set kit [::cocmix::kit::load $::root sky130A]
set spec [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]]
set design [::cocmix::size::design $kit $spec]
set table [::cocmix::size::table $kit tt 27]

test size-switching-1 {a 1 V LO commutes the pair almost as a square wave} -body {
    set pair [::cocmix::size::switch_pair $table $design 1.0]
    expr {[dict get $pair switching] > 0.97 && [dict get $pair switching] <= 1.0}
} -result 1

test size-switching-2 {a 20 mV LO leaves the pair far from switched} -body {
    set pair [::cocmix::size::switch_pair $table $design 0.02]
    expr {[dict get $pair switching] < 0.6}
} -result 1

test size-lift-1 {LO lift of the common source against a 20 ns transient of gilbert_core alone, within 20 mV} -body {
    set sizes [dict get [::cocmix::size::read $kit] sizes]
    set netlist [file join $::root build tests lift_core.spice]
    file mkdir [file dirname $netlist]
    ::cocmix::netlist::write $kit $sizes [dict merge $spec {file specs/sky130A.tcl}] $netlist
    set amplitude [dict get $design lo_gate_amplitude]
    set folder [file join $::root build tests lift_core]
    set deck [list "gilbert_core alone with ideal bias and LO" [::cocmix::kit::header $kit tt typ typ] \
        ".include $netlist" ".option temp=27" \
        "vdd vdd 0 [dict get $spec supply nominal]" \
        "vrf rf 0 [dict get $design vb_rf]" \
        "vlop lop 0 dc [dict get $design vb_lo] sin([dict get $design vb_lo] $amplitude [dict get $spec lo_hz] 0 0 0)" \
        "vlon lon 0 dc [dict get $design vb_lo] sin([dict get $design vb_lo] $amplitude [dict get $spec lo_hz] 0 0 180)" \
        "xcore ifcp ifcn lop lon rf rf vdd 0 gilbert_core" \
        ".control" "tran 5p 20n 0 5p" \
        "meas tran tp_mean avg v(xcore.tp) from=[expr {20e-9 - 1.0 / [dict get $spec lo_hz]}] to=20n" \
        "let common_source = tp_mean" "print common_source" ".endc" ".end"]
    ::cocmix::tables::write_run $kit $folder [join $deck \n]
    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    set simulated [dict get [::cocmix::figures::parse_print $output {common_source}] common_source]
    set predicted [expr {[dict get $design vi_vds_quiet] + [dict get $design lift_mean]}]
    puts "common source over the last LO period: predicted $predicted V, transient $simulated V"
    expr {abs($simulated - $predicted) <= 0.020}
} -result 1

test size-refuse-1 {a spec of a kit that is not on this machine never reaches the sizer, and nothing is written} -body {
    set before [file mtime [file join $::root build sky130A sizes.tcl]]
    set status [catch {exec [file join $::root bin cocmix] size [file join $::root tests cases spec_nokit.tcl] 2>@1} output]
    list $status [string match "*kit*nokit*" $output] [expr {[file mtime [file join $::root build sky130A sizes.tcl]] == $before}]
} -result {1 1 1}

test size-refuse-2 {a triode margin that leaves no VDS names its budget line and the corner} -body {
    set tight [dict replace $kit budget [dict replace [dict get $kit budget] vi_triode_margin 0.5]]
    ::cocmix::size::design $tight $spec
} -returnCodes error -match glob -result "*budget line 'vi_triode_margin' cannot be met at tt*"

test size-refuse-3 {a missing budget line is named} -body {
    set short [dict replace $kit budget [dict remove [dict get $kit budget] core_gain]]
    ::cocmix::size::design $short $spec
} -returnCodes error -match glob -result "*no budget line 'core_gain'*"

test size-refuse-4 {an overdrive whose quiescent VDS falls below the tables names its budget line} -body {
    set low [dict replace $kit budget [dict replace [dict get $kit budget] vi_overdrive 0.25]]
    ::cocmix::size::design $low $spec
} -returnCodes error -match glob -result "*budget line 'vi_overdrive' cannot be met at tt*past the table*"
