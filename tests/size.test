source [file join $::root tests sizes.tcl]

# the shipped sizes are put back even though a case sizes into its own folder,
# so that a sizer that wrote the shipped path by mistake spoils no later test
proc sizeCase {case} {
    set saved [sizesPath].saved
    file copy -force [sizesPath] $saved
    try {
        set status [catch {exec tclsh [file join $::root bin cocmix] size \
            [file join $::root tests cases $case] 2>@1} output]
    } finally {
        file rename -force $saved [sizesPath]
    }
    list $status $output
}

proc missLines {output} {
    lmap line [split $output \n] {
        if {![string match "*MISS" $line]} continue
        lindex $line 0
    }
}

# hand calculations

test size-follower-1 {follower gain: 40 mS, 4 mS of gmb into 50 ohm is 2 / 3.2 = 0.625} -body {
    ::cocmix::figures::within_percent [::cocmix::size::follower_gain 0.04 0.004 0 50.0] 0.625 0.5
} -result 1

test size-follower-2 {twice the hand value fails the same comparison} -body {
    ::cocmix::figures::within_percent [::cocmix::size::follower_gain 0.04 0.004 0 50.0] 1.25 0.5
} -result 0

test size-follower-3 {1 mS of output conductance lowers the load to 47.6 ohm, gain 0.6135} -body {
    ::cocmix::figures::within_percent [::cocmix::size::follower_gain 0.04 0.004 0.001 50.0] 0.6135 0.5
} -result 1

test size-core-1 {core gain: 4 mS into 500 ohm beside 0.5 mS of quad output is 4e-3 500 / 1.25 = 1.6} -body {
    ::cocmix::figures::within_percent [::cocmix::size::core_gain 0.004 500.0 0.0005] 1.6 0.1
} -result 1

test size-core-2 {without the quad's output conductance the core gain is the conversion times RD} -body {
    ::cocmix::figures::within_percent [::cocmix::size::core_gain 0.004 500.0 0.0] 2.0 0.1
} -result 1

test size-share-1 {50 mS into the quad beside 50 mS of V-I output conductance is half the current} -body {
    ::cocmix::figures::within_percent [::cocmix::size::share 0.05 0.05 0.0] 0.5 0.1
} -result 1

test size-share-2 {20 ohm of source wiring halves the quad's 50 mS, so a third of the current is left} -body {
    ::cocmix::figures::within_percent [::cocmix::size::share 0.05 0.05 0.0 20.0] 0.3333 0.1
} -result 1

test size-share-3 {the wired share with 10 ohm lies between the bare and the 20 ohm share} -body {
    set bare [::cocmix::size::share 0.05 0.05 0.0]
    set ten [::cocmix::size::share 0.05 0.05 0.0 10.0]
    set twenty [::cocmix::size::share 0.05 0.05 0.0 20.0]
    expr {$bare > $ten && $ten > $twenty}
} -result 1

# 100 ohm of capacitive reactance at 2.4 GHz, no bond wire, no bias load
set reactanceCap [expr {1.0 / (2 * acos(-1) * 2.4e9 * 100.0)}]

test size-divider-1 {a bare gate of 100 ohm reactance behind 50 ohm takes 100 / |50 - j100| = 0.894} -body {
    ::cocmix::figures::within_percent \
        [::cocmix::size::divider [expr {2 * acos(-1) * 2.4e9}] 0.0 $reactanceCap 1e15] 0.8944 0.1
} -result 1

test size-divider-2 {100 ohm of gate resistance leaves 100 / |150 - j100| = 0.555 on the channel} -body {
    ::cocmix::figures::within_percent \
        [::cocmix::size::divider [expr {2 * acos(-1) * 2.4e9}] 0.0 $reactanceCap 1e15 100.0] 0.5547 0.1
} -result 1

test size-divider-3 {the channel voltage is not the gate node's: with 100 ohm the node holds 0.784} -body {
    ::cocmix::figures::within_percent \
        [::cocmix::size::divider [expr {2 * acos(-1) * 2.4e9}] 0.0 $reactanceCap 1e15 100.0] 0.7845 0.1
} -result 0

test size-pole-1 {a pole of 1 kohm and 1 pF lies at 159.15 MHz} -body {
    ::cocmix::figures::within_percent [::cocmix::size::pole 1000.0 1e-12] 159.155e6 0.01
} -result 1

test size-pole-2 {two equal poles fall 3 dB at sqrt(sqrt(2) - 1) = 0.6436 of either} -body {
    ::cocmix::figures::within_percent [::cocmix::size::two_poles 1e9 1e9] 0.64359e9 0.01
} -result 1

test size-pole-3 {poles at 1 and 10 GHz fall 3 dB at 990.3 MHz, in either order} -body {
    list [::cocmix::figures::within_percent [::cocmix::size::two_poles 1e9 1e10] 990.3e6 0.01] \
        [::cocmix::figures::within_percent [::cocmix::size::two_poles 1e10 1e9] 990.3e6 0.01]
} -result {1 1}

test size-pole-4 {the root-sum-square of 995.0 MHz is 0.5 % over the exact crossing and fails a 0.4 % bar} -body {
    ::cocmix::figures::within_percent [expr {1 / sqrt(1 / 1e18 + 1 / 1e20)}] [::cocmix::size::two_poles 1e9 1e10] 0.4
} -result 0

test size-pole-5 {a follower of Cgg 1 pF and Cgs 0.6 pF at a gain of 0.5 loads its gate with 0.7 pF} -body {
    ::cocmix::figures::within_percent [::cocmix::size::follower_input_cap {cgg 1e-12 cgs 0.6e-12} 0.5] 0.7e-12 0.01
} -result 1

test size-pole-6 {with the sign of the gain swapped the same follower loads its gate with 1.3 pF, not 0.7} -body {
    ::cocmix::figures::within_percent [::cocmix::size::follower_input_cap {cgg 1e-12 cgs 0.6e-12} -0.5] 0.7e-12 1
} -result 0

test size-bisect-1 {the bisection finds the square root of 2 between 1 and 2} -body {
    lassign [::cocmix::size::bisect 1.0 2.0 40 {apply {{x} {expr {$x * $x < 2}}}}] low high
    expr {abs($low - sqrt(2)) < 1e-9 && $high - $low < 1e-9}
} -result 1

test size-bisect-2 {the geometric bisection finds 1000 between 1 and 1e6} -body {
    lassign [::cocmix::size::bisect 1.0 1e6 60 {apply {{x} {expr {$x < 1000}}}} log] low high
    expr {abs($low / 1000 - 1) < 1e-6}
} -result 1

test size-dbm-1 {-30 dBm available is 28.28 mV open-circuit differential, 14.14 mV a side} -body {
    list [format %.3f [::cocmix::size::source_dbm 0.028284]] \
        [format %.5f [::cocmix::figures::side_amplitude -30]]
} -result {-30.000 0.01414}

# shipped sizes of sky130A

set kit [::cocmix::kit::load $::root sky130A]
set spec [::cocmix::spec::load $::root [file join $::root specs sky130A.tcl]]
set design [dict get [::cocmix::size::read $kit $spec specs/sky130A.tcl] design]
set table [::cocmix::size::table $kit tt 27]

test size-switching-1 {a 1 V LO commutes the pair almost as a square wave} -body {
    set pair [::cocmix::size::switch_pair $table $design 1.0]
    expr {[dict get $pair switching] > 0.97 && [dict get $pair switching] <= 1.0}
} -result 1

test size-switching-2 {a 20 mV LO leaves the pair far from switched} -body {
    set pair [::cocmix::size::switch_pair $table $design 0.02]
    expr {[dict get $pair switching] < 0.6}
} -result 1

# small-signal conversion over the LO period

# per-phase figures of one pair: V-I gm and gds, switch gm (with gmb) and gds
proc phasePoints {count body} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set angle [expr {2 * acos(-1) * $index / $count}]
        lappend points [dict merge [dict create angle $angle] [apply [list angle $body] $angle]]
    }
    return $points
}

set squareWave {
    set sign [expr {abs(sin($angle)) < 1e-9 ? 0 : (sin($angle) > 0 ? 1 : -1)}]
    dict create gm 0.01 gds 0.0 gm1 [expr {$sign >= 0 ? 1.0 : 0.0}] gds1 0.0 gm2 [expr {$sign <= 0 ? 1.0 : 0.0}] gds2 0.0
}

test size-conversion-1 {an ideal square commutation of 10 mS converts (2/pi) 10 mS = 6.366 mS} -body {
    set figures [::cocmix::size::phase_sum [phasePoints 64 $squareWave] 0.0]
    list [::cocmix::figures::within_percent [dict get $figures conversion] 6.3662e-3 0.1] \
        [dict get $figures steered_fraction] [dict get $figures output_conductance]
} -result {1 0.96875 0.0}

test size-conversion-2 {twice the hand value fails the same comparison} -body {
    set figures [::cocmix::size::phase_sum [phasePoints 64 $squareWave] 0.0]
    ::cocmix::figures::within_percent [dict get $figures conversion] 12.732e-3 0.1
} -result 0

test size-conversion-3 {a V-I gds equal to the switch's own takes half the current} -body {
    set body {
        set sign [expr {abs(sin($angle)) < 1e-9 ? 0 : (sin($angle) > 0 ? 1 : -1)}]
        dict create gm 0.01 gds 1.0 gm1 [expr {$sign >= 0 ? 1.0 : 0.0}] gds1 0.0 gm2 [expr {$sign <= 0 ? 1.0 : 0.0}] gds2 0.0
    }
    set figures [::cocmix::size::phase_sum [phasePoints 64 $body] 0.0]
    ::cocmix::figures::within_percent [dict get $figures conversion] 3.1831e-3 0.1
} -result 1

# a subthreshold pair (I = exp(V / n Vt)) on an ideal tail splits the RF current as tanh(vd / 2 n Vt),
# and the fundamental of tanh(2 sin x) is integrated numerically on 20000 points
test size-conversion-4 {a subthreshold pair with 2 n Vt of LO a side converts as the fundamental of tanh(2 sin x)} -body {
    set body {
        set slope 0.035
        set difference [expr {2 * 2 * $slope * sin($angle)}]
        set i1 [expr {1e-3 / (1 + exp(-$difference / $slope))}]
        set i2 [expr {1e-3 - $i1}]
        dict create gm 0.01 gds 0.0 gm1 [expr {$i1 / $slope}] gds1 0.0 gm2 [expr {$i2 / $slope}] gds2 0.0
    }
    set figures [::cocmix::size::phase_sum [phasePoints 64 $body] 0.0]
    set sum 0.0
    set count 20000
    for {set index 0} {$index < $count} {incr index} {
        set angle [expr {2 * acos(-1) * ($index + 0.5) / $count}]
        set sum [expr {$sum + tanh(2 * sin($angle)) * sin($angle)}]
    }
    set hand [expr {0.01 * 2 * $sum / $count / 2}]
    list [::cocmix::figures::within_percent [dict get $figures conversion] $hand 0.5] \
        [::cocmix::figures::within_percent [dict get $figures conversion] [expr {0.01 * 2 / acos(-1)}] 5]
} -result {1 0}

test size-conversion-5 {a switch on a 200 ohm tail drives its drain with gds / (1 + (gm + gds) R) = 0.3125 mS} -body {
    set body {dict create gm 0.0 gds 0.005 gm1 0.01 gds1 0.001 gm2 0.0 gds2 0.0}
    set figures [::cocmix::size::phase_sum [phasePoints 8 $body] 0.0]
    list [::cocmix::figures::within_percent [dict get $figures output_conductance] 0.3125e-3 0.1] \
        [::cocmix::figures::within_percent [dict get $figures output_conductance] 1e-3 0.1]
} -result {1 0}

test size-conversion-6 {the tail capacitance lowers the conversion, never raises it} -body {
    set bare [dict get [::cocmix::size::phase_sum [phasePoints 64 $squareWave] 0.0] conversion]
    set loaded [dict get [::cocmix::size::phase_sum [phasePoints 64 $squareWave] 1.0] conversion]
    ::cocmix::figures::within_percent $loaded [expr {$bare / sqrt(2)}] 0.1
} -result 1

test size-conversion-7 {a phase without a switch gm is refused} -body {
    set points [phasePoints 8 {dict create gm 0.01 gds 0.0 gm1 1.0 gds1 0.0 gds2 0.0}]
    ::cocmix::size::phase_sum $points 0.0
} -returnCodes error -result "a phase of the conversion has no number 'gm2'"

test size-conversion-8 {a garbled figure is refused} -body {
    set points [phasePoints 8 {dict create gm 0.01 gds 0.0 gm1 1.0 gds1 0.0 gm2 0.0 gds2 nan}]
    ::cocmix::size::phase_sum $points 0.0
} -returnCodes error -result "a phase of the conversion has no number 'gds2'"

test size-conversion-9 {fewer than four phases are refused} -body {
    ::cocmix::size::phase_sum [phasePoints 2 {dict create gm 0.01 gds 0.0 gm1 1.0 gds1 0.0 gm2 0.0 gds2 0.0}] 0.0
} -returnCodes error -result "the conversion needs at least 4 LO phases, got 2"

test size-conversion-10 {a weaker LO converts less and steers the pair for less of the period} -body {
    set strong [::cocmix::size::conversion $table $design [dict get $design lo_gate_amplitude] 2.4e9]
    set weak [::cocmix::size::conversion $table $design [expr {0.6 * [dict get $design lo_gate_amplitude]}] 2.4e9]
    list [expr {[dict get $weak conversion] < [dict get $strong conversion]}] \
        [expr {[dict get $weak steered_fraction] < [dict get $strong steered_fraction]}]
} -result {1 1}

test size-compression-1 {the IF current grows in proportion to a small RF amplitude} -body {
    set small [::cocmix::size::conversion_current $table $design 0.05]
    set double [::cocmix::size::conversion_current $table $design 0.1]
    expr {abs($double / $small - 2) < 0.05}
} -result 1

test size-compression-3 {the IF current grows in proportion to a small RF amplitude, 12.5 and 25 mV a gate} -body {
    set small [::cocmix::size::conversion_current $table $design 0.0125]
    set double [::cocmix::size::conversion_current $table $design 0.025]
    expr {abs($double / $small - 2) < 0.05}
} -result 1

test size-compression-2 {the P1dB search lands where the fundamental is 1 dB under the fitted line} -body {
    set amplitude [::cocmix::size::vi_compression $table $design]
    set below [::cocmix::size::uncompressed $table $design [::cocmix::size::linear_part $table $design] [expr {0.97 * $amplitude}]]
    set above [::cocmix::size::uncompressed $table $design [::cocmix::size::linear_part $table $design] [expr {1.03 * $amplitude}]]
    list $below $above
} -result {1 0}

test size-lift-1 {LO lift of the common source against a 20 ns transient of gilbert_core alone, within 20 mV} -body {
    set sizes [dict get [::cocmix::size::read $kit $spec specs/sky130A.tcl] sizes]
    set netlist [file join $::root build tests lift_core.spice]
    file mkdir [file dirname $netlist]
    ::cocmix::netlist::write $kit $sizes specs/sky130A.tcl $netlist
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

# third-order term

# square law in triode with mobility degradation, id_w = k (u vds - vds^2/2) / (1 + theta u)
# with u = vgs - vt, tabled as the table builder writes it
proc triodeTable {k theta vt {garble {}}} {
    set vdsGrid {0.05 0.1 0.15 0.2 0.3}
    set curves [dict create]
    foreach vds $vdsGrid {
        set rows {}
        for {set step 0} {$step <= 12} {incr step} {
            set vgs [expr {0.75 + 0.05 * $step}]
            set u [expr {$vgs - $vt}]
            set current [expr {$k * ($u * $vds - $vds ** 2 / 2) / (1 + $theta * $u)}]
            set gm [expr {$k * ($vds + $theta * $vds ** 2 / 2) / (1 + $theta * $u) ** 2}]
            set gds [expr {$k * ($u - $vds) / (1 + $theta * $u)}]
            set row [list $vgs $current [expr {$gm / $current}] [expr {$gds / $current}] 1e10 0.2 $vt]
            if {[llength $garble] && abs($vds - 0.1) < 1e-9 && $step == 6} {
                lset row [lindex $garble 0] [lindex $garble 1]
            }
            lappend rows $row
        }
        dict set curves [list 0.3 0.0 $vds] $rows
    }
    dict create file synthetic_triode.tsv curves $curves \
        grid [dict create l {0.3} vsb {0.0} vds $vdsGrid] fields {id_w gm_id gds_id ft_hz vdsat vth}
}

proc heldDrain {fit vds vgs offset} {
    ::cocmix::size::triode_density $fit $vds [expr {$vgs + $offset}]
}

# by hand at vgs 0.9 V, vt 0.4 V, vds 0.1 V, k 1e-4 A/V^2, theta 1/V: u = 0.5 V and
# 1 + theta u = 1.5, so c1 = k (vds + theta vds^2/2) / 1.5^2 = 4.6667e-6 A/V and
# c3 = k theta^2 (vds + theta vds^2/2) / 1.5^4 = 2.0741e-6 A/V^3
test size-third-1 {third-order term of the degraded square law in triode, fitted from a synthetic table, against the hand value} -body {
    set fit [::cocmix::size::triode_fit [triodeTable 1e-4 1.0 0.4] 0.3 0.9 0.25]
    lassign [::cocmix::size::odd_fit [list heldDrain $fit 0.1 0.9] 0.02] first third
    list [::cocmix::figures::within_percent $first 4.6667e-6 1] [::cocmix::figures::within_percent $third 2.0741e-6 1]
} -result {1 1}

test size-third-2 {the plain square law in triode has no third-order term at a held VDS} -body {
    set fit [::cocmix::size::triode_fit [triodeTable 1e-4 0.0 0.4] 0.3 0.9 0.25]
    lassign [::cocmix::size::odd_fit [list heldDrain $fit 0.1 0.9] 0.02] first third
    expr {abs($third) < 1e-3 * $first}
} -result 1

test size-third-3 {the odd fit keeps first and third order and drops the even terms} -body {
    lassign [::cocmix::size::odd_fit {apply {x {expr {0.3 + 2.0 * $x + 7.0 * $x ** 2 - 5.0 * $x ** 3}}}} 0.1] first third
    list [format %.6f $first] [format %.6f $third]
} -result {2.000000 -5.000000}

test size-third-4 {a garbled gm/ID in the table fails the fit and names the figure} -body {
    ::cocmix::size::triode_fit [triodeTable 1e-4 1.0 0.4 {2 nan}] 0.3 0.9 0.25
} -returnCodes error -match glob -result "*cannot read gm_id*"

test size-third-5 {a table without gds/ID fails the fit} -body {
    set table [triodeTable 1e-4 1.0 0.4]
    dict set table fields {id_w gm_id}
    ::cocmix::size::triode_fit $table 0.3 0.9 0.25
} -returnCodes error -match glob -result "*cannot read gds_id*"

test size-third-6 {a current of zero in the table fails the fit} -body {
    ::cocmix::size::triode_fit [triodeTable 1e-4 1.0 0.4 {1 0.0}] 0.3 0.9 0.25
} -returnCodes error -match glob -result "*cannot read id_w*"

# intercept of one tone, sqrt(4/3 |c1/c3|); 10 mS over 7.5 mS/V^2 is 1.3333 V a
# gate, 2.6667 V of differential EMF, 2.6667^2 / 800 ohm = 8.89 mW, 9.49 dBm
test size-intercept-1 {IIP3 arithmetic, with either sign of the third-order term} -body {
    lmap third {-0.0075 0.0075} {
        format %.2f [::cocmix::size::source_dbm [expr {2 * [::cocmix::size::intercept 0.01 $third]}]]
    }
} -result {9.49 9.49}

test size-intercept-2 {a third-order term of zero has no intercept and fails} -body {
    ::cocmix::size::intercept 0.01 0.0
} -returnCodes error -match glob -result "*no intercept*"

# the predicted IIP3 against bin/cocmix sim at tt on c1ae648: -0.81 dBm (sky130A)
# and -1.61 dBm (ihp-sg13g2), within the 1.5 dB of cocmix sim
test size-intercept-3 {the predicted IIP3 of both shipped specs lies within 1.5 dB of the two-tone testbench} -body {
    lmap name {sky130A ihp-sg13g2} simulated {-0.81 -1.61} {
        set kitData [::cocmix::kit::load $::root $name]
        set shipped [::cocmix::spec::load $::root [file join $::root specs $name.tcl]]
        expr {abs([dict get [::cocmix::size::design $kitData $shipped] iip3_dbm] - $simulated) <= 1.5}
    }
} -result {1 1}

set driftBase [dict create gain_db 3.0 iip3_dbm 0.0 p1db_dbm -5.0 supply_ma 10.0 if_bandwidth 1e9]

test size-drift-1 {an IIP3 0.51 dB away is past the 0.5 dB bound in both senses, 0.49 dB is not} -body {
    lmap iip3 {0.51 -0.51 0.49 -0.49} {
        ::cocmix::size::drift $driftBase [dict replace $driftBase iip3_dbm $iip3] 0.5
    }
} -result {{iip3_dbm 0.510} {iip3_dbm -0.510} {} {}}

test size-drift-2 {the move is judged in either order of the designs} -body {
    set moved [dict replace $driftBase iip3_dbm 0.51]
    list [::cocmix::size::drift $driftBase $moved 0.5] [::cocmix::size::drift $moved $driftBase 0.5]
} -result {{iip3_dbm 0.510} {iip3_dbm -0.510}}

test size-drift-3 {a current 6.1 % up moves 0.51 dB, 5.9 % moves 0.50 dB and is within} -body {
    lmap current {10.61 10.59} {
        ::cocmix::size::drift $driftBase [dict replace $driftBase supply_ma $current] 0.5
    }
} -result {{supply_ma 0.514} {}}

test size-drift-4 {a design without a predicted IIP3 fails} -body {
    ::cocmix::size::drift $driftBase [dict remove $driftBase iip3_dbm] 0.5
} -returnCodes error -match glob -result "*no predicted iip3_dbm*"

test size-drift-5 {a garbled predicted IIP3 fails} -body {
    ::cocmix::size::drift $driftBase [dict replace $driftBase iip3_dbm nan] 0.5
} -returnCodes error -match glob -result "*no predicted iip3_dbm*"

test size-warm-1 {no predicted figure of either shipped spec moves by more than 0.5 dB when the typical point moves from 27 to 30.5 C} -body {
    lmap name {sky130A ihp-sg13g2} warm {spec_warm_range.tcl spec_warm_range_sg13g2.tcl} {
        set kitData [::cocmix::kit::load $::root $name]
        set shipped [::cocmix::spec::load $::root [file join $::root specs $name.tcl]]
        set trial [::cocmix::spec::load $::root [file join $::root tests cases $warm]]
        ::cocmix::tables::ensure $kitData [::cocmix::size::table_corners $trial]
        ::cocmix::size::drift [::cocmix::size::design $kitData $shipped] [::cocmix::size::design $kitData $trial] 0.5
    }
} -result {{} {}}


# The IF node of the shipped sizes: gilbert_core at rest with ideal gate bias, its IF
# nodes driven differentially at the sized IF DC, the followers on ideal sinks and
# 50 ohm a side. The node holds no wiring, so the wiring budget is left out.
proc ifNode {kitName} {
    set kit [::cocmix::kit::load $::root $kitName]
    set spec [::cocmix::spec::load $::root [file join $::root specs $kitName.tcl]]
    set sized [::cocmix::size::read $kit $spec specs/$kitName.tcl]
    set design [dict get $sized design]
    set sizes [dict get $sized sizes]
    set netlist [file join $::root build tests if_node_$kitName.spice]
    ::cocmix::netlist::write $kit $sizes specs/$kitName.tcl $netlist
    set current [::cocmix::size::budget $kit follower_current]
    set deck [list "IF node of gilbert_core with its followers" [::cocmix::kit::header $kit tt typ typ] \
        ".include $netlist" ".option temp=27" \
        "vdd vdd 0 [dict get $design vdd]" "vrf rf 0 [dict get $design vb_rf]" "vlo lo 0 [dict get $design vb_lo]" \
        "vifp ifcp 0 dc [dict get $design if_dc] ac 1" "vifn ifcn 0 dc [dict get $design if_dc] ac 1 180" \
        "xcore ifcp ifcn lo lo rf rf vdd 0 gilbert_core"]
    foreach side {p n} name {XF7 XF8} {
        lappend deck [::cocmix::netlist::line $kit nmos $name [list vdd ifc$side out$side 0] [dict get $sizes XM7]] \
            "isink$side out$side 0 dc $current" "rload$side out$side load$side 50" "cload$side load$side 0 1"
    }
    lappend deck ".control" "ac lin 1 1e8 1e8" \
        "let node_cap = -imag(vifp#branch)/(2*pi*1e8)" "let node_resistance = -1/real(vifp#branch)" \
        "print node_cap node_resistance" ".endc" ".end"
    set folder [file join $::root build tests if_node_$kitName]
    ::cocmix::tables::write_run $kit $folder [join $deck \n]
    set ::env(PDK_ROOT) [::cocmix::kit::pdk_root]
    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    set simulated [::cocmix::figures::parse_print $output {node_cap node_resistance}]
    dict create design $design simulated $simulated
}

foreach kitName {sky130A ihp-sg13g2} {
    set node [ifNode $kitName]
    set nodeDesign [dict get $node design]
    set nodeCap [dict get $node simulated node_cap]
    set nodeResistance [dict get $node simulated node_resistance]
    set predictedCap [expr {[dict get $nodeDesign if_cap] - [dict get $nodeDesign if_cap_wiring]}]
    puts "$kitName IF node: predicted $predictedCap F and [dict get $nodeDesign if_resistance] ohm,\
        .ac $nodeCap F and $nodeResistance ohm"

    test size-if-node-$kitName-cap "IF node capacitance of the shipped $kitName sizes, less the wiring budget, within 5 % of an .ac of the node" -body {
        ::cocmix::figures::within_percent $predictedCap $nodeCap 5
    } -result 1

    test size-if-node-$kitName-resistance "IF node resistance of the shipped $kitName sizes within 5 % of the same .ac" -body {
        ::cocmix::figures::within_percent [dict get $nodeDesign if_resistance] $nodeResistance 5
    } -result 1

    test size-if-node-$kitName-parts "the parts of the IF node capacitance add up to it, and the follower's is the largest" -body {
        set parts [lmap part {quad load follower wiring} {dict get $nodeDesign if_cap_$part}]
        list [::cocmix::figures::within_percent [tcl::mathop::+ {*}$parts] [dict get $nodeDesign if_cap] 1e-9] \
            [expr {[dict get $nodeDesign if_cap_follower] == [tcl::mathfunc::max {*}$parts]}]
    } -result {1 1}

    test size-if-node-$kitName-budget "the old budget, 2 W drain_cap_per_um and the follower's Cgg from ft, fails the same comparison" -body {
        set nodeKit [::cocmix::kit::load $::root $kitName]
        set old [expr {2 * [dict get $nodeDesign quad_width] * [::cocmix::size::budget $nodeKit drain_cap_per_um] \
            + [dict get $nodeDesign follower_gm] / (2 * acos(-1) * [::cocmix::tables::lookup [::cocmix::size::table $nodeKit tt 27] ft_hz \
                [dict get $nodeDesign follower_length] [::cocmix::size::budget $nodeKit output_dc] [dict get $nodeDesign follower_vds] \
                [dict get $nodeDesign follower_vgs]]) * (1 - [dict get $nodeDesign follower_gain])}]
        ::cocmix::figures::within_percent $old $nodeCap 5
    } -result 0

    test size-if-node-$kitName-pole "the IF pole is 1/(2 pi R C) of the node's own figures" -body {
        ::cocmix::figures::within_percent [dict get $nodeDesign if_pole] \
            [expr {1 / (2 * acos(-1) * [dict get $nodeDesign if_resistance] * [dict get $nodeDesign if_cap])}] 1e-9
    } -result 1
}

# corners from the spec

test size-typical-1 {the typical point is 27 C, or the end of the range nearest to it} -body {
    lmap range {{-40 125} {50 125} {-55 0}} {
        ::cocmix::size::typical_temp [dict create temperatures [dict create min [lindex $range 0] max [lindex $range 1]]]
    }
} -result {27 50 0}

test size-wide-1 {a spec of -55 to 150 C is judged at its own extremes, with their tables built} -body {
    set wide [::cocmix::spec::load $::root [file join $::root tests cases spec_wide_temperature.tcl]]
    ::cocmix::tables::ensure $kit [::cocmix::size::table_corners $wide]
    set wideDesign [::cocmix::size::design $kit $wide]
    list [::cocmix::size::table_corners $wide] [dict get $wideDesign headroom_corner] \
        [expr {[dict get $wideDesign low_output_dc] < [dict get $design low_output_dc]}] \
        [expr {[dict get $wideDesign p1db_output_dbm] < [dict get $design p1db_output_dbm]}] \
        [file exists [::cocmix::tables::device_file $kit ss 150]]
} -result {{{tt 27} {ss -55} {ss 150}} {ss, -55 C, 1.62 V} 1 1 1}

test size-extremes-1 {the headroom takes the lower output of the two ends, in either order} -body {
    set cold [dict create process ss temp -40 vdd 1.62]
    set hot [dict create process ss temp 125 vdd 1.62]
    set forward [dict get [::cocmix::size::headroom_at $kit $spec $design [list $cold $hot]] headroom_corner]
    set backward [dict get [::cocmix::size::headroom_at $kit $spec $design [list $hot $cold]] headroom_corner]
    list $forward $backward
} -result {{ss, -40 C, 1.62 V} {ss, -40 C, 1.62 V}}

# predictions against the spec's limits

proc reportOf {limits design {rfDbm -30}} {
    set spec [dict create limits $limits rf_dbm $rfDbm]
    set base [dict create typical "tt, 27 C, 1.8 V" p1db_corner "tt, 27 C, 1.8 V" \
        gain_db 3.0 iip3_dbm 0.0 p1db_dbm -5.0 supply_ma 10.0 if_bandwidth 500e6]
    ::cocmix::size::report $spec [dict merge $base $design]
}

test size-report-1 {a gain 0.01 dB under its min is a miss} -body {
    reportOf {conversion_gain {min -4 unit dB}} {gain_db -4.01}
} -output "*MISS*" -match glob -result conversion_gain

test size-report-2 {a gain 0.01 dB over its min is met} -body {
    reportOf {conversion_gain {min -4 unit dB}} {gain_db -3.99}
} -result {}

test size-report-3 {a current 0.01 mA over its max is a miss, 0.01 mA under is met} -body {
    list [reportOf {supply_current {max 16 unit mA}} {supply_ma 16.01}] \
        [reportOf {supply_current {max 16 unit mA}} {supply_ma 15.99}]
} -output "*" -match glob -result {supply_current {}}

test size-report-4 {a stretch row that misses is printed but does not bind} -body {
    reportOf {if_bandwidth {min 2000 stretch true unit MHz}} {if_bandwidth 500e6}
} -output "*if_bandwidth*MISS*" -match glob -result {}

test size-report-5 {two missed rows are both returned, in the order of the spec} -body {
    list [reportOf {iip3 {min -3 unit dBm} p1db {min -12 unit dBm}} {iip3_dbm -4 p1db_dbm -13}] \
        [reportOf {p1db {min -12 unit dBm} iip3 {min -3 unit dBm}} {iip3_dbm -4 p1db_dbm -13}]
} -output "*" -match glob -result {{iip3 p1db} {p1db iip3}}

test size-report-6 {a row without a prediction is printed as such} -body {
    reportOf {lo_feedthrough {max -30 unit dBm}} {}
} -output "*lo_feedthrough*none*" -match glob -result {}

test size-report-7 {an RF level 9.9 dB under the predicted P1dB is warned of} -body {
    reportOf {p1db {min -12 unit dBm}} {p1db_dbm -5.0} -14.9
} -errorOutput "*warning: key 'rf_dbm' is -14.9 dBm, 9.9 dB under*" -match glob -result {}

test size-report-8 {an RF level 10.1 dB under the predicted P1dB is not} -body {
    reportOf {p1db {min -12 unit dBm}} {p1db_dbm -5.0} -15.1
} -errorOutput "" -result {}

test size-report-9 {a design without a predicted figure fails} -body {
    ::cocmix::size::report [dict create limits {iip3 {min -3 unit dBm}} rf_dbm -30] \
        [dict create typical tt p1db_dbm -5]
} -returnCodes error -match glob -result "*iip3_dbm*"

# whole runs of the sizer

test size-miss-1 {a gain limit of 6 dB is missed, printed as a MISS line, and the run exits non-zero} -body {
    lassign [sizeCase spec_high_gain.tcl] status output
    list $status [missLines $output] [string match "*predicted conversion_gain of tests/cases/spec_high_gain.tcl misses its limit*" $output]
} -result {1 conversion_gain 1}

test size-miss-2 {a supply current row of 10 mA, under the predicted 10.34 mA, is missed and the run exits non-zero} -body {
    lassign [sizeCase spec_low_current.tcl] status output
    list $status [missLines $output] [string match "*predicted supply_current of tests/cases/spec_low_current.tcl misses its limit*" $output]
} -result {1 supply_current 1}

test size-shipped-1 {the shipped specs size without a miss} -body {
    lmap name {sky130A ihp-sg13g2} {
        set file [file join $::root build $name sizes.tcl]
        set kitData [::cocmix::kit::load $::root $name]
        set shipped [::cocmix::spec::load $::root [file join $::root specs $name.tcl]]
        set sized [::cocmix::size::read $kitData $shipped specs/$name.tcl]
        ::cocmix::size::report $shipped [dict get $sized design]
    }
} -output "*" -match glob -result {{} {}}

test size-refuse-1 {a spec of a kit that is not on this machine never reaches the sizer, and nothing is written} -body {
    set before [file mtime [sizesPath]]
    set status [catch {exec [file join $::root bin cocmix] size [file join $::root tests cases spec_nokit.tcl] 2>@1} output]
    list $status [string match "*kit*nokit*" $output] [expr {[file mtime [sizesPath]] == $before}]
} -result {1 1 1}

test size-refuse-2 {a triode margin that leaves no VDS names its budget line and the corner} -body {
    set tight [dict replace $kit budget [dict replace [dict get $kit budget] vi_triode_margin 0.5]]
    ::cocmix::size::design $tight $spec
} -returnCodes error -match glob -result "*budget line 'vi_triode_margin' cannot be met at tt, 27 C, 1.8 V*"

test size-refuse-3 {a missing budget line is named} -body {
    set short [dict replace $kit budget [dict remove [dict get $kit budget] core_gain]]
    ::cocmix::size::design $short $spec
} -returnCodes error -match glob -result "*no budget line 'core_gain'*"

# an overdrive of 0.25 V leaves a quiescent VDS of 0.092 V, inside the table,
# so only a common-source bisection that probes under the table refuses it
test size-refuse-4 {an overdrive of 0.25 V sizes, with its quiescent VDS inside the table} -body {
    set low [dict replace $kit budget [dict replace [dict get $kit budget] vi_overdrive 0.25]]
    set lowDesign [::cocmix::size::design $low $spec]
    expr {[dict get $lowDesign vi_vds_quiet] > 0.05 && [dict get $lowDesign vi_vds_quiet] < 0.1}
} -result 1

test size-refuse-6 {an overdrive whose quiescent VDS falls below the tables names its budget line} -body {
    set low [dict replace $kit budget [dict replace [dict get $kit budget] vi_overdrive 0.12]]
    ::cocmix::size::design $low $spec
} -returnCodes error -match glob -result "*budget line 'vi_overdrive' cannot be met at tt*past the table*"

test size-refuse-7 {the same overdrive with a 60 mV triode margin names the overdrive line} -body {
    set low [dict replace $kit budget [dict replace [dict get $kit budget] vi_overdrive 0.12 vi_triode_margin 0.06]]
    ::cocmix::size::design $low $spec
} -returnCodes error -match glob -result "*budget line 'vi_overdrive' cannot be met at tt*past the table*"

test size-refuse-5 {an LO of 15 dBm that the V-I pair cannot carry is refused with the key named} -body {
    lassign [sizeCase spec_strong_lo.tcl] status output
    list $status [string match "*budget line*'lo_dbm' = 15*" $output]
} -result {1 1}

# IF drop ceiling

test size-ceiling-1 {the shipped specs clear the P1dB limit at the budget's core gain, so the ceiling leaves them alone} -body {
    lmap name {sky130A ihp-sg13g2} {
        set kitData [::cocmix::kit::load $::root $name]
        set shipped [::cocmix::spec::load $::root [file join $::root specs $name.tcl]]
        set sized [dict get [::cocmix::size::read $kitData $shipped specs/$name.tcl] design]
        list [dict exists $sized core_gain_budget] [dict get $sized core_gain]
    }
} -result {{0 1.35} {0 0.9}}

set lowLo tests/cases/study_sky130_supply_1v7_lo_m6dbm.tcl

test size-ceiling-5 {the shipped specs size at their kit's budget core gain, so the ceiling leaves them alone} -body {
    lmap name {sky130A ihp-sg13g2} {
        set kitData [::cocmix::kit::load $::root $name]
        set shipped [::cocmix::spec::load $::root [file join $::root specs $name.tcl]]
        set sized [dict get [::cocmix::size::read $kitData $shipped specs/$name.tcl] design]
        list [dict exists $sized core_gain_budget] \
            [expr {[dict get $sized core_gain] == [dict get $kitData budget core_gain]}]
    }
} -result {{0 1} {0 1}}

test size-ceiling-2 {1.7 V with a -6 dBm LO sizes with a lower core gain and its P1dB within 0.05 dB over the limit} -body {
    lassign [sizeCase [file tail $lowLo]] status output
    set lowSpec [::cocmix::spec::load $::root [file join $::root $lowLo]]
    set lowDesign [dict get [::cocmix::size::read $kit $lowSpec $lowLo] design]
    list $status [string match "*core gain * under the budget's 1.35*" $output] \
        [expr {[dict get $lowDesign core_gain] < 1.35}] [dict get $lowDesign p1db_corner] \
        [expr {[dict get $lowDesign p1db_dbm] >= -12 && [dict get $lowDesign p1db_dbm] < -11.95}]
} -result {0 1 1 {ss, -40 C, 1.53 V} 1}

test size-ceiling-3 {RD 0.5 % over the cut one clips under the limit} -body {
    set corners {}
    foreach corner [::cocmix::size::extremes $lowSpec] {
        lappend corners $corner [::cocmix::size::table $kit [dict get $corner process] [dict get $corner temp]]
    }
    lmap scale {1.0 1.005} {
        ::cocmix::size::clears_limit $kit $lowDesign $corners -12 $scale
    }
} -result {1 0}

test size-ceiling-4 {one corner that clips fails the ceiling in either order} -body {
    set cold [::cocmix::size::table $kit ss -40]
    set nominal [list [dict create process ss temp -40 vdd 1.62] $cold]
    set low [list [dict create process ss temp -40 vdd 1.45] $cold]
    list [::cocmix::size::clears_limit $kit $design $nominal -12 1.0] \
        [::cocmix::size::clears_limit $kit $design [concat $nominal $low] -12 1.0] \
        [::cocmix::size::clears_limit $kit $design [concat $low $nominal] -12 1.0]
} -result {1 0 0}

test size-ceiling-5 {outputs that no RD lifts over the sink VDSAT are refused on the if_drop line} -body {
    set high [dict replace $kit budget [dict replace [dict get $kit budget] sink_vdsat 1.5]]
    ::cocmix::size::if_drop_ceiling $high $spec $design
} -returnCodes error -match glob -result "budget line 'if_drop' cannot be met at ss, -40 C, 1.62 V: no load resistor*"

# sizes made from another spec

test size-other-1 {netlist refuses sizes made from another spec and names both} -body {
    withTrialSizes {
        set status [catch {exec tclsh [file join $::root bin cocmix] netlist [file join $::root specs sky130A.tcl] \
            -out [file join $::root build tests other_spec.spice] 2>@1} output]
    }
    list $status [string match "*made from tests/cases/spec_trial_level.tcl*not from specs/sky130A.tcl*" $output] \
        [file exists [file join $::root build tests other_spec.spice]]
} -result {1 1 0}

test size-other-2 {sim refuses sizes made from another spec and names both} -body {
    withTrialSizes {
        set status [catch {exec tclsh [file join $::root bin cocmix] sim [file join $::root specs sky130A.tcl] 2>@1} output]
    }
    list $status [string match "*made from tests/cases/spec_trial_level.tcl*not from specs/sky130A.tcl*" $output]
} -result {1 1}

test size-other-3 {the trial spec itself is accepted by the same check} -body {
    withTrialSizes {
        set trial [::cocmix::spec::load $::root [file join $::root tests cases spec_trial_level.tcl]]
        set sized [::cocmix::size::read $::kit $trial tests/cases/spec_trial_level.tcl]
    }
    dict get $sized spec file
} -result tests/cases/spec_trial_level.tcl

test size-other-4 {sizes that record no spec are refused} -body {
    set saved [sizesPath].saved
    file copy -force [sizesPath] $saved
    try {
        set handle [open [sizesPath] w]
        puts $handle "dict create sizes {} design {}"
        close $handle
        ::cocmix::size::read $kit $spec specs/sky130A.tcl
    } finally {
        file rename -force $saved [sizesPath]
    }
} -returnCodes error -match glob -result "*records no spec*"

test size-other-5 {missing sizes are refused with the command that makes them} -body {
    set saved [sizesPath].saved
    file rename -force [sizesPath] $saved
    try {
        ::cocmix::size::read $kit $spec specs/sky130A.tcl
    } finally {
        file rename -force $saved [sizesPath]
    }
} -returnCodes error -match glob -result "*run cocmix size specs/sky130A.tcl first*"

# trial specs write their own files

proc fileDigest {path} {
    ::sha2::sha256 -hex -filename $path
}

test size-trial-1 {a trial spec sizes into build/sky130A/NAME-KEY/ and leaves the shipped sizes as they were} -body {
    set home [::cocmix::spec::home $kit tests/cases/spec_trial_level.tcl]
    file delete -force $home
    set before [fileDigest [sizesPath]]
    lassign [sizeCase spec_trial_level.tcl] status output
    set sized [::cocmix::size::read $kit \
        [::cocmix::spec::load $::root [file join $::root tests cases spec_trial_level.tcl]] tests/cases/spec_trial_level.tcl]
    list $status [string match "*in [::cocmix::spec::relative $::root $home]/sizes.tcl*" $output] \
        [expr {[fileDigest [sizesPath]] eq $before}] [dict get $sized spec file]
} -result {0 1 1 tests/cases/spec_trial_level.tcl}

test size-trial-2 {a weak LO is refused with the key that differs from the shipped spec, in short numbers} -body {
    lassign [sizeCase spec_weak_lo.tcl] status output
    list $status [string match "*'lo_dbm' = -40 (shipped -1.9)*" $output] \
        [regexp {[0-9]\.[0-9]{6,}} $output]
} -result {1 1 0}

test size-trial-3 {a trial netlist and trial benches without -out go under build/sky130A/NAME-KEY/, and design/ and benches/ stay as they were} -body {
    set shippedNetlist [file join $::root design sky130A gilbert_mixer.spice]
    set shippedDeck [file join $::root benches sky130A conversion.sp]
    set before [list [fileDigest $shippedNetlist] [fileDigest $shippedDeck]]
    set case [file join $::root tests cases spec_trial_level.tcl]
    lassign [sizeCase spec_trial_level.tcl] status output
    set home [::cocmix::spec::home $kit tests/cases/spec_trial_level.tcl]
    file delete -force [file join $home gilbert_mixer.spice] [file join $home benches]
    exec tclsh [file join $::root bin cocmix] netlist $case 2>@1
    exec tclsh [file join $::root bin cocmix] benches $case 2>@1
    set after [list [fileDigest $shippedNetlist] [fileDigest $shippedDeck]]
    list $status [file exists [file join $home gilbert_mixer.spice]] \
        [file exists [file join $home benches conversion.sp]] [expr {$before eq $after}]
} -result {0 1 1 1}

test size-margin-1 {a row with both bounds takes the nearer one, from either side} -body {
    lmap value {5 9 1 -1 11} {
        ::cocmix::size::margin $value {min 0 max 10 unit dB}
    }
} -result {5 1 1 -1 -1}

# trial folders keyed by path

test size-home-1 {two trials of one file name in two folders get two folders, named and keyed by path} -body {
    set first [::cocmix::spec::home $kit a/trial.tcl]
    set second [::cocmix::spec::home $kit b/trial.tcl]
    set key [string range [::sha2::sha256 -hex a/trial.tcl] 0 11]
    list [expr {$first ne $second}] [expr {[file tail $first] eq "trial-$key"}] \
        [::cocmix::spec::relative $::root [file dirname $first]]
} -result {1 1 build/sky130A}

test size-home-2 {a trial named sweep keeps its sizes and its sweep apart from the shipped spec's sweep} -body {
    set shipped [::cocmix::spec::home $kit specs/sky130A.tcl]
    set trial [::cocmix::spec::home $kit trials/sweep.tcl]
    list [::cocmix::spec::relative $::root $shipped] \
        [expr {[file join $trial sweep] ne [file join $shipped sweep]}] \
        [expr {[file join $shipped sweep] ni [list $trial [file dirname [::cocmix::size::path $kit trials/sweep.tcl]]]}]
} -result {build/sky130A 1 1}

test size-home-3 {the sizes of a trial lie in its own folder, and the shipped sizes where they were} -body {
    list [::cocmix::spec::relative $::root [::cocmix::size::path $kit specs/sky130A.tcl]] \
        [expr {[file dirname [::cocmix::size::path $kit tests/cases/spec_trial_level.tcl]] eq [::cocmix::spec::home $kit tests/cases/spec_trial_level.tcl]}]
} -result {build/sky130A/sizes.tcl 1}

# the line, corner and key that a refusal names

test size-blame-1 {an LO of -15 dBm is refused on the core gain line at the typical corner, with lo_dbm named} -body {
    lassign [sizeCase spec_lo_m15dbm.tcl] status output
    list $status [string match "*budget line 'core_gain' cannot be met at tt, 27 C, 1.8 V (spec keys that differ from specs/sky130A.tcl: 'lo_dbm' = -15 (shipped -1.9)): *IF DC*" $output] \
        [regexp {nmos_(ss|ff|sf|fs)_} $output]
} -result {1 1 0}

test size-blame-2 {an LO of -12 dBm is refused on the same line and corner} -body {
    lassign [sizeCase spec_lo_m12dbm.tcl] status output
    list $status [string match "*budget line 'core_gain' cannot be met at tt, 27 C, 1.8 V (spec keys that differ from specs/sky130A.tcl: 'lo_dbm' = -12 (shipped -1.9)): *IF DC*" $output] \
        [regexp {nmos_(ss|ff|sf|fs)_} $output]
} -result {1 1 0}

test size-blame-3 {every budget line that a step names has its spec keys} -body {
    set handle [open [file join $::root cocmix size.tcl]]
    set source [read $handle]
    close $handle
    set lines {}
    foreach {match line} [regexp -all -inline {::cocmix::size::(?:stage|infeasible) ([a-z_]+)} $source] {
        lappend lines $line
    }
    set lines [lsort -unique $lines]
    list [expr {[llength $lines] >= 8}] [lmap line $lines {
        if {[dict exists $::cocmix::size::specKeys $line]} continue
        set line
    }]
} -result {1 {}}

test size-blame-4 {the shipped spec with a core gain that its LO cannot give names the keys of the core gain line} -body {
    set greedy [dict replace $kit budget [dict replace [dict get $kit budget] core_gain 20]]
    ::cocmix::size::design $greedy $spec
} -returnCodes error -match glob \
    -result "budget line 'core_gain' cannot be met at tt, 27 C, 1.8 V (spec keys 'lo_dbm' = -1.9, 'lo_hz' = 2.3e9, 'rf_hz' = 2.4e9, 'supply nominal' = 1.8): *"

test size-blame-5 {a sink VDSAT that no VGS reaches names the sink line at the typical corner} -body {
    set deep [dict replace $kit budget [dict replace [dict get $kit budget] sink_vdsat 5]]
    ::cocmix::size::design $deep $spec
} -returnCodes error -match glob -result "budget line 'sink_vdsat' cannot be met at tt, 27 C, 1.8 V (spec keys 'supply nominal' = 1.8): VDSAT 5 V is not reached*"
