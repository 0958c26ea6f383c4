namespace eval ::cocmix::benches {
    # LO harmonics checked for images
    variable harmonics {0 2 3 4 5}
}

proc ::cocmix::benches::ifband_plan {spec} {
    set lo [dict get $spec lo_hz]
    set ifHz [dict get $spec if_hz]
    set quarter [expr {$ifHz / 4.0}]
    if {$ifHz >= $lo} {
        error "key 'if_hz' is [::cocmix::benches::readable $ifHz], not under the LO of\
            [::cocmix::benches::readable $lo]"
    }

    # the next offset is tried while an image about an LO harmonic lands on a bin
    # that is read, as it does for an LO that is no multiple of the IF
    foreach fraction {0.25 0 0.5 0.75} {
        set offset [expr {$fraction * $ifHz}]
        set tones [list $quarter $ifHz]
        for {set multiple 1} {$multiple * $ifHz + $offset < $lo} {incr multiple} {
            set tone [expr {$multiple * $ifHz + $offset}]
            if {$tone != $ifHz} {
                lappend tones $tone
            }
        }
        set tones [lsort -real -unique $tones]
        set top [lindex $tones end]
        if {![catch {::cocmix::benches::ifband_products $lo $tones $tones} refusal]} {
            break
        }
    }
    if {$refusal ne ""} {
        error $refusal
    }

    # floor bins
    set empty {}
    for {set step 1} {$step * $quarter < $lo} {incr step} {
        set bin [expr {$step * $quarter}]
        set taken [lmap tone $tones {expr {abs($tone - $bin) < 1.0}}]
        if {1 ni $taken && ![catch {::cocmix::benches::ifband_products $lo $tones [list $bin]}]} {
            lappend empty $bin
        }
    }
    if {![llength $empty]} {
        error "keys 'lo_hz' and 'if_hz' leave no empty IF bin under the LO for the ifband floor,\
            every one holds a product of an ifband tone"
    }
    set floors [lsort -real -unique [list [lindex $empty 0] [lindex $empty end]]]

    set limits [dict get $spec limits]
    if {![dict exists $limits p1db min]} {
        error "key 'limits p1db min' is missing, and it bounds the tone level of the ifband bench"
    }
    set toneDbm [expr {min([dict get $spec rf_dbm] - 20,
        floor([dict get $limits p1db min] - 20 - 10 * log10([llength $tones])))}]
    set totalDbm [expr {$toneDbm + 10 * log10([llength $tones])}]

    set pairs [list "'lo_hz'" $lo]
    foreach hertz [concat $tones $floors] {
        lappend pairs "IF [::cocmix::benches::readable $hertz]" $hertz [::cocmix::benches::readable [expr {$lo + $hertz}]] [expr {$lo + $hertz}]
    }
    dict create lo $lo reference $ifHz tones $tones floors $floors top $top \
        tone_dbm $toneDbm total_dbm $totalDbm pairs $pairs
}

# images about LO harmonics
proc ::cocmix::benches::ifband_products {lo tones bins} {
    variable harmonics
    foreach tone $tones {
        set rf [expr {$lo + $tone}]
        foreach harmonic $harmonics {
            set product [expr {abs($rf - $harmonic * $lo)}]
            foreach bin $bins {
                if {abs($product - $bin) < 1.0} {
                    error "keys 'lo_hz' and 'if_hz' put an ifband tone at [::cocmix::benches::readable $rf] RF,\
                        which mixes with LO harmonic $harmonic to [::cocmix::benches::readable $product],\
                        onto the IF bin at [::cocmix::benches::readable $bin]"
                }
            }
        }
    }
}

# Schroeder phases in degrees keep the crest factor of the sum low
proc ::cocmix::benches::schroeder {index count} {
    set degrees [expr {-180.0 * $index * ($index - 1) / $count}]
    format %.6g [expr {fmod($degrees, 360.0)}]
}

proc ::cocmix::benches::ifband_sources {plan frozen} {
    set tones [dict get $plan tones]
    set offset [expr {$frozen ? 0 : [dict get $plan lo]}]
    set count [llength $tones]
    set lines [list "* RF tones in series a side, 50 ohm a side in antiphase, ideal DC blocks, bond wires"]
    foreach {side node shift} {p rfsp 0 n rfsn 180} {
        set index 0
        foreach tone $tones {
            incr index
            set hertz [::cocmix::benches::suffixed [expr {$offset + $tone}]]
            set phase [format %.6g [expr {[::cocmix::benches::schroeder $index $count] + $shift}]]
            set next [expr {$index == $count ? "0" : "${node}$index"}]
            set from [expr {$index == 1 ? $node : "${node}[expr {$index - 1}]"}]
            lappend lines "vrf$side$index $from $next dc 0 sin(0 {tone_amp} $hertz 0 0 $phase)"
        }
    }
    concat $lines [::cocmix::benches::feed rf]
}

proc ::cocmix::benches::megahertz {hertz} {
    format %.6g [expr {$hertz / 1e6}]
}

proc ::cocmix::benches::ifband {spec source plan timing} {
    set loDbm [::cocmix::benches::dbm [dict get $spec lo_dbm]]
    set tones [dict get $plan tones]
    set lowest [::cocmix::benches::readable [expr {[dict get $plan lo] + [lindex $tones 0]}]]
    set highest [::cocmix::benches::readable [expr {[dict get $plan lo] + [dict get $plan top]}]]
    set purpose "IF bandwidth of gilbert_mixer, [llength $tones] RF tones from $lowest to $highest,\
        [::cocmix::benches::readable [dict get $spec lo_hz]] LO"
    set lines [::cocmix::benches::driven_deck [::cocmix::benches::title $purpose $source] \
        [list "[::cocmix::benches::ifband_tone_words $plan], and LO" \
            "* $loDbm dBm, available from 100 ohm differential sources. The IF tones fall at" \
            "* [::cocmix::benches::ifband_if_words $plan]."] \
        [::cocmix::benches::ifband_levels $plan] $loDbm $spec [::cocmix::benches::ifband_sources $plan 0]]
    lappend lines {*}[::cocmix::benches::ifband_reading $spec $plan $timing ifband bw_mhz]
    join $lines \n
}

proc ::cocmix::benches::ifband_frozen {spec source plan timing} {
    set loDbm [::cocmix::benches::dbm [dict get $spec lo_dbm]]
    set gateAmplitude [format %.6g [::cocmix::figures::side_amplitude [dict get $spec lo_dbm]]]
    set purpose "IF path response of gilbert_mixer with the LO frozen,\
        [llength [dict get $plan tones]] tones at their IF into the RF port"
    set lines [list [::cocmix::benches::title $purpose $source] "" \
        "[::cocmix::benches::ifband_tone_words $plan], at" \
        "* [::cocmix::benches::ifband_if_words $plan]." \
        "* The LO port is held at a DC difference of $gateAmplitude V, the gate amplitude" \
        "* of $loDbm dBm of LO into a matched 100 ohm termination." \
        {*}[::cocmix::benches::ifband_levels $plan] ""]
    foreach section [list [::cocmix::benches::supply] [::cocmix::benches::ifband_sources $plan 1] \
            [::cocmix::benches::lo_frozen] [::cocmix::benches::if_load] [::cocmix::benches::control_start] \
            [::cocmix::benches::freeze $gateAmplitude]] {
        lappend lines {*}$section ""
    }
    lappend lines {*}[::cocmix::benches::ifband_reading $spec $plan $timing ifband_frozen frozen_bw_mhz]
    join $lines \n
}

proc ::cocmix::benches::ifband_tone_words {plan} {
    format "* %d RF tones of %s dBm each (%.1f dBm in all) with Schroeder phases" \
        [llength [dict get $plan tones]] [::cocmix::benches::dbm [dict get $plan tone_dbm]] [dict get $plan total_dbm]
}

proc ::cocmix::benches::ifband_if_words {plan} {
    return "[join [lmap tone [dict get $plan tones] {::cocmix::benches::megahertz $tone}] {, }] MHz"
}

proc ::cocmix::benches::ifband_levels {plan} {
    list ".param tone_dbm = [::cocmix::benches::dbm [dict get $plan tone_dbm]]" \
        [::cocmix::benches::amplitude tone_amp tone_dbm]
}

proc ::cocmix::benches::ifband_reading {spec plan timing bench figure} {
    concat [::cocmix::benches::ifband_gains $plan $timing $bench] \
        [::cocmix::benches::ifband_crossing $spec $plan $bench $figure] \
        [::cocmix::benches::control_end]
}

# the run, the gain at every tone and the floor at the empty bins
proc ::cocmix::benches::ifband_gains {plan timing bench} {
    set tones [dict get $plan tones]
    set lines [list \
        "setplot const" \
        "let complete = 1" \
        [::cocmix::benches::window_comment $timing]]
    lappend lines {*}[::cocmix::benches::transient $timing $bench "with [llength $tones] tones"]
    lappend lines "" \
        "let tone_sin = @vrfp1\[sin\]" \
        "let vs_amp = 2*tone_sin\[1\]"

    # tone gains and floor
    set index 0
    foreach tone $tones {
        incr index
        lappend lines {*}[::cocmix::benches::dft tone$index $tone] \
            "let gain${index}_db = 20*log10(2*tone${index}_amp/vs_amp + 1e-30)" \
            "let tone${index}_dbm = [::cocmix::benches::load_dbm tone${index}_amp]"
    }
    set index 0
    lappend lines "let floor_dbm = -300"
    foreach bin [dict get $plan floors] {
        incr index
        lappend lines {*}[::cocmix::benches::dft floor$index $bin] \
            "if [::cocmix::benches::load_dbm floor${index}_amp] > floor_dbm" \
            "let floor_dbm = [::cocmix::benches::load_dbm floor${index}_amp]" \
            "end"
    }
    lappend lines "let floor_margin_db = tone1_dbm - floor_dbm"
    for {set index 2} {$index <= [llength $tones]} {incr index} {
        lappend lines \
            "if tone${index}_dbm - floor_dbm < floor_margin_db" \
            "let floor_margin_db = tone${index}_dbm - floor_dbm" \
            "end"
    }
    set reference [expr {[lsearch -exact -real $tones [dict get $plan reference]] + 1}]
    lappend lines "let gain_ref_db = gain${reference}_db" "let target_db = gain_ref_db - 3" ""
    set index 0
    foreach tone $tones {
        incr index
        lappend lines "echo \"$bench: [::cocmix::benches::megahertz $tone] MHz IF, gain \$&gain${index}_db dB\""
    }
    lappend lines "print gain_ref_db floor_dbm floor_margin_db" ""
}

# the -3 dB crossing and the verdict on the figure
proc ::cocmix::benches::ifband_crossing {spec plan bench figure} {
    set tones [dict get $plan tones]
    set count [llength $tones]
    set reference [expr {[lsearch -exact -real $tones [dict get $plan reference]] + 1}]
    set referenceMhz [::cocmix::benches::megahertz [dict get $plan reference]]
    set topMhz [::cocmix::benches::megahertz [dict get $plan top]]
    set margin 20

    # a dead path reads as flat, so a gain this far under the limit voids the figure
    set shortfall 20
    if {![dict exists $spec limits conversion_gain min]} {
        error "key 'limits conversion_gain min' is missing, and the $bench bench voids its figure\
            at a gain more than $shortfall dB under it"
    }
    set gainLimit [::cocmix::benches::dbm [dict get $spec limits conversion_gain min]]
    set deadDb [::cocmix::benches::dbm [expr {$gainLimit - $shortfall}]]

    set lines [list "* first tone above $referenceMhz MHz whose gain lies 3 dB or more under the gain at $referenceMhz MHz," \
        "* the crossing interpolated in dB from the tone before it" \
        "let found = 0" \
        "let $figure = 0"]
    for {set index [expr {$reference + 1}]} {$index <= $count} {incr index} {
        set before [expr {$index - 1}]
        set lowMhz [::cocmix::benches::megahertz [lindex $tones $before-1]]
        set highMhz [::cocmix::benches::megahertz [lindex $tones $index-1]]
        lappend lines \
            "if (found < 0.5) & (gain${index}_db <= target_db)" \
            "let $figure = $lowMhz + ($highMhz - $lowMhz)*(gain${before}_db - target_db)/(gain${before}_db - gain${index}_db)" \
            "let found = 1" \
            "end"
    }
    lappend lines "" \
        "if complete < 0.5" \
        "echo \"$bench: $figure void, the run stopped early\"" \
        "else" \
        "if gain_ref_db < $deadDb" \
        "echo \"$bench: $figure void, the gain at $referenceMhz MHz is \$&gain_ref_db dB, more than $shortfall dB\
            under the conversion gain limit of $gainLimit dB\"" \
        "else" \
        "if floor_margin_db < $margin" \
        "echo \"$bench: $figure void, a tone lies \$&floor_margin_db dB over the numerical floor, under $margin dB\"" \
        "else" \
        "if found > 0.5" \
        "print $figure" \
        "else" \
        "let $figure = $topMhz" \
        "echo \"$bench: $figure is a lower bound, the gain stays within 3 dB of its $referenceMhz MHz value up to $topMhz MHz\"" \
        "print $figure" \
        "end" \
        "end" \
        "end" \
        "end"
}

proc ::cocmix::benches::ifpath {spec source} {
    set loDbm [::cocmix::benches::dbm [dict get $spec lo_dbm]]
    set ifHz [::cocmix::benches::exponent [dict get $spec if_hz]]
    set loHz [::cocmix::benches::exponent [dict get $spec lo_hz]]
    set rfHz [::cocmix::benches::exponent [dict get $spec rf_hz]]
    set gateAmplitude [format %.6g [::cocmix::figures::side_amplitude [dict get $spec lo_dbm]]]
    set purpose "IF path response of gilbert_mixer with the LO frozen, from the core's IF nodes into the 100 ohm load"
    set lines [list [::cocmix::benches::title $purpose $source] ""]
    lappend lines \
        "* LO port at rest behind its 50 ohm a side, held at a DC difference equal to the gate" \
        "* amplitude of $loDbm dBm of LO into a matched 100 ohm termination, $gateAmplitude V" ""
    lappend lines {*}[::cocmix::benches::supply] ""
    lappend lines "* RF port terminated, with a test source a side that the second run turns on" \
        "vrftestp rfsp 0 dc 0 ac 0" \
        "vrftestn rfsn 0 dc 0 ac 0 180" \
        {*}[::cocmix::benches::feed rf] ""
    lappend lines {*}[::cocmix::benches::lo_frozen] ""
    lappend lines \
        "* test current, 1 A differential, into the core's IF nodes" \
        "itestp 0 xdut.ifcp dc 0 ac 0.5" \
        "itestn 0 xdut.ifcn dc 0 ac 0.5 180" \
        ""
    lappend lines {*}[::cocmix::benches::if_load] ""
    lappend lines {*}[::cocmix::benches::control_start] ""
    lappend lines {*}[::cocmix::benches::freeze $gateAmplitude] ""
    lappend lines \
        "* from the spec's IF up, 100 points a decade" \
        "ac dec 100 $ifHz 50e9" \
        "let load_db = db(v(ifpl) - v(ifnl))" \
        "let core_db = db(v(xdut.ifcp) - v(xdut.ifcn))" \
        "let load_rel = load_db - load_db\[0\]" \
        "let core_rel = core_db - core_db\[0\]" \
        "meas ac path_bw_hz when load_rel=-3 fall=1" \
        "meas ac core_bw_hz when core_rel=-3 fall=1" \
        "let path_bw_mhz = path_bw_hz/1e6" \
        "let core_bw_mhz = core_bw_hz/1e6" \
        "let transimpedance_ohm = mag(v(ifpl)\[0\] - v(ifnl)\[0\])" \
        "print transimpedance_ohm core_bw_mhz path_bw_mhz" \
        "let top_hz = $loHz + path_bw_hz" \
        "set gate_top_hz = \"\$&top_hz\"" \
        "" \
        "* the RF input network alone, from the source to the V-I gates, from the spec's RF" \
        "* to the RF whose IF is path_bw_mhz" \
        "alter itestp acmag = 0" \
        "alter itestn acmag = 0" \
        "alter vrftestp acmag = 0.5" \
        "alter vrftestn acmag = 0.5" \
        "ac lin 401 $rfHz [::cocmix::benches::exponent [expr {2 * [dict get $spec lo_hz]}]]" \
        "let gate_db = db(v(rfp) - v(rfn))" \
        "meas ac gate_ref_db find gate_db at=$rfHz" \
        "meas ac gate_top_db find gate_db at=\$gate_top_hz" \
        "let gate_rise_db = gate_top_db - gate_ref_db" \
        "print gate_rise_db"
    lappend lines {*}[::cocmix::benches::control_end]
    join $lines \n
}

proc ::cocmix::benches::lo_frozen {} {
    list "* LO port terminated, frozen by a DC current from LON to LOP" \
        "rlop losp 0 50" \
        "rlon losn 0 50" \
        "clop losp lowp 1u" \
        "clon losn lown 1u" \
        "llop lowp lop 1n" \
        "llon lown lon 1n" \
        "ifreeze lon lop dc 1m"
}

proc ::cocmix::benches::freeze {gateAmplitude} {
    list "op" \
        "let per_amp = (v(lop) - v(lon))/1e-3" \
        "let freeze_a = $gateAmplitude/per_amp" \
        "alter ifreeze dc = \$&freeze_a" \
        "op" \
        "let gate_difference = v(lop) - v(lon)" \
        "print gate_difference"
}
