namespace eval ::cocmix::size {
    variable pi [expr {acos(-1)}]
    variable phases 64
    variable bond 1e-9
    variable typicalTemp 27
    variable fitSteps {0.05 0.1}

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
        vi_overdrive {lo_dbm lo_hz}
        core_gain {rf_hz}
        sink_vdsat {}
        if_drop {{supply nominal} {supply tolerance} {temperatures min} {temperatures max} {limits p1db min}}
        linearity {}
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

proc ::cocmix::size::infeasible {line corner message} {
    error "budget line '$line' cannot be met at $corner: $message"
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

proc ::cocmix::size::switch_pair {table design loAmplitude} {
    variable pi
    variable phases
    set sources {}
    set currents {}
    set commutation {}
    for {set index 0} {$index < $phases} {incr index} {
        set angle [expr {2 * $pi * $index / $phases}]
        set gate1 [expr {[dict get $design vb_lo] + $loAmplitude * sin($angle)}]
        set gate2 [expr {[dict get $design vb_lo] - $loAmplitude * sin($angle)}]
        lassign [::cocmix::size::common_source $table $design $gate1 $gate2 [dict get $design vb_rf] \
            [expr {min([dict get $design vb_rf], 0.78)}] 40] source i1 i2 iv
        lappend sources $source
        lappend currents $iv
        lappend commutation [expr {($i1 - $i2) / ($i1 + $i2)}]
    }
    set fundamental 0.0
    foreach value $commutation index [::cocmix::size::range $phases] {
        set fundamental [expr {$fundamental + 2.0 * $value * sin(2 * $pi * $index / $phases) / $phases}]
    }
    dict create source_mean [::cocmix::size::mean $sources] \
        source_peak [tcl::mathfunc::max {*}$sources] \
        current_mean [::cocmix::size::mean $currents] \
        switching [expr {$fundamental / (4 / $pi)}]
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
proc ::cocmix::size::design {kit spec} {
    variable stage {follower_gain tt}
    variable specKeys
    if {[catch {::cocmix::size::steps $kit $spec} result options]} {
        lassign $stage line corner
        set keys [::cocmix::spec::differences $kit $spec]
        if {[llength $keys]} {
            set from " (spec keys that differ from specs/[dict get $kit name].tcl: [join $keys {, }])"
        } else {
            set keys [lmap key [dict get $specKeys $line] {
                format "'%s' = %s" $key [dict get $spec {*}$key]
            }]
            set from [expr {[llength $keys] ? " (spec keys [join $keys {, }])" : ""}]
        }
        if {[string match "*has no budget line*" $result]} {
            return -options $options $result
        }
        if {[string match "budget line *" $result]} {
            error $result$from
        }
        error "budget line '$line' cannot be met at $corner$from: $result"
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
    set design [::cocmix::size::linearity $kit $tt $design]
    ::cocmix::size::typical_figures $kit $tt $design
}

# step 1, follower width
proc ::cocmix::size::follower {kit tt design} {
    ::cocmix::size::stage follower_gain [dict get $design typical]
    set current [::cocmix::size::budget $kit follower_current]
    set target [::cocmix::size::budget $kit follower_gain]
    set outputDc [::cocmix::size::budget $kit output_dc]
    set vds [expr {[dict get $design vdd] - [::cocmix::size::budget $kit if_drop] - $outputDc}]

    # sink output conductance
    set sinkVdsat [::cocmix::size::budget $kit sink_vdsat]
    set sinkLength [dict get $design sink_length]
    set sinkVgs [::cocmix::size::vgs_for_vdsat $tt $sinkLength $outputDc $sinkVdsat]
    set sinkGds [expr {$current * [::cocmix::tables::lookup $tt gds_id $sinkLength 0 $outputDc $sinkVgs]}]
    dict set design follower_vds $vds
    dict set design sink_vgs $sinkVgs
    dict set design sink_gds $sinkGds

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
    return $design
}

# step 5, load resistor
proc ::cocmix::size::load_resistor {kit tt design} {
    set coreGain [::cocmix::size::budget $kit core_gain]
    set rd [expr {$coreGain / [::cocmix::size::core_gain [dict get $design vi_gm] 1.0 \
        [dict get $design switching] [dict get $design current_share]]}]
    dict set design rd $rd
    dict set design core_gain $coreGain
    dict set design if_dc [expr {[dict get $design vdd] - $rd * [dict get $design core_current_lo]}]
    return $design
}

# step 6, IF drop ceiling
# the IF drop follows the spec's low supply and P1dB limit: where the outputs at
# a headroom corner would clip under the limit, RD is cut until they do not, and
# the core gain falls with it
proc ::cocmix::size::if_drop_ceiling {kit spec design} {
    set corners {}
    foreach corner [::cocmix::size::extremes $spec] {
        lappend corners $corner [::cocmix::size::table $kit [dict get $corner process] [dict get $corner temp]]
    }
    set test [list ::cocmix::size::clears_limit $kit $design $corners [dict get $spec limits p1db min]]
    if {[{*}$test 1.0]} {
        return $design
    }
    set scale [lindex [::cocmix::size::bisect 0.0 1.0 12 $test] 0]
    if {$scale == 0} {
        ::cocmix::size::infeasible if_drop [::cocmix::size::corner_name [lindex $corners 0]] \
            "no load resistor keeps the IF outputs clear of the sink VDSAT at the P1dB limit"
    }
    dict set design core_gain_budget [dict get $design core_gain]
    dict set design rd [expr {$scale * [dict get $design rd]}]
    dict set design core_gain [expr {$scale * [dict get $design core_gain]}]
    dict set design if_dc [expr {[dict get $design vdd] - [dict get $design rd] * [dict get $design core_current_lo]}]
    return $design
}

# every corner must clear the limit with RD and the core gain scaled
proc ::cocmix::size::clears_limit {kit design corners limit scale} {
    set rd [expr {$scale * [dict get $design rd]}]
    dict set design core_gain [expr {$scale * [dict get $design core_gain]}]
    set sinkVdsat [::cocmix::size::budget $kit sink_vdsat]
    foreach {corner table} $corners {
        set vdd [dict get $corner vdd]
        set output [::cocmix::size::follower_output $table [::cocmix::size::budget $kit follower_current] \
            [dict get $design follower_width] [dict get $design follower_length] \
            [expr {$vdd - $rd * [dict get $design core_current_lo]}] $vdd]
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
    ::cocmix::size::stage sink_vdsat [dict get $design typical]
    set reference [::cocmix::size::budget $kit reference_current]
    set senseLength [::cocmix::size::budget $kit reference_sense_length]
    set senseWidth [::cocmix::size::budget $kit reference_sense_width]
    set senseVgs [::cocmix::tables::vgs_for $tt id_w [expr {$reference / $senseWidth}] $senseLength 0 0.5]
    dict set design reference_resistance [expr {$senseVgs / $reference}]

    # sinks at the follower output, the mirror diode at its VGS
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
proc ::cocmix::size::linearity {kit tt design} {
    ::cocmix::size::stage linearity [dict get $design typical]
    set divider [dict get $design divider]
    lassign [::cocmix::size::vi_polynomial $tt $design] first third
    set gateIp3 [expr {sqrt(4.0 / 3 * abs($first / $third))}]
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

# IF over gate voltage, differential
proc ::cocmix::size::core_gain {gm rd switching share} {
    variable pi
    expr {(2 / $pi) * $switching * $share * $gm * $rd}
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
            ::cocmix::size::infeasible sink_vdsat tt "VDSAT $target V is not reached between VGS $low and $high V at L = $length um"
        }
    }
    set test [list ::cocmix::size::vdsat_below $table $length $vds $target]
    expr {[tcl::mathop::+ {*}[::cocmix::size::bisect $low $high 40 $test]] / 2.0}
}

proc ::cocmix::size::vdsat_below {table length vds target vgs} {
    expr {[::cocmix::tables::lookup $table vdsat $length 0 $vds $vgs] < $target}
}

# the gate steps span several VGS grid points, because the interpolated table
# has no smooth third derivative
proc ::cocmix::size::vi_polynomial {table design} {
    set samples {}
    foreach step {0.05 0.1} {
        set plus [::cocmix::size::vi_current $table $design $step]
        set minus [::cocmix::size::vi_current $table $design [expr {-$step}]]
        lappend samples $step [expr {($plus - $minus) / 2}]
    }
    lassign $samples x1 y1 x2 y2
    # odd cubic through both points
    set third [expr {($y2 / $x2 - $y1 / $x1) / ($x2 ** 2 - $x1 ** 2)}]
    set first [expr {$y1 / $x1 - $third * $x1 ** 2}]
    list $first $third
}

proc ::cocmix::size::vi_current {table design step} {
    set gate [expr {[dict get $design vb_rf] + $step}]
    set vbLo [dict get $design vb_lo]
    lindex [::cocmix::size::common_source $table $design $vbLo $vbLo $gate 0.6 50] 3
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
        ::cocmix::size::infeasible resistors tt "a $role resistor of [format %.1f $resistance] ohm is [format %.2f $length] um long at $width um"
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
