namespace eval ::cocmix::size {
    variable pi [expr {acos(-1)}]
    variable phases 64
    variable bond 1e-9
    variable typicalTemp 27
    variable fitSteps {0.05 0.1}
    variable loPhases 16
    variable triodeWidth 0.05
    variable triodeDegree 5
    variable drainDegree 3
    variable switchTerms 6
    variable switchMargin 0.12
    variable stage {follower_gain tt}

    # small-signal margin in dB
    variable smallSignal 10

    # row, figure, scale and unit
    variable predicted {
        conversion_gain {gain_db 1 dB}
        iip3 {iip3_dbm 1 dBm}
        p1db {p1db_dbm 1 dBm}
        supply_current {supply_ma 1 mA}
        if_bandwidth {if_bandwidth 1e-6 MHz}
    }

    # spec keys per budget line
    variable specKeys {
        follower_gain {{supply nominal}}
        sink_vdsat {{supply nominal}}
        vi_overdrive {lo_dbm lo_hz}
        vi_triode_margin {lo_dbm lo_hz}
        core_gain {lo_dbm lo_hz rf_hz {supply nominal}}
        if_drop {{supply nominal} {supply tolerance} {temperatures min} {temperatures max} {limits p1db min}}
        wiring_cap {lo_dbm {supply nominal}}
        reference_current {{supply nominal}}
        linearity {rf_dbm lo_dbm lo_hz}
        resistor_min_length {lo_dbm {supply nominal}}
    }
}

proc ::cocmix::size::main {root arguments} {
    lassign [::cocmix::spec::arguments $arguments {} "cocmix size SPEC"] specFile
    lassign [::cocmix::spec::load_with_kit $root $specFile] spec name kit
    ::cocmix::tables::ensure $kit [::cocmix::size::table_corners $spec]
    set design [::cocmix::size::design $kit $spec]
    set path [::cocmix::size::write $kit $spec $name $design]
    puts "sizes of [dict get $kit name] from $name in [::cocmix::spec::relative $root $path]"
    if {[dict exists $design core_gain_budget]} {
        puts [format "core gain %.3f, under the budget's %s, so that the IF outputs clear the sink at the P1dB limit" \
            [dict get $design core_gain] [dict get $design core_gain_budget]]
    }
    set misses [::cocmix::size::report $spec $design]
    if {[llength $misses]} {
        error "the predicted [join $misses {, }] of $name [expr {[llength $misses] > 1 ? "miss their limits" : "misses its limit"}].\
            The sizes are written so that they can be studied."
    }
}

proc ::cocmix::size::typical_temp {spec} {
    variable typicalTemp
    expr {min(max($typicalTemp, [dict get $spec temperatures min]), [dict get $spec temperatures max])}
}

# headroom corners
proc ::cocmix::size::extremes {spec} {
    set low [expr {[dict get $spec supply nominal] * (1 - [dict get $spec supply tolerance])}]
    set found {}
    foreach key {min max} {
        lappend found [dict create process ss temp [dict get $spec temperatures $key] vdd $low]
    }
    return $found
}

proc ::cocmix::size::table_corners {spec} {
    set pairs [list [list tt [::cocmix::size::typical_temp $spec]]]
    foreach corner [::cocmix::size::extremes $spec] {
        lappend pairs [list [dict get $corner process] [dict get $corner temp]]
    }
    return $pairs
}

proc ::cocmix::size::table {kit process temp} {
    set file [::cocmix::tables::device_file $kit $process $temp]
    if {![file exists $file]} {
        error "the table [file tail $file] of [dict get $kit name] is missing; cocmix size builds it"
    }
    ::cocmix::tables::read_device $file
}

proc ::cocmix::size::corner_name {corner} {
    format "%s, %s C, %s V" [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]
}

proc ::cocmix::size::budget {kit key} {
    set budget [dict get $kit budget]
    if {![dict exists $budget $key]} {
        error "kits/[dict get $kit name]/kit.tcl has no budget line '$key'"
    }
    dict get $budget $key
}

# the error code carries the line and corner, so that the message can be
# rebuilt with the spec keys
proc ::cocmix::size::infeasible {line corner message} {
    return -code error -errorcode [list COCMIX INFEASIBLE $line $corner $message] \
        "budget line '$line' cannot be met at $corner: $message"
}

# refusal at the present stage
proc ::cocmix::size::refuse {message} {
    variable stage
    ::cocmix::size::infeasible {*}$stage $message
}

# bisection, geometric for widths
proc ::cocmix::size::bisect {low high steps below {scale linear}} {
    for {set step 0} {$step < $steps} {incr step} {
        if {$scale eq "log"} {
            set middle [expr {sqrt($low * $high)}]
        } else {
            set middle [expr {($low + $high) / 2.0}]
        }
        if {[{*}$below $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    list $low $high
}

proc ::cocmix::size::gmb {table length vsb vds vgs} {
    set step 0.02
    set low [expr {max(0.0, $vsb - $step)}]
    set high [expr {min(0.8, $vsb + $step)}]
    set idLow [::cocmix::tables::lookup $table id_w $length $low $vds $vgs]
    set idHigh [::cocmix::tables::lookup $table id_w $length $high $vds $vgs]
    expr {($idLow - $idHigh) / ($high - $low)}
}

# the common source and both switch currents at each LO phase
proc ::cocmix::size::lo_phases {table design loAmplitude} {
    variable pi
    variable phases
    set points {}
    for {set index 0} {$index < $phases} {incr index} {
        set angle [expr {2 * $pi * $index / $phases}]
        set gate1 [expr {[dict get $design vb_lo] + $loAmplitude * sin($angle)}]
        set gate2 [expr {[dict get $design vb_lo] - $loAmplitude * sin($angle)}]
        lassign [::cocmix::size::common_source $table $design $gate1 $gate2 [dict get $design vb_rf] \
            [expr {min([dict get $design vb_rf], 0.78)}] 40] source i1 i2 iv
        lappend points [dict create angle $angle gate1 $gate1 gate2 $gate2 source $source i1 $i1 i2 $i2 iv $iv]
    }
    return $points
}

proc ::cocmix::size::switch_pair {table design loAmplitude} {
    variable pi
    variable phases
    set sources {}
    set currents {}
    set fundamental 0.0
    foreach point [::cocmix::size::lo_phases $table $design $loAmplitude] {
        dict with point {}
        lappend sources $source
        lappend currents $iv
        set fundamental [expr {$fundamental + 2.0 * ($i1 - $i2) / ($i1 + $i2) * sin($angle) / $phases}]
    }
    dict create source_mean [::cocmix::size::mean $sources] \
        source_peak [tcl::mathfunc::max {*}$sources] \
        current_mean [::cocmix::size::mean $currents] \
        switching [expr {$fundamental / (4 / $pi)}]
}

# small-signal conversion over the LO period
# at each LO phase the quad and the V-I device sit at the large-signal point of
# common_source, and the RF current and the IF drain voltage are small signals
# on it, so the IF current is the LO fundamental of a time-varying gain
proc ::cocmix::size::conversion {table design loAmplitude rfHz} {
    variable pi
    set points {}
    foreach phase [::cocmix::size::lo_phases $table $design $loAmplitude] {
        set point [::cocmix::size::vi_small_signal $table $design [dict get $phase source]]
        dict set point angle [dict get $phase angle]
        foreach side {1 2} {
            dict for {key value} [::cocmix::size::switch_small_signal $table $design [dict get $phase gate$side] \
                [dict get $phase source] [dict get $phase i$side]] {
                dict set point $key$side $value
            }
        }
        lappend points $point
    }
    set sourceCap [expr {([dict get $design vi_width] + 2 * [dict get $design quad_width]) \
        * [dict get $design drain_cap_per_um]}]
    ::cocmix::size::phase_sum $points [expr {2 * $pi * $rfHz * $sourceCap}]
}

# IF current per differential gate volt and the IF conductance of each quad
# output, from per-phase small-signal figures of one pair (the other pair is the
# same half a period later)
proc ::cocmix::size::phase_sum {points susceptance} {
    set count [llength $points]
    if {$count < 4} {
        error "the conversion needs at least 4 LO phases, got $count"
    }
    set fundamental 0.0
    set conductance 0.0
    set steered 0
    set transconductance 0.0
    foreach point $points {
        foreach key {angle gm gds gm1 gds1 gm2 gds2} {
            if {![dict exists $point $key] || [catch {expr {abs([dict get $point $key]) < 1e300}} finite] || !$finite} {
                error "a phase of the conversion has no number '$key'"
            }
            set $key [dict get $point $key]
        }
        set y1 [expr {$gm1 + $gds1}]
        set y2 [expr {$gm2 + $gds2}]
        set total [expr {hypot($y1 + $y2 + $gds, $susceptance)}]
        set split [expr {($y1 - $y2) / ($y1 + $y2)}]
        set fundamental [expr {$fundamental + 2.0 * $gm * ($y1 - $y2) / $total * sin($angle) / $count}]
        set transconductance [expr {$transconductance + $gm * ($y1 + $y2) / $total / $count}]

        # drains at +1/2 and -1/2: both switches on the positive output, one from each pair
        set real [expr {$y1 + $y2 + $gds}]
        set tail [expr {0.5 * ($gds1 - $gds2) / $real}]
        set first [expr {0.5 * $gds1 - $y1 * $tail}]
        set second [expr {0.5 * $gds2 + $y2 * $tail}]
        set conductance [expr {$conductance + ($first + $second) / 0.5 / $count}]
        if {abs($split) >= 0.9} {
            incr steered
        }
    }
    dict create conversion [expr {abs($fundamental) / 2}] output_conductance $conductance \
        steered_fraction [expr {double($steered) / $count}] transconductance $transconductance
}

# gm stands for gm + gmb; below the table the switch is taken as exponential
# with the figures of the lowest tabled VGS
proc ::cocmix::size::switch_small_signal {table design gate source current} {
    set length [dict get $design quad_length]
    set width [dict get $design quad_width]
    set vsb [expr {min(0.8, $source)}]
    set vds [expr {min([dict get $design if_dc] - $source, [lindex [dict get $table grid vds] end])}]
    set vgs [expr {max($gate - $source, [lindex [::cocmix::tables::vgs_range $table] 0])}]
    set density [::cocmix::tables::lookup $table id_w $length $vsb $vds $vgs]
    set gm [::cocmix::tables::lookup $table gm_id $length $vsb $vds $vgs]
    set gmb [expr {$width * [::cocmix::size::gmb $table $length $vsb $vds $vgs] / ($width * $density)}]
    set gds [::cocmix::tables::lookup $table gds_id $length $vsb $vds $vgs]
    dict create gm [expr {$current * ($gm + $gmb)}] gds [expr {$current * $gds}]
}

# under the lowest tabled VDS the triode device is linear in VDS, as in vi_density
proc ::cocmix::size::vi_small_signal {table design source} {
    set length [dict get $design vi_length]
    set width [dict get $design vi_width]
    set vgs [dict get $design vb_rf]
    set lowest [lindex [dict get $table grid vds] 0]
    set vds [expr {max($source, $lowest)}]
    set scale [expr {max($source, 0.0) / $vds}]
    set current [expr {$width * [::cocmix::tables::lookup $table id_w $length 0 $vds $vgs]}]
    set gm [expr {$scale * $current * [::cocmix::tables::lookup $table gm_id $length 0 $vds $vgs]}]
    if {$source < $lowest} {
        set gds [expr {$current / $lowest}]
    } else {
        set gds [expr {$current * [::cocmix::tables::lookup $table gds_id $length 0 $vds $vgs]}]
    }
    dict create gm $gm gds $gds
}

# the common source solves W_sw (id(VG1 - VS) + id(VG2 - VS)) = W_vi id_vi(VGS_rf, VS)
proc ::cocmix::size::common_source {table design gate1 gate2 gateRf high steps} {
    set test [list ::cocmix::size::switches_carry_more $table $design $gate1 $gate2 $gateRf]
    set source [expr {[tcl::mathop::+ {*}[::cocmix::size::bisect 0.01 $high $steps $test]] / 2.0}]
    list $source {*}[::cocmix::size::pair_currents $table $design $gate1 $gate2 $gateRf $source]
}

proc ::cocmix::size::switches_carry_more {table design gate1 gate2 gateRf source} {
    lassign [::cocmix::size::pair_currents $table $design $gate1 $gate2 $gateRf $source] i1 i2 iv
    expr {$i1 + $i2 > $iv}
}

proc ::cocmix::size::pair_currents {table design gate1 gate2 gateRf source} {
    set switchLength [dict get $design quad_length]
    set switchWidth [dict get $design quad_width]
    set vsb [expr {min(0.8, $source)}]
    set vds [expr {[dict get $design if_dc] - $source}]
    set i1 [::cocmix::size::switch_current $table $switchLength $vsb $vds [expr {$gate1 - $source}] $switchWidth]
    set i2 [::cocmix::size::switch_current $table $switchLength $vsb $vds [expr {$gate2 - $source}] $switchWidth]
    set iv [expr {[dict get $design vi_width] * [::cocmix::size::vi_density $table [dict get $design vi_length] $source $gateRf]}]
    list $i1 $i2 $iv
}

# the triode current is taken as linear in VDS below the lowest tabled VDS
proc ::cocmix::size::vi_density {table length vds vgs} {
    set lowest [lindex [dict get $table grid vds] 0]
    if {$vds < $lowest} {
        return [expr {[::cocmix::tables::lookup $table id_w $length 0 $lowest $vgs] * max($vds, 0.0) / $lowest}]
    }
    ::cocmix::tables::lookup $table id_w $length 0 $vds $vgs
}

proc ::cocmix::size::switch_current {table length vsb vds vgs width} {
    set curve [dict get $table grid vds]
    set vds [expr {min($vds, [lindex $curve end])}]
    set lowest [lindex [dict get $table curves [list [expr {double($length)}] 0.0 [lindex $curve 0]]] 0 0]
    if {$vgs < $lowest} {
        set atLowest [::cocmix::tables::lookup $table id_w $length $vsb $vds $lowest]
        # the switch is off below the table, so a slope of 90 mV a decade stands in
        return [expr {$width * $atLowest * pow(10, ($vgs - $lowest) / 0.09)}]
    }
    expr {$width * [::cocmix::tables::lookup $table id_w $length $vsb $vds $vgs]}
}

proc ::cocmix::size::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc ::cocmix::size::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# errors named by budget line
# an error without a line of its own is charged to the stage that was running,
# so every step sets its line and the corner whose table it reads
proc ::cocmix::size::design {kit spec} {
    variable stage {follower_gain tt}
    variable specKeys
    if {[catch {::cocmix::size::steps $kit $spec} result options]} {
        if {[string match "*has no budget line*" $result]} {
            return -options $options $result
        }
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {COCMIX INFEASIBLE}} {
            lassign [lrange $code 2 end] line corner result
        } else {
            lassign $stage line corner
        }
        set keys [::cocmix::spec::differences $kit $spec]
        if {[llength $keys]} {
            set from " (spec keys that differ from specs/[dict get $kit name].tcl: [join $keys {, }])"
        } else {
            set keys {}
            if {[dict exists $specKeys $line]} {
                set keys [lmap key [dict get $specKeys $line] {
                    format "'%s' = %s" $key [dict get $spec {*}$key]
                }]
            }
            set from [expr {[llength $keys] ? " (spec keys [join $keys {, }])" : ""}]
        }
        return -code error -errorcode [list COCMIX INFEASIBLE $line $corner $result] \
            "budget line '$line' cannot be met at $corner$from: $result"
    }
    return $result
}

proc ::cocmix::size::stage {line corner} {
    variable stage [list $line $corner]
}

proc ::cocmix::size::steps {kit spec} {
    set typical [dict create process tt temp [::cocmix::size::typical_temp $spec] \
        vdd [dict get $spec supply nominal]]
    set tt [::cocmix::size::table $kit tt [dict get $typical temp]]
    set design [dict create kit [dict get $kit name] vdd [dict get $typical vdd] \
        typical [::cocmix::size::corner_name $typical]]
    foreach key {vi_length quad_length follower_length sink_length} {
        dict set design $key [::cocmix::size::budget $kit $key]
    }
    set design [::cocmix::size::follower $kit $tt $design]
    set design [::cocmix::size::vi_bias $kit $tt $design]
    set design [::cocmix::size::switch_quad $kit $spec $tt $design]
    set design [::cocmix::size::transconductance $kit $spec $tt $design]
    set design [::cocmix::size::load_resistor $kit $tt $design]
    set design [::cocmix::size::if_drop_ceiling $kit $spec $design]
    set design [::cocmix::size::bias $kit $tt $design]
    set design [::cocmix::size::poles $kit $tt $design]
    set design [::cocmix::size::headroom $kit $spec $design]
    set design [::cocmix::size::linearity $kit $spec $tt $design]
    ::cocmix::size::typical_figures $kit $tt $design
}

# step 1, follower width
proc ::cocmix::size::follower {kit tt design} {
    set current [::cocmix::size::budget $kit follower_current]
    set target [::cocmix::size::budget $kit follower_gain]
    set outputDc [::cocmix::size::budget $kit output_dc]
    set vds [expr {[dict get $design vdd] - [::cocmix::size::budget $kit if_drop] - $outputDc}]

    # sink output conductance
    ::cocmix::size::stage sink_vdsat [dict get $design typical]
    set sinkVdsat [::cocmix::size::budget $kit sink_vdsat]
    set sinkLength [dict get $design sink_length]
    set sinkVgs [::cocmix::size::vgs_for_vdsat $tt $sinkLength $outputDc $sinkVdsat]
    set sinkGds [expr {$current * [::cocmix::tables::lookup $tt gds_id $sinkLength 0 $outputDc $sinkVgs]}]
    dict set design follower_vds $vds
    dict set design sink_vgs $sinkVgs
    dict set design sink_gds $sinkGds

    ::cocmix::size::stage follower_gain [dict get $design typical]
    set test [list ::cocmix::size::follower_short $tt $design $current $outputDc $vds $sinkGds $target]
    lassign [::cocmix::size::bisect 1.0 2000.0 40 $test log] low high
    if {$high >= 1999} {
        ::cocmix::size::infeasible follower_gain [dict get $design typical] \
            "no follower width reaches a gain of $target into 50 ohm"
    }
    set figures [::cocmix::size::follower_at $tt $design $current $outputDc $vds $sinkGds $high]
    dict set design follower_width [::cocmix::size::round_width $high]
    dict for {key value} $figures {
        dict set design follower_$key $value
    }
    return $design
}

proc ::cocmix::size::follower_short {tt design current outputDc vds sinkGds target width} {
    set figures [::cocmix::size::follower_at $tt $design $current $outputDc $vds $sinkGds $width]
    expr {[dict get $figures gain] < $target}
}

proc ::cocmix::size::follower_at {tt design current outputDc vds sinkGds width} {
    set length [dict get $design follower_length]
    set vgs [::cocmix::tables::vgs_for $tt id_w [expr {$current / $width}] $length $outputDc $vds]
    set gm [expr {$current * [::cocmix::tables::lookup $tt gm_id $length $outputDc $vds $vgs]}]
    set gmb [expr {$width * [::cocmix::size::gmb $tt $length $outputDc $vds $vgs]}]
    set gds [expr {$current * [::cocmix::tables::lookup $tt gds_id $length $outputDc $vds $vgs]}]
    dict create vgs $vgs gm $gm gmb $gmb \
        gain [::cocmix::size::follower_gain $gm $gmb [expr {$gds + $sinkGds}] 50.0]
}

# step 2, V-I bias
proc ::cocmix::size::vi_bias {kit tt design} {
    ::cocmix::size::stage vi_overdrive [dict get $design typical]
    set length [dict get $design vi_length]
    set overdrive [::cocmix::size::budget $kit vi_overdrive]
    set vgs [expr {$overdrive + [::cocmix::tables::lookup $tt vth $length 0 0.1 [expr {0.6 + $overdrive}]]}]
    for {set step 0} {$step < 10} {incr step} {
        set vgs [expr {$overdrive + [::cocmix::tables::lookup $tt vth $length 0 0.1 $vgs]}]
    }
    dict set design vb_rf $vgs
    dict set design vi_vdsat [::cocmix::tables::lookup $tt vdsat $length 0 0.1 $vgs]
    return $design
}

# steps 3-4, quad and lift
proc ::cocmix::size::switch_quad {kit spec tt design} {
    variable pi
    variable bond
    ::cocmix::size::stage vi_overdrive [dict get $design typical]
    set coreCurrent [::cocmix::size::budget $kit core_current]
    set margin [::cocmix::size::budget $kit vi_triode_margin]
    set quadLength [dict get $design quad_length]
    set quadOverdrive [::cocmix::size::budget $kit quad_overdrive]
    set vdsat [dict get $design vi_vdsat]
    set loHz [dict get $spec lo_hz]
    set loAmplitude [expr {[::cocmix::figures::side_amplitude [dict get $spec lo_dbm]] * 50 \
        / hypot(100, 2 * $pi * $loHz * $bond)}]
    dict set design lo_gate_amplitude $loAmplitude
    dict set design if_dc [expr {[dict get $design vdd] - [::cocmix::size::budget $kit if_drop]}]

    set lift 0.03
    for {set pass 0} {$pass < 6} {incr pass} {
        set vdsQuiet [expr {$vdsat - $margin - $lift}]
        if {$vdsQuiet < 0.02} {
            ::cocmix::size::infeasible vi_triode_margin [dict get $design typical] \
                "the V-I pair has VDSAT [format %.3f $vdsat] V, which leaves no VDS under the triode rule with a lift of [format %.3f $lift] V"
        }
        set density [::cocmix::tables::lookup $tt id_w [dict get $design vi_length] 0 $vdsQuiet [dict get $design vb_rf]]
        dict set design vi_width [expr {$coreCurrent / $density}]
        set switchVth [::cocmix::tables::lookup $tt vth $quadLength [expr {min(0.8, $vdsQuiet)}] 1.0 0.7]
        set switchVgs [expr {$switchVth + $quadOverdrive}]
        set switchDensity [::cocmix::tables::lookup $tt id_w $quadLength $vdsQuiet 1.0 $switchVgs]
        dict set design quad_width [expr {$coreCurrent / 2 / $switchDensity}]
        dict set design vb_lo [expr {$vdsQuiet + $switchVgs}]
        set pair [::cocmix::size::switch_pair $tt $design $loAmplitude]
        set lift [expr {[dict get $pair source_mean] - $vdsQuiet}]
    }
    dict set design vi_vds_quiet $vdsQuiet
    dict set design vi_vds_mean [dict get $pair source_mean]
    dict set design lift_mean $lift
    dict set design lift_peak [expr {[dict get $pair source_peak] - $vdsQuiet}]
    dict set design switching [dict get $pair switching]
    dict set design core_current_lo [dict get $pair current_mean]
    dict set design quad_vgs $switchVgs
    return $design
}

# step 5, transconductance
proc ::cocmix::size::transconductance {kit spec tt design} {
    variable pi
    variable bond
    ::cocmix::size::stage core_gain [dict get $design typical]
    set omega [expr {2 * $pi * [dict get $spec rf_hz]}]
    set length [dict get $design vi_length]
    set vdsMean [dict get $design vi_vds_mean]
    set vgsRf [dict get $design vb_rf]
    set gm [expr {[dict get $design vi_width] * [::cocmix::tables::lookup $tt id_w $length 0 $vdsMean $vgsRf] \
        * [::cocmix::tables::lookup $tt gm_id $length 0 $vdsMean $vgsRf]}]
    set cgg [expr {$gm / (2 * $pi * [::cocmix::tables::lookup $tt ft_hz $length 0 $vdsMean $vgsRf])}]
    dict set design vi_gm $gm
    dict set design vi_cgg $cgg
    set wiring [::cocmix::size::budget $kit wiring_resistance]
    dict set design divider [::cocmix::size::divider $omega $bond $cgg [::cocmix::size::budget $kit bias_resistance]]
    dict set design wired_divider [::cocmix::size::divider $omega $bond $cgg \
        [::cocmix::size::budget $kit bias_resistance] [dict get $wiring gate]]

    # RF current share
    set quadLength [dict get $design quad_length]
    set quadWidth [dict get $design quad_width]
    set current [dict get $design core_current_lo]
    set vsb [expr {min(0.8, $vdsMean)}]
    set switchVgs [::cocmix::tables::vgs_for $tt id_w [expr {$current / $quadWidth}] $quadLength $vsb 1.0]
    set switchGm [expr {$current * [::cocmix::tables::lookup $tt gm_id $quadLength $vsb 1.0 $switchVgs]}]
    set switchGmb [expr {$quadWidth * [::cocmix::size::gmb $tt $quadLength $vsb 1.0 $switchVgs]}]
    set gdsVi [expr {$current * [::cocmix::tables::lookup $tt gds_id $length 0 $vdsMean $vgsRf]}]
    set sourceCap [expr {([dict get $design vi_width] + 2 * $quadWidth) * [::cocmix::size::budget $kit drain_cap_per_um]}]
    set input [expr {$switchGm + $switchGmb}]
    dict set design current_share [::cocmix::size::share $input $gdsVi [expr {$omega * $sourceCap}]]
    dict set design wired_share [::cocmix::size::share $input $gdsVi [expr {$omega * $sourceCap}] [dict get $wiring source]]

    dict set design drain_cap_per_um [::cocmix::size::budget $kit drain_cap_per_um]
    dict set design rf_hz [dict get $spec rf_hz]
    ::cocmix::size::converted $tt $design
}

# conversion at the present IF DC, which sets the quad's VDS
proc ::cocmix::size::converted {tt design} {
    variable pi
    set figures [::cocmix::size::conversion $tt $design [dict get $design lo_gate_amplitude] [dict get $design rf_hz]]
    dict set design conversion [dict get $figures conversion]
    dict set design quad_output_conductance [dict get $figures output_conductance]
    dict set design steered_fraction [dict get $figures steered_fraction]
    dict set design switching [expr {[dict get $figures conversion] / (2 / $pi * [dict get $figures transconductance])}]
    return $design
}

# A weak LO converts little, so the RD of the core gain can pull the IF DC so
# low that the quad leaves the tables. The refusal names RD and the IF DC
# rather than the table alone. A low IF DC that the tables still hold is left
# to the IF drop ceiling, which cuts RD.
proc ::cocmix::size::reconverted {tt design} {
    if {![catch {::cocmix::size::converted $tt $design} converted]} {
        return $converted
    }
    if {![string match "*past the table*" $converted]} {
        error $converted
    }
    ::cocmix::size::refuse [format "a conversion of %.3g A/V needs RD = %.0f ohm, which puts the IF DC at %.3f V,\
        where the quad leaves the tables (%s)" [dict get $design conversion] [dict get $design rd] \
        [dict get $design if_dc] $converted]
}

# step 5, load resistor
# the IF DC that RD sets moves the quad's output conductance, so RD is found
# three times
proc ::cocmix::size::load_resistor {kit tt design} {
    ::cocmix::size::stage core_gain [dict get $design typical]
    set coreGain [::cocmix::size::budget $kit core_gain]
    for {set pass 0} {$pass < 3} {incr pass} {
        set conversion [dict get $design conversion]
        set conductance [dict get $design quad_output_conductance]
        if {$conversion <= $coreGain * $conductance} {
            ::cocmix::size::refuse "the quad's output conductance of [format %.3g $conductance] S caps the core gain at [format %.3f [expr {$conversion / $conductance}]]"
        }
        set rd [expr {$coreGain / ($conversion - $coreGain * $conductance)}]
        dict set design rd $rd
        dict set design if_dc [expr {[dict get $design vdd] - $rd * [dict get $design core_current_lo]}]
        if {$pass < 2} {
            set design [::cocmix::size::reconverted $tt $design]
        }
    }
    dict set design core_gain $coreGain
    return $design
}

# step 6, IF drop ceiling
# the IF drop follows the spec's low supply and P1dB limit: where the outputs at
# a headroom corner would clip under the limit, RD is cut until they do not, and
# the core gain falls with it
proc ::cocmix::size::if_drop_ceiling {kit spec design} {
    ::cocmix::size::stage if_drop [dict get $design typical]
    set corners {}
    foreach corner [::cocmix::size::extremes $spec] {
        lappend corners $corner [::cocmix::size::table $kit [dict get $corner process] [dict get $corner temp]]
    }
    set limit [dict get $spec limits p1db min]
    if {[::cocmix::size::clears_limit $kit $design $corners $limit 1.0]} {
        return $design
    }

    # a cut RD raises the IF DC and with it the quad's conversion, so the cut is
    # found again at the conversion it leads to
    set tt [::cocmix::size::table $kit tt [::cocmix::size::typical_temp $spec]]
    set budgetRd [dict get $design rd]
    dict set design core_gain_budget [dict get $design core_gain]
    for {set pass 0} {$pass < 3} {incr pass} {
        dict set design rd $budgetRd
        set test [list ::cocmix::size::clears_limit $kit $design $corners $limit]
        set scale [lindex [::cocmix::size::bisect 0.0 1.0 12 $test] 0]
        if {$scale == 0} {
            ::cocmix::size::infeasible if_drop [::cocmix::size::corner_name [lindex $corners 0]] \
                "no load resistor keeps the IF outputs clear of the sink VDSAT at the P1dB limit"
        }
        dict set design rd [expr {$scale * $budgetRd}]
        dict set design if_dc [expr {[dict get $design vdd] - [dict get $design rd] * [dict get $design core_current_lo]}]
        if {$pass < 2} {
            ::cocmix::size::stage if_drop [dict get $design typical]
            set design [::cocmix::size::converted $tt $design]
        }
    }
    dict set design core_gain [::cocmix::size::core_gain [dict get $design conversion] [dict get $design rd] \
        [dict get $design quad_output_conductance]]
    return $design
}

# every corner must clear the limit with RD and the core gain scaled
proc ::cocmix::size::clears_limit {kit design corners limit scale} {
    set rd [expr {$scale * [dict get $design rd]}]
    dict set design core_gain [::cocmix::size::core_gain [dict get $design conversion] $rd \
        [dict get $design quad_output_conductance]]
    set sinkVdsat [::cocmix::size::budget $kit sink_vdsat]
    foreach {corner table} $corners {
        ::cocmix::size::stage if_drop [::cocmix::size::corner_name $corner]
        set vdd [dict get $corner vdd]

        # an IF DC so low that the follower's source leaves the tables is clipped
        if {[catch {::cocmix::size::follower_output $table [::cocmix::size::budget $kit follower_current] \
            [dict get $design follower_width] [dict get $design follower_length] \
            [expr {$vdd - $rd * [dict get $design core_current_lo]}] $vdd} output]} {
            if {[string match "*past the table*" $output]} {
                return 0
            }
            error $output
        }
        if {$output <= $sinkVdsat || [::cocmix::size::clip_dbm $kit $design $output] < $limit} {
            return 0
        }
    }
    return 1
}

# step 9, poles
# The IF node holds two switch drains, the loads' ends, the follower gate and the
# wiring budget. Its resistance is RD beside the switches' output conductance, and
# the V-I drains sit still for the differential IF, so each switch counts alone.
proc ::cocmix::size::poles {kit tt design} {
    variable pi
    ::cocmix::size::stage wiring_cap [dict get $design typical]
    set vdd [dict get $design vdd]
    set ifDc [dict get $design if_dc]

    # switches at the quiescent point
    set quadLength [dict get $design quad_length]
    set quadWidth [dict get $design quad_width]
    set quadVgs [dict get $design quad_vgs]
    set source [dict get $design vi_vds_quiet]
    set quadVsb [expr {min(0.8, $source)}]
    set quadVds [expr {$ifDc - $source}]
    set switch [::cocmix::tables::device_caps $tt $quadLength $quadVsb $quadVds $quadVgs $quadWidth]
    set switchCurrent [expr {$quadWidth * [::cocmix::tables::lookup $tt id_w $quadLength $quadVsb $quadVds $quadVgs]}]
    set switchGds [expr {$switchCurrent * [::cocmix::tables::lookup $tt gds_id $quadLength $quadVsb $quadVds $quadVgs]}]

    # follower at its own output
    set followerLength [dict get $design follower_length]
    set followerWidth [dict get $design follower_width]
    set output [::cocmix::size::follower_output $tt [::cocmix::size::budget $kit follower_current] \
        $followerWidth $followerLength $ifDc $vdd]
    set follower [::cocmix::tables::device_caps $tt $followerLength [expr {min(0.8, $output)}] \
        [expr {$vdd - $output}] [expr {$ifDc - $output}] $followerWidth]
    set sink [::cocmix::tables::device_caps $tt [dict get $design sink_length] 0 $output \
        [dict get $design sink_vgs] [dict get $design sink_width]]

    set parts [dict create \
        quad [expr {2 * [dict get $switch cdd]}] \
        load [::cocmix::size::load_cap $kit $design] \
        follower [::cocmix::size::follower_input_cap $follower [dict get $design follower_gain]] \
        wiring [::cocmix::size::budget $kit wiring_cap]]
    dict for {part value} $parts {
        dict set design if_cap_$part $value
    }
    set ifCap [tcl::mathop::+ {*}[dict values $parts]]
    set ifResistance [expr {1.0 / (1.0 / [dict get $design rd] + 2 * $switchGds)}]
    set outputCap [expr {[dict get $follower css] + [dict get $sink cdd]}]
    set outputResistance [::cocmix::size::parallel [expr {1.0 / ([dict get $design follower_gm] + [dict get $design follower_gmb])}] 50.0]
    dict set design if_cap $ifCap
    dict set design if_resistance $ifResistance
    dict set design output_cap $outputCap
    dict set design output_resistance $outputResistance
    set ifPole [::cocmix::size::pole $ifResistance $ifCap]
    set outputPole [::cocmix::size::pole $outputResistance $outputCap]
    dict set design if_pole $ifPole
    dict set design output_pole $outputPole
    dict set design if_bandwidth [::cocmix::size::two_poles $ifPole $outputPole]
    return $design
}

# the source follows the gate, so Cgs counts times one minus the gain and the rest
# of Cgg (Cgd to the supply, Cgb to VSS) in full
proc ::cocmix::size::follower_input_cap {caps gain} {
    expr {[dict get $caps cgg] - $gain * [dict get $caps cgs]}
}

# IF-node ends of the load segments, the far ends on VDD
proc ::cocmix::size::load_cap {kit design} {
    set width [::cocmix::size::budget $kit load_width]
    set segments [::cocmix::size::budget $kit load_segments]
    set resistor [dict get [::cocmix::size::budget $kit resistors] load]
    set length [::cocmix::size::resistor_length $kit load [expr {$segments * [dict get $design rd]}] $width]
    set table [::cocmix::tables::read_resistors [::cocmix::tables::resistor_file $kit]]
    set row [::cocmix::tables::resistor $table $resistor $width typ 27]
    expr {$segments * ([dict get $row clen] * $length + [dict get $row cend])}
}

proc ::cocmix::size::parallel {first second} {
    expr {$first * $second / ($first + $second)}
}

proc ::cocmix::size::pole {resistance capacitance} {
    variable pi
    expr {1.0 / (2 * $pi * $resistance * $capacitance)}
}

# -3 dB of two real poles, from (1 + a f^2)(1 + b f^2) = 2
proc ::cocmix::size::two_poles {first second} {
    set a [expr {1.0 / $first ** 2}]
    set b [expr {1.0 / $second ** 2}]
    expr {sqrt((sqrt(($a + $b) ** 2 + 4 * $a * $b) - $a - $b) / (2 * $a * $b))}
}

# step 7, bias devices
proc ::cocmix::size::bias {kit tt design} {
    ::cocmix::size::stage reference_current [dict get $design typical]
    set reference [::cocmix::size::budget $kit reference_current]
    set senseLength [::cocmix::size::budget $kit reference_sense_length]
    set senseWidth [::cocmix::size::budget $kit reference_sense_width]
    set senseVgs [::cocmix::tables::vgs_for $tt id_w [expr {$reference / $senseWidth}] $senseLength 0 0.5]
    dict set design reference_resistance [expr {$senseVgs / $reference}]

    # sinks at the follower output, the mirror diode at its VGS
    ::cocmix::size::stage sink_vdsat [dict get $design typical]
    set followerCurrent [::cocmix::size::budget $kit follower_current]
    set output [::cocmix::size::follower_output $tt $followerCurrent [dict get $design follower_width] \
        [dict get $design follower_length] [dict get $design if_dc] [dict get $design vdd]]
    set sinkLength [dict get $design sink_length]
    set sinkVgs [dict get $design sink_vgs]
    set mirrorCurrent [expr {2 * $reference}]
    set mirrorWidth [::cocmix::size::round_width \
        [expr {$mirrorCurrent / [::cocmix::tables::lookup $tt id_w $sinkLength 0 $sinkVgs $sinkVgs]}]]
    dict set design sink_width [::cocmix::size::round_width \
        [expr {$followerCurrent / [::cocmix::tables::lookup $tt id_w $sinkLength 0 $output $sinkVgs]}]]
    dict set design mirror_width $mirrorWidth

    set vgsRf [dict get $design vb_rf]
    set coreCurrent [::cocmix::size::budget $kit core_current]
    set diodeDensity [::cocmix::tables::lookup $tt id_w [dict get $design vi_length] 0 [expr {min($vgsRf, 1.8)}] $vgsRf]
    dict set design replica_diode_width [expr {$reference / $diodeDensity}]
    dict set design replica_vi_width [expr {[dict get $design vi_width] * $reference / $coreCurrent}]
    dict set design replica_switch_width [expr {[dict get $design quad_width] * 2 * $reference / $coreCurrent}]
    return $design
}

# headroom at the P1dB limit
proc ::cocmix::size::headroom {kit spec design} {
    ::cocmix::size::headroom_at $kit $spec $design [::cocmix::size::extremes $spec]
}

proc ::cocmix::size::headroom_at {kit spec design corners} {
    set sinkVdsat [::cocmix::size::budget $kit sink_vdsat]
    set current [dict get $design core_current_lo]
    set swing [expr {[dict get $design follower_gain] * [dict get $design core_gain] * 2 \
        * [::cocmix::figures::side_amplitude [dict get $spec limits p1db min]] * [dict get $design divider] / 2}]
    set worst {}
    foreach corner $corners {
        set name [::cocmix::size::corner_name $corner]
        ::cocmix::size::stage if_drop $name
        set table [::cocmix::size::table $kit [dict get $corner process] [dict get $corner temp]]
        set vdd [dict get $corner vdd]
        set ifDc [expr {$vdd - [dict get $design rd] * $current}]
        set output [::cocmix::size::follower_output $table [::cocmix::size::budget $kit follower_current] \
            [dict get $design follower_width] [dict get $design follower_length] $ifDc $vdd]
        if {$output - $sinkVdsat < 0} {
            ::cocmix::size::infeasible if_drop $name \
                "the IF outputs sit at [format %.3f $output] V, under the sink VDSAT of $sinkVdsat V"
        }
        if {$worst eq "" || $output < [dict get $worst output]} {
            set worst [dict create output $output corner $name]
        }
    }
    dict set design headroom_corner [dict get $worst corner]
    dict set design low_output_dc [dict get $worst output]
    dict set design low_sink_margin [expr {[dict get $worst output] - $swing - $sinkVdsat}]
    return $design
}

# step 8, IIP3 and P1dB
proc ::cocmix::size::linearity {kit spec tt design} {
    ::cocmix::size::stage linearity [dict get $design typical]
    set divider [dict get $design divider]

    # the fit spans the two-tone peak at the spec's RF level, or 20 mV if that is smaller
    set span [expr {max(0.02, 2 * $divider * [::cocmix::figures::side_amplitude [dict get $spec rf_dbm]])}]
    set models [::cocmix::size::smooth_models $tt $design]
    lassign [::cocmix::size::conversion_series $models $design $span] first third
    set gateIp3 [::cocmix::size::intercept $first $third]
    dict set design iip3_first $first
    dict set design iip3_third $third
    dict set design iip3_dbm [::cocmix::size::source_dbm [expr {2 * $gateIp3 / $divider}]]

    set gateP1db [::cocmix::size::vi_compression $tt $design]
    set p1dbVi [::cocmix::size::source_dbm [expr {2 * $gateP1db / $divider}]]
    set p1dbOutput [::cocmix::size::clip_dbm $kit $design [dict get $design low_output_dc]]
    dict set design p1db_vi_dbm $p1dbVi
    dict set design p1db_output_dbm $p1dbOutput
    dict set design p1db_dbm [expr {min($p1dbVi, $p1dbOutput)}]
    dict set design p1db_corner [expr {$p1dbVi <= $p1dbOutput ? [dict get $design typical] : [dict get $design headroom_corner]}]
    return $design
}

# RF level at sink clipping
proc ::cocmix::size::clip_dbm {kit design output} {
    set clipping [expr {$output - [::cocmix::size::budget $kit sink_vdsat]}]
    ::cocmix::size::source_dbm [expr {2 * 2 * $clipping / ([dict get $design follower_gain] \
        * [dict get $design core_gain] * [dict get $design divider])}]
}

# available power, 100 ohm source
proc ::cocmix::size::source_dbm {amplitude} {
    expr {10 * log10($amplitude ** 2 / (8 * 100) / 1e-3)}
}

# step 6, typical figures
proc ::cocmix::size::typical_figures {kit tt design} {
    ::cocmix::size::stage reference_current [dict get $design typical]
    set gain [dict get $design follower_gain]
    dict set design gain_db [expr {20 * log10(2 * $gain * [dict get $design core_gain] * [dict get $design divider])}]
    dict set design wired_gain_db [expr {[dict get $design gain_db] + 20 * log10([dict get $design wired_share] \
        / [dict get $design current_share] * [dict get $design wired_divider] / [dict get $design divider])}]
    set bias [expr {[::cocmix::size::budget $kit reference_current] * [::cocmix::size::budget $kit reference_branches]}]

    # the sinks copy the mirror at their own VDS, which channel-length modulation sees
    set reference [::cocmix::size::budget $kit reference_current]
    set followerCurrent [::cocmix::size::budget $kit follower_current]
    set sinkLength [dict get $design sink_length]
    set sinkVgs [dict get $design sink_vgs]
    set output [::cocmix::size::follower_output $tt $followerCurrent [dict get $design follower_width] \
        [dict get $design follower_length] [dict get $design if_dc] [dict get $design vdd]]
    set sinkCurrent [expr {2 * $reference * [dict get $design sink_width] / [dict get $design mirror_width] \
        * [::cocmix::tables::lookup $tt id_w $sinkLength 0 $output $sinkVgs] \
        / [::cocmix::tables::lookup $tt id_w $sinkLength 0 $sinkVgs $sinkVgs]}]
    dict set design output_dc $output
    dict set design sink_current $sinkCurrent

    # typical P1dB for cocmix sim
    dict set design p1db_typical_dbm [expr {min([dict get $design p1db_vi_dbm], \
        [::cocmix::size::clip_dbm $kit $design $output])}]
    dict set design supply_ma [expr {1e3 * (2 * [dict get $design core_current_lo] + 2 * $sinkCurrent + $bias)}]
    return $design
}

proc ::cocmix::size::follower_gain {gm gmb gds load} {
    set total [expr {1.0 / (1.0 / $load + $gds)}]
    expr {$gm * $total / (1 + ($gm + $gmb) * $total)}
}

# IF over gate voltage, differential, with the quad's outputs beside RD
proc ::cocmix::size::core_gain {conversion rd conductance} {
    expr {$conversion * $rd / (1 + $rd * $conductance)}
}

# share of the V-I drain current that enters the quad; the drawn core puts wire
# and contact resistance in series with the quad's sources
proc ::cocmix::size::share {input gds susceptance {source 0}} {
    set input [expr {$input / (1 + $input * $source)}]
    expr {$input / hypot($input + $gds, $susceptance)}
}

# gate divider with bond wire
# a gate resistance sits in series with the channel's capacitance, and only the
# capacitance's share of the gate voltage reaches the channel
proc ::cocmix::size::divider {omega bond cgg bias {gate 0}} {
    set capImag [expr {-1.0 / ($omega * $cgg)}]
    set branch [expr {$gate ** 2 + $capImag ** 2}]
    set gateReal [expr {1.0 / $bias + $gate / $branch}]
    set gateImag [expr {-$capImag / $branch}]
    set denominator [expr {$gateReal ** 2 + $gateImag ** 2}]
    set zReal [expr {$gateReal / $denominator}]
    set zImag [expr {-$gateImag / $denominator}]
    set totalReal [expr {50 + $zReal}]
    set totalImag [expr {$omega * $bond + $zImag}]
    set channel [expr {abs($capImag) / hypot($gate, $capImag)}]
    expr {$channel * hypot($zReal, $zImag) / hypot($totalReal, $totalImag)}
}

proc ::cocmix::size::vgs_for_vdsat {table length vds target} {
    set low 0.3
    set high 1.2
    foreach end [list $low $high] sense {1 -1} {
        if {$sense * ([::cocmix::tables::lookup $table vdsat $length 0 $vds $end] - $target) > 0} {
            ::cocmix::size::refuse "VDSAT $target V is not reached between VGS $low and $high V at L = $length um"
        }
    }
    set test [list ::cocmix::size::vdsat_below $table $length $vds $target]
    expr {[tcl::mathop::+ {*}[::cocmix::size::bisect $low $high 40 $test]] / 2.0}
}

proc ::cocmix::size::vdsat_below {table length vds target vgs} {
    expr {[::cocmix::tables::lookup $table vdsat $length 0 $vds $vgs] < $target}
}

# smooth stand-ins for the tables
# the tables are linear in VGS between 50 mV steps (log of the current), so
# their third derivative is a train of spikes; the third-order term is read
# from least-squares polynomials through the tabled points instead
proc ::cocmix::size::smooth_models {table design} {
    variable switchMargin
    set vgsFit [expr {[dict get $design vb_lo] - [dict get $design vi_vds_mean]}]
    set switchSpan [expr {[dict get $design lo_gate_amplitude] + $switchMargin}]
    set vdsHigh [expr {[dict get $design if_dc] - 0.01}]
    set vdsLow [expr {$vdsHigh - 0.4}]
    dict create \
        triode [::cocmix::size::triode_fit $table [dict get $design vi_length] [dict get $design vb_rf] \
            [expr {[dict get $design vi_vdsat] + 0.05}]] \
        switch [::cocmix::size::switch_fit $table [dict get $design quad_length] $vgsFit $switchSpan \
            {0.0 0.4} [list $vdsLow $vdsHigh]]
}

proc ::cocmix::size::tabled_density {table length vsb vds vgs} {
    if {[catch {::cocmix::tables::lookup $table id_w $length $vsb $vds $vgs} value]} {
        error "the smooth fit of [file tail [dict get $table file]] cannot read id_w at L = $length um,\
            VSB $vsb V, VDS $vds V, VGS $vgs V: $value"
    }
    if {![::cocmix::figures::finite $value] || $value <= 0} {
        error "the smooth fit of [file tail [dict get $table file]] reads id_w '$value' at L = $length um,\
            VSB $vsb V, VDS $vds V, VGS $vgs V, where a current above zero belongs"
    }
    return $value
}

proc ::cocmix::size::grid_within {values low high} {
    lmap value $values {
        if {$value < $low - 1e-9 || $value > $high + 1e-9} continue
        set value
    }
}

# triode law, id_w = vds P(vgs, vds), polynomial in both, fitted to the tabled
# current and to its tabled slopes gm and gds, each weighted by a Gaussian in
# VGS about the bias so that the fit moves smoothly with the bias
proc ::cocmix::size::triode_fit {table length center vdsTop} {
    variable triodeWidth
    set vgsPoints [::cocmix::size::grid_within [::cocmix::size::tabled_vgs $table] \
        [expr {$center - 3 * $triodeWidth}] [expr {$center + 3 * $triodeWidth}]]
    set vdsGrid [dict get $table grid vds]
    set above [lsearch -real -sorted -bisect $vdsGrid $vdsTop]
    set vdsPoints [::cocmix::size::grid_within $vdsGrid 0.001 [lindex $vdsGrid [expr {min($above + 1, [llength $vdsGrid] - 1)}]]]
    if {[llength $vgsPoints] < 5 || [llength $vdsPoints] < 3} {
        error "the triode fit of [file tail [dict get $table file]] finds [llength $vgsPoints] VGS and\
            [llength $vdsPoints] VDS points around VGS $center V and under VDS $vdsTop V, under 5 and 3"
    }
    set rows {}
    set targets {}
    foreach vgs $vgsPoints {
        set weight [expr {exp(-0.25 * (($vgs - $center) / $triodeWidth) ** 2)}]
        foreach vds $vdsPoints {
            set density [::cocmix::size::tabled_density $table $length 0 $vds $vgs]
            foreach field {{} gm_id gds_id} index {0 1 2} {
                set value $density
                if {$field ne ""} {
                    set value [expr {$density * [::cocmix::size::tabled_figure $table $field $length $vds $vgs]}]
                }
                set row {}
                foreach term [lindex [::cocmix::size::triode_terms $center $vds $vgs] $index] {
                    lappend row [expr {$weight * $term / $value}]
                }
                lappend rows $row
                lappend targets $weight
            }
        }
    }
    dict create center $center top [lindex $vdsPoints end] \
        coefficients [::cocmix::size::least_squares $rows $targets]
}

proc ::cocmix::size::tabled_figure {table field length vds vgs {vsb 0}} {
    if {[catch {::cocmix::tables::lookup $table $field $length $vsb $vds $vgs} value]} {
        error "the smooth fit of [file tail [dict get $table file]] cannot read $field at L = $length um,\
            VDS $vds V, VGS $vgs V: $value"
    }
    if {![::cocmix::figures::finite $value] || $value <= 0} {
        error "the smooth fit of [file tail [dict get $table file]] reads $field '$value' at L = $length um,\
            VDS $vds V, VGS $vgs V, where a figure above zero belongs"
    }
    return $value
}

# the terms of the current and of its slopes in VGS and VDS
proc ::cocmix::size::triode_terms {center vds vgs} {
    variable triodeDegree
    variable drainDegree
    set x [expr {($vgs - $center) / 0.1}]
    set y [expr {$vds / 0.1}]
    set current {}
    set gate {}
    set drain {}
    for {set j 0} {$j <= $drainDegree} {incr j} {
        for {set i 0} {$i <= $triodeDegree} {incr i} {
            lappend current [expr {$vds * $x ** $i * $y ** $j}]
            lappend gate [expr {$i == 0 ? 0.0 : $vds * $i * $x ** ($i - 1) / 0.1 * $y ** $j}]
            lappend drain [expr {($j + 1) * $x ** $i * $y ** $j}]
        }
    }
    list $current $gate $drain
}

proc ::cocmix::size::triode_density {fit vds vgs} {
    set sum 0.0
    foreach term [lindex [::cocmix::size::triode_terms [dict get $fit center] $vds $vgs] 0] \
        coefficient [dict get $fit coefficients] {
        set sum [expr {$sum + $term * $coefficient}]
    }
    return $sum
}

# switch, log id_w as a quartic in VGS on each tabled VSB and VDS, blended
# between them as the tables are
proc ::cocmix::size::switch_fit {table length center span vsbRange vdsRange} {
    variable switchTerms
    set vgsPoints [::cocmix::size::grid_within [::cocmix::size::tabled_vgs $table] \
        [expr {$center - $span}] [expr {$center + $span}]]
    if {[llength $vgsPoints] < 8} {
        error "the switch fit of [file tail [dict get $table file]] finds [llength $vgsPoints] VGS points\
            within $span V of $center V, under 8"
    }
    set fit [dict create center $center low [lindex $vgsPoints 0] high [lindex $vgsPoints end]]
    foreach axis {vsb vds} range [list $vsbRange $vdsRange] {
        dict set fit $axis [::cocmix::size::bracket [dict get $table grid $axis] {*}$range]
    }
    foreach vsb [dict get $fit vsb] {
        foreach vds [dict get $fit vds] {
            set rows {}
            set targets {}
            foreach vgs $vgsPoints {
                set x [expr {($vgs - $center) / 0.1}]
                lappend rows [::cocmix::size::powers $x $switchTerms]
                lappend targets [expr {log([::cocmix::size::tabled_density $table $length $vsb $vds $vgs])}]
                set slope [::cocmix::size::tabled_figure $table gm_id $length $vds $vgs $vsb]
                set row {}
                foreach power [::cocmix::size::range $switchTerms] {
                    lappend row [expr {$power == 0 ? 0.0 : $power * $x ** ($power - 1) / 0.1 / $slope}]
                }
                lappend rows $row
                lappend targets 1.0
            }
            dict set fit curves [list $vsb $vds] [::cocmix::size::least_squares $rows $targets]
        }
    }
    return $fit
}

# tabled grid values that cover low to high
proc ::cocmix::size::bracket {points low high} {
    set low [expr {max($low, [lindex $points 0])}]
    set high [expr {min($high, [lindex $points end])}]
    set first 0
    while {$first < [llength $points] - 2 && [lindex $points [expr {$first + 1}]] <= $low} {
        incr first
    }
    set last [expr {[llength $points] - 1}]
    while {$last > $first + 1 && [lindex $points [expr {$last - 1}]] >= $high} {
        incr last -1
    }
    lrange $points $first $last
}

proc ::cocmix::size::powers {x count} {
    set row {}
    for {set power 0} {$power < $count} {incr power} {
        lappend row [expr {$x ** $power}]
    }
    return $row
}

proc ::cocmix::size::switch_density {fit vsb vds vgs} {
    if {$vgs < [dict get $fit low] || $vgs > [dict get $fit high]} {
        # outside the fit the switch is taken on the slope of its end, which
        # only the far-off switch of a strong LO reaches
        set end [expr {$vgs < [dict get $fit low] ? [dict get $fit low] : [dict get $fit high]}]
        set slope [expr {([::cocmix::size::switch_log $fit $vsb $vds [expr {$end + 0.001}]] \
            - [::cocmix::size::switch_log $fit $vsb $vds [expr {$end - 0.001}]]) / 0.002}]
        return [expr {exp([::cocmix::size::switch_log $fit $vsb $vds $end] + $slope * ($vgs - $end))}]
    }
    expr {exp([::cocmix::size::switch_log $fit $vsb $vds $vgs])}
}

proc ::cocmix::size::switch_log {fit vsb vds vgs} {
    set x [expr {($vgs - [dict get $fit center]) / 0.1}]
    set corners {}
    set weights {}
    foreach axis {vsb vds} value [list $vsb $vds] {
        set points [dict get $fit $axis]
        set upper 1
        while {$upper < [llength $points] - 1 && [lindex $points $upper] < $value} {
            incr upper
        }
        set low [lindex $points [expr {$upper - 1}]]
        set high [lindex $points $upper]
        lappend corners [list $low $high]
        lappend weights [expr {min(1.0, max(0.0, ($value - $low) / ($high - $low)))}]
    }
    lassign $corners vsbPair vdsPair
    lassign $weights vsbWeight vdsWeight
    set sum 0.0
    foreach vsbPoint $vsbPair vsbShare [list [expr {1 - $vsbWeight}] $vsbWeight] {
        foreach vdsPoint $vdsPair vdsShare [list [expr {1 - $vdsWeight}] $vdsWeight] {
            set value 0.0
            foreach coefficient [lreverse [dict get $fit curves [list $vsbPoint $vdsPoint]]] {
                set value [expr {$value * $x + $coefficient}]
            }
            set sum [expr {$sum + $vsbShare * $vdsShare * $value}]
        }
    }
    return $sum
}

proc ::cocmix::size::tabled_vgs {table} {
    lmap row [lindex [dict values [dict get $table curves]] 0] {
        lindex $row 0
    }
}

# normal equations, by Gaussian elimination with partial pivoting
proc ::cocmix::size::least_squares {rows targets} {
    set count [llength [lindex $rows 0]]
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i] * $target}]
        }
        lappend matrix [lappend line $sum]
    }
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i $column} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "the least-squares fit is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $column} continue
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            set line {}
            foreach a [lindex $matrix $i] b [lindex $matrix $column] {
                lappend line [expr {$a - $factor * $b}]
            }
            lset matrix $i $line
        }
    }
    set solution {}
    for {set i 0} {$i < $count} {incr i} {
        lappend solution [expr {[lindex $matrix $i end] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# first and third order of an odd function, least squares through x = span/4 to span
proc ::cocmix::size::odd_fit {command span} {
    set sums {0.0 0.0 0.0 0.0 0.0}
    for {set step 1} {$step <= 4} {incr step} {
        set x [expr {$span * $step / 4.0}]
        set y [expr {([{*}$command $x] - [{*}$command [expr {-$x}]]) / 2.0}]
        lassign $sums x2 x4 x6 xy x3y
        set sums [list [expr {$x2 + $x ** 2}] [expr {$x4 + $x ** 4}] [expr {$x6 + $x ** 6}] \
            [expr {$xy + $x * $y}] [expr {$x3y + $x ** 3 * $y}]]
    }
    lassign $sums x2 x4 x6 xy x3y
    set determinant [expr {$x2 * $x6 - $x4 ** 2}]
    list [expr {($xy * $x6 - $x3y * $x4) / $determinant}] [expr {($x2 * $x3y - $x4 * $xy) / $determinant}]
}

# one-tone input amplitude where first and third order meet
proc ::cocmix::size::intercept {first third} {
    if {$third == 0} {
        error "the fitted third-order term is zero, so there is no intercept"
    }
    expr {sqrt(4.0 / 3 * abs($first / $third))}
}

# common source with the smooth stand-ins
proc ::cocmix::size::smooth_currents {models design gate1 gate2 gateRf source} {
    set switch [dict get $models switch]
    set vsb [expr {min(0.8, $source)}]
    set vds [expr {[dict get $design if_dc] - $source}]
    set width [dict get $design quad_width]
    list [expr {$width * [::cocmix::size::switch_density $switch $vsb $vds [expr {$gate1 - $source}]]}] \
        [expr {$width * [::cocmix::size::switch_density $switch $vsb $vds [expr {$gate2 - $source}]]}] \
        [expr {[dict get $design vi_width] * [::cocmix::size::triode_density [dict get $models triode] \
            [expr {max($source, 0.0)}] $gateRf]}]
}

proc ::cocmix::size::smooth_carry_more {models design gate1 gate2 gateRf source} {
    lassign [::cocmix::size::smooth_currents $models $design $gate1 $gate2 $gateRf $source] i1 i2 iv
    expr {$i1 + $i2 > $iv}
}

# output current of one switch pair, I1 - I2, at an RF gate offset
proc ::cocmix::size::pair_output {models design gate1 gate2 offset} {
    set gateRf [expr {[dict get $design vb_rf] + $offset}]
    set test [list ::cocmix::size::smooth_carry_more $models $design $gate1 $gate2 $gateRf]
    set source [expr {[tcl::mathop::+ {*}[::cocmix::size::bisect 0.001 \
        [dict get $models triode top] 60 $test]] / 2.0}]
    lassign [::cocmix::size::smooth_currents $models $design $gate1 $gate2 $gateRf $source] i1 i2
    expr {$i1 - $i2}
}

# first and third order of the IF current, taken at the LO fundamental over
# half an LO period; the switches are frozen at each phase
proc ::cocmix::size::conversion_series {models design span} {
    variable pi
    variable loPhases
    set loAmplitude [dict get $design lo_gate_amplitude]
    set vbLo [dict get $design vb_lo]
    set first 0.0
    set third 0.0
    foreach index [::cocmix::size::range $loPhases] {
        set phase [expr {$pi * ($index + 0.5) / $loPhases}]
        set gate1 [expr {$vbLo + $loAmplitude * sin($phase)}]
        set gate2 [expr {$vbLo - $loAmplitude * sin($phase)}]
        lassign [::cocmix::size::odd_fit [list ::cocmix::size::pair_output $models $design $gate1 $gate2] $span] c1 c3
        set first [expr {$first + 2.0 * $c1 * sin($phase) / $loPhases}]
        set third [expr {$third + 2.0 * $c3 * sin($phase) / $loPhases}]
    }
    list $first $third
}

# the large-signal fundamental is searched, because the triode device does not
# follow the pure cubic that puts P1dB 9.6 dB under IIP3. the linear part is
# fitted at 50 and 100 mV, since a smaller step reads one VGS grid segment
proc ::cocmix::size::vi_compression {table design} {
    variable fitSteps
    set test [list ::cocmix::size::uncompressed $table $design [::cocmix::size::linear_part $table $design]]
    lassign [::cocmix::tables::vgs_range $table] lowest highest
    set vbRf [dict get $design vb_rf]
    set high [expr {min($vbRf - $lowest, $highest - $vbRf)}]
    if {[{*}$test $high]} {
        return $high
    }
    expr {[tcl::mathop::+ {*}[::cocmix::size::bisect [lindex $fitSteps 0] $high 8 $test log]] / 2.0}
}

# linear term, odd cubic fit
proc ::cocmix::size::linear_part {table design} {
    variable fitSteps
    lassign $fitSteps x1 x2
    set y1 [::cocmix::size::conversion_current $table $design $x1]
    set y2 [::cocmix::size::conversion_current $table $design $x2]
    set third [expr {($y2 / $x2 - $y1 / $x1) / ($x2 ** 2 - $x1 ** 2)}]
    expr {$y1 / $x1 - $third * $x1 ** 2}
}

proc ::cocmix::size::uncompressed {table design linear amplitude} {
    set ratio [expr {[::cocmix::size::conversion_current $table $design $amplitude] / ($linear * $amplitude)}]
    expr {20 * log10($ratio) > -1}
}

# half an LO period is enough, because the other half swaps the switches; the
# LO and RF phases are taken as independent
proc ::cocmix::size::conversion_current {table design amplitude} {
    variable pi
    set count 8
    set loAmplitude [dict get $design lo_gate_amplitude]
    set vbLo [dict get $design vb_lo]
    set vbRf [dict get $design vb_rf]
    set high [expr {min($vbRf, 0.78)}]
    set sum 0.0
    foreach lo [::cocmix::size::range $count] {
        set loPhase [expr {$pi * ($lo + 0.5) / $count}]
        set gate1 [expr {$vbLo + $loAmplitude * sin($loPhase)}]
        set gate2 [expr {$vbLo - $loAmplitude * sin($loPhase)}]
        foreach rf [::cocmix::size::range $count] {
            set rfPhase [expr {2 * $pi * ($rf + 0.5) / $count}]
            set gateRf [expr {$vbRf + $amplitude * sin($rfPhase)}]
            lassign [::cocmix::size::common_source $table $design $gate1 $gate2 $gateRf $high 30] source i1 i2
            set sum [expr {$sum + ($i1 - $i2) * sin($loPhase) * sin($rfPhase)}]
        }
    }
    expr {4 * $sum / $count ** 2}
}

proc ::cocmix::size::round_width {width} {
    expr {max(0.42, round($width * 100) / 100.0)}
}

# grid value without float noise
proc ::cocmix::size::tidy {value} {
    set text [format %.2f $value]
    regsub {\.?0+$} $text {} text
    return $text
}

# limit rows against predictions
proc ::cocmix::size::report {spec design} {
    variable predicted
    variable smallSignal
    set misses {}
    puts [format "%-16s %10s %-5s %-14s %9s  %s" row predicted unit limit margin "where"]
    dict for {row limit} [dict get $spec limits] {
        set stretch [expr {[dict exists $limit stretch] && [dict get $limit stretch]}]
        set bound [expr {[dict exists $limit min] ? "min [dict get $limit min]" : "max [dict get $limit max]"}]
        if {[dict exists $limit min] && [dict exists $limit max]} {
            set bound "[dict get $limit min] to [dict get $limit max]"
        }
        set row [expr {$stretch ? "$row*" : $row}]
        if {![dict exists $predicted [string trimright $row *]]} {
            puts [format "%-16s %10s %-5s %-14s %9s" $row "none" [dict get $limit unit] $bound ""]
            continue
        }
        lassign [dict get $predicted [string trimright $row *]] key scale unit
        set value [expr {[dict get $design $key] * $scale}]
        set margin [::cocmix::size::margin $value $limit]
        set where [dict get $design typical]
        if {$key eq "p1db_dbm"} {
            set where [dict get $design p1db_corner]
        }
        set verdict [expr {$margin < 0 ? "MISS" : ""}]
        puts [string trimright [format "%-16s %10.2f %-5s %-14s %+9.2f  %s  %s" $row $value $unit $bound $margin $where $verdict]]
        if {$margin < 0 && !$stretch} {
            lappend misses [string trimright $row *]
        }
    }
    if {[dict exists $design wired_gain_db] && [dict get $design wired_gain_db] != [dict get $design gain_db]} {
        puts [format "the drawn core's wiring takes the predicted gain to %.2f dB (budget line wiring_resistance)" \
            [dict get $design wired_gain_db]]
    }
    set rfDbm [dict get $spec rf_dbm]
    set p1db [dict get $design p1db_dbm]
    if {$rfDbm > $p1db - $smallSignal} {
        puts stderr [format "warning: key 'rf_dbm' is %s dBm, %.1f dB under the predicted P1dB of %.2f dBm,\
            so the conversion figures are no longer small-signal" $rfDbm [expr {$p1db - $rfDbm}] $p1db]
    }
    return $misses
}

# predicted figures that move by more than bound dB from one design to the
# other, dB figures by difference and the others by 20 log10 of the ratio
proc ::cocmix::size::drift {design other bound} {
    variable predicted
    set moved {}
    dict for {row entry} $predicted {
        lassign $entry key scale unit
        foreach one [list $design $other] {
            if {![dict exists $one $key] || ![::cocmix::figures::finite [dict get $one $key]]} {
                error "a design holds no predicted $key"
            }
        }
        set before [dict get $design $key]
        set after [dict get $other $key]
        if {$unit in {dB dBm}} {
            set change [expr {$after - $before}]
        } elseif {$before > 0 && $after > 0} {
            set change [expr {20 * log10(double($after) / $before)}]
        } else {
            error "the predicted $key is $before and $after, not both above zero"
        }
        if {abs($change) > $bound} {
            lappend moved $key [format %.3f $change]
        }
    }
    return $moved
}

# margin to the nearer bound
proc ::cocmix::size::margin {value limit} {
    set margins {}
    if {[dict exists $limit min]} {
        lappend margins [expr {$value - [dict get $limit min]}]
    }
    if {[dict exists $limit max]} {
        lappend margins [expr {[dict get $limit max] - $value}]
    }
    tcl::mathfunc::min {*}$margins
}

# finger count for a width
proc ::cocmix::size::fingers {width finger multiple} {
    set count [expr {int(ceil($width / $finger / $multiple)) * $multiple}]
    set count [expr {max($multiple, $count)}]
    set each [expr {round($width / $count * 100) / 100.0}]
    list [::cocmix::size::tidy [expr {$each * $count}]] $count
}

proc ::cocmix::size::resistor_length {kit role resistance width} {
    set resistor [dict get [::cocmix::size::budget $kit resistors] $role]
    set table [::cocmix::tables::read_resistors [::cocmix::tables::resistor_file $kit]]
    set row [::cocmix::tables::resistor $table $resistor $width typ 27]
    set length [expr {($resistance - [dict get $row rend]) * $width / [dict get $row rsh]}]
    if {$length < [::cocmix::size::budget $kit resistor_min_length]} {
        ::cocmix::size::infeasible resistor_min_length "typ, 27 C" "a $role resistor of [format %.1f $resistance] ohm is [format %.2f $length] um long at $width um"
    }
    ::cocmix::size::tidy $length
}

# instance sizes for the netlist
proc ::cocmix::size::sizes {kit design} {
    set fixed [::cocmix::size::budget $kit fixed]
    set sizes $fixed
    dict set sizes XMR1 [dict create w [::cocmix::size::budget $kit reference_sense_width] \
        l [::cocmix::size::budget $kit reference_sense_length] nf 2]
    set fingerWidths [::cocmix::size::budget $kit finger_width]
    foreach {names widthKey lengthKey role multiple} {
        {XM1 XM2 XM3 XM4} quad_width quad_length quad 2
        {XM5 XM6} vi_width vi_length vi 4
        {XM7 XM8} follower_width follower_length follower 2
        {XM10 XM11} sink_width sink_length sink 2
        {XM9} mirror_width sink_length sink 2
        {XM12} replica_diode_width vi_length replica 1
        {XM13} replica_switch_width quad_length replica 1
        {XM14} replica_vi_width vi_length replica 1
    } {
        lassign [::cocmix::size::fingers [dict get $design $widthKey] [dict get $fingerWidths $role] $multiple] width count
        foreach name $names {
            dict set sizes $name [dict create w $width l [dict get $design $lengthKey] nf $count]
        }
    }

    set loadWidth [::cocmix::size::budget $kit load_width]
    set segments [::cocmix::size::budget $kit load_segments]
    set loadLength [::cocmix::size::resistor_length $kit load [expr {$segments * [dict get $design rd]}] $loadWidth]
    foreach name {XRD1 XRD2} {
        dict set sizes $name [dict create w $loadWidth l $loadLength count $segments]
    }
    set biasWidth [::cocmix::size::budget $kit bias_width]
    set biasLength [::cocmix::size::resistor_length $kit bias [::cocmix::size::budget $kit bias_resistance] $biasWidth]
    foreach name {XRB1 XRB2 XRB3 XRB4} {
        dict set sizes $name [dict create w $biasWidth l $biasLength]
    }
    dict set sizes XRREF [dict create w $biasWidth l [::cocmix::size::resistor_length $kit bias [dict get $design reference_resistance] $biasWidth]]
    set polyWidths [::cocmix::size::budget $kit poly_width]
    dict set sizes XRT [dict create w [dict get $polyWidths termination] \
        l [::cocmix::size::resistor_length $kit termination 100.0 [dict get $polyWidths termination]]]
    dict set sizes XRCD [dict create w [dict get $polyWidths damping] \
        l [::cocmix::size::resistor_length $kit damping [::cocmix::size::budget $kit damping_resistance] [dict get $polyWidths damping]]]
    return $sizes
}

proc ::cocmix::size::path {kit name} {
    file join [::cocmix::spec::home $kit $name] sizes.tcl
}

proc ::cocmix::size::write {kit spec name design} {
    set sizes [::cocmix::size::sizes $kit $design]
    set path [::cocmix::size::path $kit $name]
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle "# generated by cocmix size (cocmix/size.tcl) from $name"
    puts $handle "dict create \\"
    puts $handle "    spec [list [dict create file $name sha256 [::cocmix::spec::digest $spec]]] \\"
    puts $handle "    sizes [list $sizes] \\"
    puts $handle "    design [list $design]"
    close $handle
    file rename -force $path.new $path
    return $path
}

proc ::cocmix::size::read {kit spec name} {
    set path [::cocmix::size::path $kit $name]
    set shown [::cocmix::spec::relative [dict get $kit root] $path]
    if {![file exists $path]} {
        error "no sizes for [dict get $kit name]: run cocmix size $name first ($shown is missing)"
    }
    set sized [apply [list {} [list source $path]]]
    if {![dict exists $sized spec sha256] || ![dict exists $sized spec file]} {
        error "$shown records no spec: run cocmix size $name"
    }
    set digest [::cocmix::spec::digest $spec]
    if {[dict get $sized spec sha256] ne $digest} {
        error "$shown was made from [dict get $sized spec file] (sha256 [string range [dict get $sized spec sha256] 0 11]),\
            not from $name (sha256 [string range $digest 0 11]): run cocmix size $name"
    }
    return $sized
}

# follower source, by iteration
proc ::cocmix::size::follower_output {table current width length gate vdd} {
    set output 0.3
    for {set step 0} {$step < 30} {incr step} {
        set vsb [expr {min(0.8, max(0.0, $output))}]
        set vgs [::cocmix::tables::vgs_for $table id_w [expr {$current / $width}] $length $vsb [expr {$vdd - $output}]]
        set output [expr {0.5 * $output + 0.5 * ($gate - $vgs)}]
    }
    return $output
}
