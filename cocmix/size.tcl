namespace eval ::cocmix::size {
    variable pi [expr {acos(-1)}]
    variable phases 64
}

proc ::cocmix::size::main {root arguments} {
    if {[llength $arguments] != 1} {
        error "usage: cocmix size SPEC"
    }
    set specFile [lindex $arguments 0]
    set spec [::cocmix::spec::load $root $specFile]
    dict set spec file $specFile
    set kit [::cocmix::kit::load $root [dict get $spec kit]]
    set design [::cocmix::size::design $kit $spec]
    set path [::cocmix::size::write $kit $spec $design]
    puts "sizes of [dict get $kit name] in $path"
    ::cocmix::size::report $design
}

proc ::cocmix::size::table {kit process temp} {
    set file [file join [dict get $kit root] tables [dict get $kit name] \
        nmos_${process}_[::cocmix::tables::temp_name $temp].tsv]
    ::cocmix::tables::read_device $file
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

# available power into the amplitude of each side of a 100 ohm differential source
proc ::cocmix::size::side_amplitude {dbm} {
    expr {sqrt(8 * 100 * 1e-3 * pow(10, $dbm / 10.0)) / 2}
}

proc ::cocmix::size::gmb {table length vsb vds vgs} {
    set step 0.02
    set low [expr {max(0.0, $vsb - $step)}]
    set high [expr {min(0.8, $vsb + $step)}]
    set idLow [::cocmix::tables::lookup $table id_w $length $low $vds $vgs]
    set idHigh [::cocmix::tables::lookup $table id_w $length $high $vds $vgs]
    expr {($idLow - $idHigh) / ($high - $low)}
}

# the switch pair of one V-I device over one LO period: the common source
# solves W_sw (id(VG1 - VS) + id(VG2 - VS)) = W_vi id_vi(VGS_rf, VS)
proc ::cocmix::size::switch_pair {table design loAmplitude} {
    variable pi
    variable phases
    set switchLength [dict get $design quad_length]
    set viLength [dict get $design vi_length]
    set switchWidth [dict get $design quad_width]
    set viWidth [dict get $design vi_width]
    set vbLo [dict get $design vb_lo]
    set vbRf [dict get $design vb_rf]
    set drain [dict get $design if_dc]
    set sources {}
    set currents {}
    set commutation {}
    for {set index 0} {$index < $phases} {incr index} {
        set angle [expr {2 * $pi * $index / $phases}]
        set gate1 [expr {$vbLo + $loAmplitude * sin($angle)}]
        set gate2 [expr {$vbLo - $loAmplitude * sin($angle)}]
        set low 0.01
        set high [expr {min($vbRf, 0.78)}]
        for {set step 0} {$step < 40} {incr step} {
            set source [expr {($low + $high) / 2}]
            set vsb [expr {min(0.8, $source)}]
            set vds [expr {$drain - $source}]
            set i1 [::cocmix::size::switch_current $table $switchLength $vsb $vds [expr {$gate1 - $source}] $switchWidth]
            set i2 [::cocmix::size::switch_current $table $switchLength $vsb $vds [expr {$gate2 - $source}] $switchWidth]
            set iv [expr {$viWidth * [::cocmix::tables::lookup $table id_w $viLength 0 $source $vbRf]}]
            if {$i1 + $i2 > $iv} {
                set low $source
            } else {
                set high $source
            }
        }
        lappend sources $source
        lappend currents $iv
        lappend commutation [expr {($i1 - $i2) / ($i1 + $i2)}]
    }
    set mean [::cocmix::size::mean $sources]
    set peak [tcl::mathfunc::max {*}$sources]
    set fundamental 0.0
    foreach value $commutation index [::cocmix::size::range $phases] {
        set fundamental [expr {$fundamental + 2.0 * $value * sin(2 * $pi * $index / $phases) / $phases}]
    }
    dict create source_mean $mean source_peak $peak current_mean [::cocmix::size::mean $currents] \
        switching [expr {$fundamental / (4 / $pi)}]
}

proc ::cocmix::size::switch_current {table length vsb vds vgs width} {
    set curve [dict get $table grid vds]
    set vds [expr {min($vds, [lindex $curve end])}]
    set lowest [lindex [dict get $table curves [list [expr {double($length)}] 0.0 [lindex $curve 0]]] 0 0]
    if {$vgs < $lowest} {
        set atLowest [::cocmix::tables::lookup $table id_w $length $vsb $vds $lowest]
        # below the table the switch is off; 90 mV a decade stands in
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

# a table error inside a step is reported as the budget line of that step
proc ::cocmix::size::design {kit spec} {
    variable stage {follower_gain tt}
    if {[catch {::cocmix::size::design_steps $kit $spec} result options]} {
        if {[string match "budget line *" $result] || [string match "*has no budget line*" $result]} {
            return -options $options $result
        }
        lassign $stage line corner
        error "budget line '$line' cannot be met at $corner: $result"
    }
    return $result
}

proc ::cocmix::size::stage {line corner} {
    variable stage [list $line $corner]
}

proc ::cocmix::size::design_steps {kit spec} {
    variable pi
    set tt [::cocmix::size::table $kit tt 27]
    set vdd [dict get $spec supply nominal]
    set lowSupply [expr {$vdd * (1 - [dict get $spec supply tolerance])}]
    set rfHz [dict get $spec rf_hz]
    set loHz [dict get $spec lo_hz]
    set ifHz [dict get $spec if_hz]
    set omega [expr {2 * $pi * $rfHz}]
    set bond 1e-9
    set design [dict create kit [dict get $kit name] vdd $vdd]
    foreach key {vi_length quad_length follower_length sink_length} {
        dict set design $key [::cocmix::size::budget $kit $key]
    }

    # follower: current and width for its gain into 50 ohm
    ::cocmix::size::stage follower_gain tt
    set followerCurrent [::cocmix::size::budget $kit follower_current]
    set followerGain [::cocmix::size::budget $kit follower_gain]
    set followerLength [dict get $design follower_length]
    set outputDc [::cocmix::size::budget $kit output_dc]
    set followerVds [expr {$vdd - [::cocmix::size::budget $kit if_drop] - $outputDc}]
    # the sink's own output conductance loads the 50 ohm as well
    set sinkVdsat [::cocmix::size::budget $kit sink_vdsat]
    set sinkVgs [::cocmix::size::vgs_for_vdsat $tt [dict get $design sink_length] $outputDc $sinkVdsat]
    set sinkGds [expr {$followerCurrent * [::cocmix::tables::lookup $tt gds_id [dict get $design sink_length] 0 $outputDc $sinkVgs]}]
    set low 1.0
    set high 2000.0
    for {set step 0} {$step < 40} {incr step} {
        set width [expr {sqrt($low * $high)}]
        set vgs [::cocmix::tables::vgs_for $tt id_w [expr {$followerCurrent / $width}] $followerLength $outputDc $followerVds]
        set gm [expr {$followerCurrent * [::cocmix::tables::lookup $tt gm_id $followerLength $outputDc $followerVds $vgs]}]
        set gmb [expr {$width * [::cocmix::size::gmb $tt $followerLength $outputDc $followerVds $vgs]}]
        set gds [expr {$followerCurrent * [::cocmix::tables::lookup $tt gds_id $followerLength $outputDc $followerVds $vgs]}]
        set gain [::cocmix::size::follower_gain $gm $gmb [expr {$gds + $sinkGds}] 50.0]
        if {$gain < $followerGain} {
            set low $width
        } else {
            set high $width
        }
    }
    if {$high >= 1999} {
        ::cocmix::size::infeasible follower_gain tt "no follower width reaches a gain of $followerGain into 50 ohm"
    }
    set followerWidth [::cocmix::size::round_width $high]
    dict set design follower_width $followerWidth
    dict set design follower_vgs $vgs
    dict set design follower_gain $gain
    dict set design follower_gm $gm
    dict set design follower_gmb $gmb

    # V-I pair: overdrive and quiescent VDS for the triode rule with the LO lift
    ::cocmix::size::stage vi_overdrive tt
    set viLength [dict get $design vi_length]
    set overdrive [::cocmix::size::budget $kit vi_overdrive]
    set vgsRf [expr {$overdrive + [::cocmix::tables::lookup $tt vth $viLength 0 0.1 [expr {0.6 + $overdrive}]]}]
    for {set step 0} {$step < 10} {incr step} {
        set vgsRf [expr {$overdrive + [::cocmix::tables::lookup $tt vth $viLength 0 0.1 $vgsRf]}]
    }
    dict set design vb_rf $vgsRf
    set vdsat [::cocmix::tables::lookup $tt vdsat $viLength 0 0.1 $vgsRf]
    set coreCurrent [::cocmix::size::budget $kit core_current]
    set margin [::cocmix::size::budget $kit vi_triode_margin]

    # quad near threshold at half the V-I current, then the lift, iterated
    set quadLength [dict get $design quad_length]
    set quadOverdrive [::cocmix::size::budget $kit quad_overdrive]
    set loAmplitude [expr {[::cocmix::size::side_amplitude [dict get $spec lo_dbm]] * 50 / hypot(100, 2 * $pi * $loHz * $bond)}]
    dict set design lo_gate_amplitude $loAmplitude
    dict set design if_dc [expr {$vdd - [::cocmix::size::budget $kit if_drop]}]
    set lift 0.03
    for {set pass 0} {$pass < 6} {incr pass} {
        set vdsQuiet [expr {$vdsat - $margin - $lift}]
        if {$vdsQuiet < 0.02} {
            ::cocmix::size::infeasible vi_triode_margin tt "the V-I pair has VDSAT [format %.3f $vdsat] V, which leaves no VDS under the triode rule with a lift of [format %.3f $lift] V"
        }
        set viDensity [::cocmix::tables::lookup $tt id_w $viLength 0 $vdsQuiet $vgsRf]
        set viWidth [expr {$coreCurrent / $viDensity}]
        dict set design vi_width $viWidth
        set switchVth [::cocmix::tables::lookup $tt vth $quadLength [expr {min(0.8, $vdsQuiet)}] 1.0 0.7]
        set switchVgs [expr {$switchVth + $quadOverdrive}]
        set switchDensity [::cocmix::tables::lookup $tt id_w $quadLength $vdsQuiet 1.0 $switchVgs]
        dict set design quad_width [expr {$coreCurrent / 2 / $switchDensity}]
        dict set design vb_lo [expr {$vdsQuiet + $switchVgs}]
        set pair [::cocmix::size::switch_pair $tt $design $loAmplitude]
        set lift [expr {[dict get $pair source_mean] - $vdsQuiet}]
    }
    dict set design vi_vds_quiet $vdsQuiet
    dict set design vi_vdsat $vdsat
    dict set design lift_mean $lift
    dict set design lift_peak [expr {[dict get $pair source_peak] - $vdsQuiet}]
    dict set design switching [dict get $pair switching]
    dict set design core_current_lo [dict get $pair current_mean]
    dict set design quad_vgs $switchVgs

    # gm at the LO-period mean VDS and the input divider at the RF frequency
    set vdsMean [dict get $pair source_mean]
    set gmVi [expr {$viWidth * [::cocmix::tables::lookup $tt id_w $viLength 0 $vdsMean $vgsRf] \
        * [::cocmix::tables::lookup $tt gm_id $viLength 0 $vdsMean $vgsRf]}]
    set cgg [expr {$gmVi / (2 * $pi * [::cocmix::tables::lookup $tt ft_hz $viLength 0 $vdsMean $vgsRf])}]
    set divider [::cocmix::size::divider $omega $bond $cgg [::cocmix::size::budget $kit bias_resistance]]
    dict set design vi_gm $gmVi
    dict set design vi_cgg $cgg
    dict set design divider $divider

    # the RF current splits at the common source between the triode V-I
    # device and the switch that conducts, so only a share reaches the load
    set iside [dict get $pair current_mean]
    set switchVgsFull [::cocmix::tables::vgs_for $tt id_w [expr {$iside / [dict get $design quad_width]}] $quadLength [expr {min(0.8, $vdsMean)}] 1.0]
    set switchGm [expr {$iside * [::cocmix::tables::lookup $tt gm_id $quadLength [expr {min(0.8, $vdsMean)}] 1.0 $switchVgsFull]}]
    set switchGmb [expr {[dict get $design quad_width] * [::cocmix::size::gmb $tt $quadLength [expr {min(0.8, $vdsMean)}] 1.0 $switchVgsFull]}]
    set gdsVi [expr {$iside * [::cocmix::tables::lookup $tt gds_id $viLength 0 $vdsMean $vgsRf]}]
    set sourceCap [expr {([dict get $design vi_width] + 2 * [dict get $design quad_width]) * [::cocmix::size::budget $kit drain_cap_per_um]}]
    set input [expr {$switchGm + $switchGmb}]
    set share [expr {$input / hypot($input + $gdsVi, $omega * $sourceCap)}]
    dict set design current_share $share

    # RD for the core gain, checked for headroom
    ::cocmix::size::stage core_gain tt
    set coreGain [::cocmix::size::budget $kit core_gain]
    set rd [expr {$coreGain / [::cocmix::size::core_gain $gmVi 1.0 [dict get $pair switching] $share]}]
    dict set design rd $rd
    dict set design core_gain $coreGain
    set ifDc [expr {$vdd - $rd * [dict get $pair current_mean]}]
    dict set design if_dc $ifDc

    # IF node pole and follower output pole
    set drainCap [::cocmix::size::budget $kit drain_cap_per_um]
    set quadCap [expr {2 * [dict get $design quad_width] * $drainCap}]
    set followerCgg [expr {$gm / (2 * $pi * [::cocmix::tables::lookup $tt ft_hz $followerLength $outputDc $followerVds $vgs])}]
    set ifCap [expr {$quadCap + $followerCgg * (1 - $gain) + [::cocmix::size::budget $kit wiring_cap]}]
    set ifPole [expr {1 / (2 * $pi * $rd * $ifCap)}]
    set outputCap [expr {$drainCap * 2 * $followerWidth}]
    set outputPole [expr {1 / (2 * $pi * (1 / ($gm + $gmb) * 50 / (1 / ($gm + $gmb) + 50)) * $outputCap)}]
    dict set design if_pole $ifPole
    dict set design output_pole $outputPole
    dict set design if_bandwidth [expr {1 / sqrt(1 / ($ifPole ** 2) + 1 / ($outputPole ** 2))}]

    # sinks, mirrors, replicas and reference
    ::cocmix::size::stage sink_vdsat tt
    set reference [::cocmix::size::budget $kit reference_current]
    set senseLength [::cocmix::size::budget $kit reference_sense_length]
    set senseWidth [::cocmix::size::budget $kit reference_sense_width]
    set senseVgs [::cocmix::tables::vgs_for $tt id_w [expr {$reference / $senseWidth}] $senseLength 0 0.5]
    dict set design reference_resistance [expr {$senseVgs / $reference}]
    set sinkLength [dict get $design sink_length]
    set sinkDensity [::cocmix::tables::lookup $tt id_w $sinkLength 0 $outputDc $sinkVgs]
    set mirrorCurrent [expr {2 * $reference}]
    set mirrorWidth [::cocmix::size::round_width [expr {$mirrorCurrent / $sinkDensity}]]
    set sinkWidth [::cocmix::size::round_width [expr {$mirrorWidth * $followerCurrent / $mirrorCurrent}]]
    dict set design sink_width $sinkWidth
    dict set design mirror_width $mirrorWidth
    dict set design sink_vgs $sinkVgs

    set diodeDensity [::cocmix::tables::lookup $tt id_w $viLength 0 [expr {min($vgsRf, 1.8)}] $vgsRf]
    dict set design replica_diode_width [expr {$reference / $diodeDensity}]
    dict set design replica_vi_width [expr {$viWidth * $reference / $coreCurrent}]
    dict set design replica_switch_width [expr {[dict get $design quad_width] * 2 * $reference / $coreCurrent}]

    # headroom at the lowest supply with the slow, cold models
    ::cocmix::size::stage if_drop "ss, -40 C, low supply"
    set cold [::cocmix::size::table $kit ss -40]
    set coldIf [expr {$lowSupply - $rd * [dict get $pair current_mean]}]
    set coldOutput [::cocmix::size::follower_output $cold $followerCurrent $followerWidth $followerLength $coldIf $lowSupply]
    set swing [expr {$gain * $coreGain * 2 * [::cocmix::size::side_amplitude [dict get $spec limits p1db min]] * $divider / 2}]
    set trough [expr {$coldOutput - $swing}]
    set sinkMargin [expr {$trough - $sinkVdsat}]
    dict set design cold_output_dc $coldOutput
    dict set design cold_sink_margin $sinkMargin
    if {$coldOutput - $sinkVdsat < 0} {
        ::cocmix::size::infeasible if_drop "ss, -40 C, $lowSupply V" "the IF outputs sit at [format %.3f $coldOutput] V, under the sink VDSAT of $sinkVdsat V"
    }

    # third order of the V-I current with the drain moved by the switch pair
    ::cocmix::size::stage vi_overdrive tt
    lassign [::cocmix::size::vi_polynomial $tt $design] first third
    set gateIp3 [expr {sqrt(4.0 / 3 * abs($first / $third))}]
    set sourceIp3 [expr {2 * $gateIp3 / $divider}]
    set iip3 [expr {10 * log10($sourceIp3 ** 2 / (8 * 100) / 1e-3)}]
    set p1dbCubic [expr {$iip3 - 9.6}]
    dict set design iip3_dbm $iip3
    set clipping [expr {$coldOutput - $sinkVdsat}]
    set clippingSource [expr {2 * 2 * $clipping / ($gain * $coreGain * $divider)}]
    set p1dbOutput [expr {10 * log10($clippingSource ** 2 / (8 * 100) / 1e-3)}]
    dict set design p1db_dbm [expr {min($p1dbCubic, $p1dbOutput)}]

    # predicted figures at tt
    set cg [expr {20 * log10(2 * $gain * $coreGain * $divider)}]
    dict set design gain_db $cg
    set bias [expr {$reference * [::cocmix::size::budget $kit reference_branches]}]
    # the sinks copy the mirror at a higher VDS, so channel-length modulation adds current
    set outputTt [::cocmix::size::follower_output $tt $followerCurrent $followerWidth $followerLength $ifDc $vdd]
    set sinkCurrent [expr {$followerCurrent * [::cocmix::tables::lookup $tt id_w $sinkLength 0 $outputTt $sinkVgs] \
        / [::cocmix::tables::lookup $tt id_w $sinkLength 0 $sinkVgs $sinkVgs]}]
    dict set design output_dc $outputTt
    dict set design sink_current $sinkCurrent
    dict set design supply_ma [expr {1e3 * (2 * [dict get $pair current_mean] + 2 * $sinkCurrent + $bias)}]
    return $design
}

# source follower into a resistive load, with its body effect and output conductances
proc ::cocmix::size::follower_gain {gm gmb gds load} {
    set total [expr {1.0 / (1.0 / $load + $gds)}]
    expr {$gm * $total / (1 + ($gm + $gmb) * $total)}
}

# differential IF over differential gate voltage of a double-balanced core
proc ::cocmix::size::core_gain {gm rd switching share} {
    variable pi
    expr {(2 / $pi) * $switching * $share * $gm * $rd}
}

proc ::cocmix::size::divider {omega bond cgg bias} {
    # source 50 ohm and bond wire in series, gate capacitance and bias resistor across
    set gateReal [expr {1.0 / $bias}]
    set gateImag [expr {$omega * $cgg}]
    set denominator [expr {$gateReal ** 2 + $gateImag ** 2}]
    set zReal [expr {$gateReal / $denominator}]
    set zImag [expr {-$gateImag / $denominator}]
    set totalReal [expr {50 + $zReal}]
    set totalImag [expr {$omega * $bond + $zImag}]
    expr {hypot($zReal, $zImag) / hypot($totalReal, $totalImag)}
}

proc ::cocmix::size::vgs_for_vdsat {table length vds target} {
    set low 0.3
    set high 1.2
    foreach end [list $low $high] sense {1 -1} {
        if {$sense * ([::cocmix::tables::lookup $table vdsat $length 0 $vds $end] - $target) > 0} {
            ::cocmix::size::infeasible sink_vdsat tt "VDSAT $target V is not reached between VGS $low and $high V at L = $length um"
        }
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[::cocmix::tables::lookup $table vdsat $length 0 $vds $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2}
}

# odd part of the V-I current against a gate step, with the common source
# moved by the switch pair held at the LO mid point; the steps span several
# VGS grid points because the interpolated table has no smooth third derivative
proc ::cocmix::size::vi_polynomial {table design} {
    set samples {}
    foreach step {0.05 0.1} {
        set plus [::cocmix::size::vi_current $table $design $step]
        set minus [::cocmix::size::vi_current $table $design [expr {-$step}]]
        lappend samples $step [expr {($plus - $minus) / 2}]
    }
    lassign $samples x1 y1 x2 y2
    # y = a1 x + a3 x^3 through both points
    set third [expr {($y2 / $x2 - $y1 / $x1) / ($x2 ** 2 - $x1 ** 2)}]
    set first [expr {$y1 / $x1 - $third * $x1 ** 2}]
    list $first $third
}

proc ::cocmix::size::vi_current {table design step} {
    set low 0.01
    set high 0.6
    set gate [expr {[dict get $design vb_rf] + $step}]
    for {set index 0} {$index < 50} {incr index} {
        set source [expr {($low + $high) / 2}]
        set vds [expr {[dict get $design if_dc] - $source}]
        set switch [expr {2 * [::cocmix::size::switch_current $table [dict get $design quad_length] \
            [expr {min(0.8, $source)}] $vds [expr {[dict get $design vb_lo] - $source}] [dict get $design quad_width]]}]
        set vi [expr {[dict get $design vi_width] * [::cocmix::tables::lookup $table id_w [dict get $design vi_length] 0 $source $gate]}]
        if {$switch > $vi} {
            set low $source
        } else {
            set high $source
        }
    }
    return $vi
}

proc ::cocmix::size::round_width {width} {
    expr {max(0.42, round($width * 100) / 100.0)}
}

# a width or length on the 0.01 um grid, printed without float noise
proc ::cocmix::size::tidy {value} {
    set text [format %.2f $value]
    regsub {\.?0+$} $text {} text
    return $text
}

proc ::cocmix::size::report {design} {
    foreach {key label unit scale} {
        gain_db "conversion gain" dB 1
        iip3_dbm IIP3 dBm 1
        p1db_dbm P1dB dBm 1
        supply_ma "supply current" mA 1
        if_bandwidth "IF bandwidth" MHz 1e-6
    } {
        puts [format "predicted %-16s %8.2f %s" $label [expr {[dict get $design $key] * $scale}] $unit]
    }
}

# finger count for a width: even, each finger no wider than the budget's
proc ::cocmix::size::fingers {width finger multiple} {
    set count [expr {int(ceil($width / $finger / $multiple)) * $multiple}]
    set count [expr {max($multiple, $count)}]
    set each [expr {round($width / $count * 100) / 100.0}]
    list [::cocmix::size::tidy [expr {$each * $count}]] $count
}

proc ::cocmix::size::resistor_length {kit role resistance width} {
    set resistor [dict get [::cocmix::size::budget $kit resistors] $role]
    set table [::cocmix::tables::read_resistors [file join [dict get $kit root] tables [dict get $kit name] resistors.tsv]]
    set row [::cocmix::tables::resistor $table $resistor $width typ 27]
    set length [expr {($resistance - [dict get $row rend]) * $width / [dict get $row rsh]}]
    if {$length < [::cocmix::size::budget $kit resistor_min_length]} {
        ::cocmix::size::infeasible resistors tt "a $role resistor of [format %.1f $resistance] ohm is [format %.2f $length] um long at $width um"
    }
    ::cocmix::size::tidy $length
}

# instance sizes for the netlist writer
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

proc ::cocmix::size::write {kit spec design} {
    set sizes [::cocmix::size::sizes $kit $design]
    set path [file join [dict get $kit root] build [dict get $kit name] sizes.tcl]
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle "# generated by cocmix size (cocmix/size.tcl) from [dict get $spec file]"
    puts $handle "dict create \\"
    puts $handle "    sizes [list $sizes] \\"
    puts $handle "    design [list $design]"
    close $handle
    file rename -force $path.new $path
    return $path
}

proc ::cocmix::size::read {kit} {
    set path [file join [dict get $kit root] build [dict get $kit name] sizes.tcl]
    if {![file exists $path]} {
        error "no sizes for [dict get $kit name]: run cocmix size first ($path is missing)"
    }
    apply [list {} [list source $path]]
}

# the follower's source sits at VIF - VGS(VSB = source), solved by iteration
proc ::cocmix::size::follower_output {table current width length gate vdd} {
    set output 0.3
    for {set step 0} {$step < 30} {incr step} {
        set vsb [expr {min(0.8, max(0.0, $output))}]
        set vgs [::cocmix::tables::vgs_for $table id_w [expr {$current / $width}] $length $vsb [expr {$vdd - $output}]]
        set output [expr {0.5 * $output + 0.5 * ($gate - $vgs)}]
    }
    return $output
}
