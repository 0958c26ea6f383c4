package require cmdline

namespace eval ::cocmix::benches {
    variable step 5e-12
    variable shortest 10e-9
    variable longest 1e-6
}

proc ::cocmix::benches::main {root arguments} {
    set options {
        {out.arg "" "folder for the benches (default benches/KIT)"}
    }
    set usage "cocmix benches SPEC \[-out DIR\]"
    set path [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
    if {$path eq "" || [string index $path 0] eq "-"} {
        error "usage: $usage"
    }
    if {[catch {array set option [::cmdline::getoptions arguments $options $usage]} message]} {
        error $message
    }
    if {[llength $arguments]} {
        error "usage: $usage"
    }
    lassign [::cocmix::spec::load_with_kit $root $path] spec source kit
    if {[catch {::cocmix::benches::decks $kit $spec $source} decks]} {
        error "$path: $decks"
    }
    set out $option(out)
    if {$out eq ""} {
        set out [file join $root benches [dict get $kit name]]
    }
    set written [::cocmix::benches::write $out $decks]
    puts "[llength $written] benches for [dict get $kit name] in [::cocmix::spec::relative $root $out] from $source"
}

proc ::cocmix::benches::decks {kit spec source} {
    if {![dict exists $kit probes]} {
        error "kits/[dict get $kit name]/kit.tcl has no key 'probes'"
    }
    set mixing [::cocmix::benches::timing $spec {rf_hz lo_hz if_hz}]
    set driving [::cocmix::benches::timing $spec {lo_hz}]
    dict create \
        conversion [::cocmix::benches::conversion $spec $source $mixing] \
        startup [::cocmix::benches::startup $source] \
        lolift [::cocmix::benches::lolift $kit $spec $source $driving] \
        headroom [::cocmix::benches::headroom $kit $spec $source $mixing]
}

# Every .new file is written before the first rename, so that a failed write
# leaves the previous benches in place.
proc ::cocmix::benches::write {out decks} {
    file mkdir $out
    set staged {}
    try {
        dict for {name text} $decks {
            set path [file join $out $name.sp]
            lappend staged $path
            set handle [open $path.new w]
            puts $handle $text
            close $handle
        }
    } on error {message options} {
        foreach path $staged {
            file delete -force $path.new
        }
        return -options $options $message
    }
    foreach path $staged {
        file rename -force $path.new $path
    }
    return $staged
}

proc ::cocmix::benches::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# The window is the shortest span of whole steps that holds whole periods of
# the common divisor of the tones, and is at least 10 ns long. The first
# window is dropped to let the bias and the DC blocks settle.
proc ::cocmix::benches::timing {spec keys} {
    variable step
    variable shortest
    variable longest
    set rate [expr {round(1.0 / $step)}]
    set divisor 0
    set tones {}
    foreach key $keys {
        set hertz [dict get $spec $key]
        set whole [expr {round($hertz)}]
        if {abs($hertz - $whole) > 1e-3} {
            error "key '$key' is $hertz Hz, which is not on a 1 Hz grid"
        }
        lappend tones $whole
        set divisor [::cocmix::benches::gcd $divisor $whole]
    }

    set periodSteps [expr {$rate / [::cocmix::benches::gcd $divisor $rate]}]
    set least [expr {round($shortest / $step)}]
    set samples [expr {$periodSteps * (($least + $periodSteps - 1) / $periodSteps)}]
    if {$samples > round($longest / $step)} {
        set named [lmap key $keys {format '%s' $key}]
        error "keys [join $named {, }] ([join $tones {, }] Hz) have a common\
            divisor of $divisor Hz, which needs a window of\
            [::cocmix::benches::span [expr {$samples * $step}]], longer than\
            [::cocmix::benches::span $longest]"
    }
    set window [expr {$samples * $step}]
    dict create step $step window $window settle $window \
        stop [expr {2 * $window}] samples $samples
}

# number formats
proc ::cocmix::benches::suffixed {value} {
    foreach {scale suffix} {1e9 g 1e6 meg 1e3 k} {
        if {abs($value) >= $scale} {
            return [format %.12g [expr {$value / $scale}]]$suffix
        }
    }
    format %.12g $value
}

proc ::cocmix::benches::exponent {value} {
    foreach {scale suffix} {1e9 e9 1e6 e6 1e3 e3} {
        if {abs($value) >= $scale} {
            return [format %.12g [expr {$value / $scale}]]$suffix
        }
    }
    format %.12g $value
}

proc ::cocmix::benches::spice_time {seconds} {
    if {$seconds < 1e-9} {
        return [format %.6g [expr {$seconds * 1e12}]]p
    }
    return [format %.6g [expr {$seconds * 1e9}]]n
}

proc ::cocmix::benches::span {seconds} {
    foreach {scale unit} {1 s 1e-6 us 1e-9 ns} {
        if {$seconds >= 0.999999 * $scale} {
            return "[format %.6g [expr {$seconds / $scale}]] $unit"
        }
    }
    return "[format %.6g [expr {$seconds * 1e12}]] ps"
}

proc ::cocmix::benches::readable {hertz} {
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz} {
        if {$hertz >= $scale} {
            return "[format %.6g [expr {$hertz / $scale}]] $unit"
        }
    }
    return "[format %.6g $hertz] Hz"
}

proc ::cocmix::benches::dbm {value} {
    format %.6g $value
}

proc ::cocmix::benches::title {purpose source} {
    return "$purpose, generated by cocmix benches (cocmix/benches.tcl) from $source"
}

proc ::cocmix::benches::probe {kit key instance} {
    set probes [dict get $kit probes]
    if {![dict exists $probes $key]} {
        error "kits/[dict get $kit name]/kit.tcl has no probe '$key'"
    }
    string map [list {{instance}} $instance] [dict get $probes $key]
}

# amplitude a side
proc ::cocmix::benches::amplitude {name dbm} {
    return ".param $name = {sqrt(8*100*1e-3*pwr(10, $dbm/10))/2}"
}

# deck sections
proc ::cocmix::benches::supply {} {
    list "* supply through bond wires" \
        "vsup vdd_pad 0 {vdd}" \
        "lvdd vdd_pad vdd 1n" \
        "lvss vss 0 1n" \
        "" \
        "xdut vdd vss rfp rfn lop lon ifp ifn gilbert_mixer"
}

proc ::cocmix::benches::rf_driven {spec} {
    set hertz [::cocmix::benches::suffixed [dict get $spec rf_hz]]
    list "* RF, 50 ohm a side in antiphase, ideal DC blocks, bond wires" \
        "vrfp rfsp 0 dc 0 sin(0 {rf_amp*rf_on} $hertz 0 0 0)" \
        "vrfn rfsn 0 dc 0 sin(0 {rf_amp*rf_on} $hertz 0 0 180)" \
        "rrfp rfsp rfrp 50" \
        "rrfn rfsn rfrn 50" \
        "crfp rfrp rfwp 1u" \
        "crfn rfrn rfwn 1u" \
        "lrfp rfwp rfp 1n" \
        "lrfn rfwn rfn 1n"
}

proc ::cocmix::benches::rf_at_rest {} {
    list "* RF port terminated and at rest" \
        "rrfp rfsp 0 50" \
        "rrfn rfsn 0 50" \
        "crfp rfsp rfwp 1u" \
        "crfn rfsn rfwn 1u" \
        "lrfp rfwp rfp 1n" \
        "lrfn rfwn rfn 1n"
}

proc ::cocmix::benches::lo_driven {spec} {
    set hertz [::cocmix::benches::suffixed [dict get $spec lo_hz]]
    list "* LO, 50 ohm a side in antiphase, ideal DC blocks, bond wires" \
        "vlop losp 0 dc 0 sin(0 {lo_amp} $hertz 0 0 0)" \
        "vlon losn 0 dc 0 sin(0 {lo_amp} $hertz 0 0 180)" \
        "rlop losp lorp 50" \
        "rlon losn lorn 50" \
        "clop lorp lowp 1u" \
        "clon lorn lown 1u" \
        "llop lowp lop 1n" \
        "llon lown lon 1n"
}

proc ::cocmix::benches::if_load {} {
    list "* IF load, 100 ohm differential, DC coupled" \
        "lifp ifp ifpl 1n" \
        "lifn ifn ifnl 1n" \
        "rload ifpl ifnl 100"
}

# driven ports and load
proc ::cocmix::benches::driven_body {spec} {
    concat [::cocmix::benches::supply] {""} [::cocmix::benches::rf_driven $spec] {""} \
        [::cocmix::benches::lo_driven $spec] {""} [::cocmix::benches::if_load] {""} \
        [::cocmix::benches::control_start] {""}
}

# Gear integration and an abstol of 0.1 nA are set because the first time step
# stalled at the supply node behind its bond wire on SG13G2 at ss_cold_low.
# Gear cured the clean netlist and the abstol the faulted ones, and each moves
# the clean figures by under 0.002 dB.
proc ::cocmix::benches::control_start {} {
    list ".control" "set noaskquit" "option reltol=1e-4" "option method=gear" "option abstol=1e-10"
}

proc ::cocmix::benches::control_end {} {
    list ".endc" "" ".end"
}

proc ::cocmix::benches::conversion {spec source timing} {
    set rfDbm [::cocmix::benches::dbm [dict get $spec rf_dbm]]
    set loDbm [::cocmix::benches::dbm [dict get $spec lo_dbm]]
    set purpose "conversion gain and supply current of gilbert_mixer,\
        [::cocmix::benches::readable [dict get $spec rf_hz]] RF,\
        [::cocmix::benches::readable [dict get $spec lo_hz]] LO,\
        [::cocmix::benches::readable [dict get $spec if_hz]] IF"
    set step [::cocmix::benches::spice_time [dict get $timing step]]
    set settle [::cocmix::benches::spice_time [dict get $timing settle]]
    set stop [::cocmix::benches::spice_time [dict get $timing stop]]
    set last [expr {[dict get $timing samples] - 1}]
    set ifHz [::cocmix::benches::exponent [dict get $spec if_hz]]

    set lines [list [::cocmix::benches::title $purpose $source] ""]
    lappend lines "* RF $rfDbm dBm and LO $loDbm dBm available from 100 ohm differential sources" \
        [::cocmix::benches::amplitude rf_amp $rfDbm] \
        [::cocmix::benches::amplitude lo_amp $loDbm] \
        ".param rf_on = 1" ""
    lappend lines {*}[::cocmix::benches::driven_body $spec]
    lappend lines \
        "* [::cocmix::benches::span [dict get $timing window]] window after [::cocmix::benches::span [dict get $timing settle]],\
            [dict get $timing samples] samples of [::cocmix::benches::span [dict get $timing step]], no window function" \
        "tran $step $stop $settle $step" \
        "linearize" \
        "let wt = time\[0,$last\]" \
        "let vif = v(ifpl) - v(ifnl)" \
        "let vifw = vif\[0,$last\]" \
        "let isup = -i(vsup)" \
        "let isupw = isup\[0,$last\]" \
        "let if_re = 2*mean(vifw*cos(2*pi*$ifHz*wt))" \
        "let if_im = 2*mean(vifw*sin(2*pi*$ifHz*wt))" \
        "let if_amp = sqrt(if_re^2 + if_im^2)" \
        "let rf_sin = @vrfp\[sin\]" \
        "let vs_amp = 2*rf_sin\[1\]" \
        "let gain_db = 20*log10(2*if_amp/vs_amp)" \
        "let supply_ma = mean(isupw)*1000" \
        "let if_dbm = 10*log10(if_amp^2/(2*100)/1e-3)" \
        "let vddw = v(vdd)\[0,$last\]" \
        "let vdd_ripple_mv = (vecmax(vddw) - vecmin(vddw))*1000" \
        "print gain_db supply_ma if_dbm vdd_ripple_mv"
    lappend lines {*}[::cocmix::benches::control_end]
    join $lines \n
}

proc ::cocmix::benches::startup {source} {
    set purpose "start-up of the gilbert_mixer bias reference from an unpowered state, fast and slow supply ramps"
    set lines [list [::cocmix::benches::title $purpose $source] ""]
    lappend lines \
        ".param ramp = 10n" \
        "" \
        "vsup vdd_pad 0 dc {vdd} pwl(0 0 {ramp} {vdd})" \
        "lvdd vdd_pad vdd 1n" \
        "lvss vss 0 1n" \
        "" \
        "xdut vdd vss rfp rfn lop lon ifp ifn gilbert_mixer" \
        "" \
        "* RF and LO ports at rest, 50 ohm a side through 10 pF board DC blocks" \
        "rrfp rfp_s 0 50" \
        "rrfn rfn_s 0 50" \
        "crfp rfp_s rfp 10p" \
        "crfn rfn_s rfn 10p" \
        "rlop lop_s 0 50" \
        "rlon lon_s 0 50" \
        "clop lop_s lop 10p" \
        "clon lon_s lon 10p" \
        "rload ifp ifn 100" \
        ""
    lappend lines {*}[::cocmix::benches::control_start] ""
    lappend lines \
        "* powered operating point, the state that every other testbench starts from" \
        "op" \
        "let rb_now = v(xdut.rb)" \
        "let isup_now = -i(vsup)" \
        "set rb_op = \$&rb_now" \
        "set isup_op = \$&isup_now" \
        "" \
        "* every node and capacitor starts at 0 V" \
        "tran 1n 3u 0 2n uic" \
        "meas tran rb_fast find v(xdut.rb) at=2.9u" \
        "meas tran isup_fast find i(vsup) at=2.9u" \
        "let startup_fast = rb_fast/\$rb_op" \
        "let supply_fast = -isup_fast/\$isup_op" \
        "print startup_fast supply_fast" \
        "" \
        "alterparam ramp = 10u" \
        "reset" \
        "tran 10n 40u 0 20n uic" \
        "meas tran rb_slow find v(xdut.rb) at=39u" \
        "meas tran isup_slow find i(vsup) at=39u" \
        "let startup_slow = rb_slow/\$rb_op" \
        "let supply_slow = -isup_slow/\$isup_op" \
        "print startup_slow supply_slow"
    lappend lines {*}[::cocmix::benches::control_end]
    join $lines \n
}

# lift, last LO period
proc ::cocmix::benches::lo_period {suffix from to} {
    set range "from=$from to=$to"
    list \
        "meas tran tp_mean$suffix avg v(xdut.xcore.tp) $range" \
        "meas tran tp_peak$suffix max v(xdut.xcore.tp) $range" \
        "meas tran tn_mean$suffix avg v(xdut.xcore.tn) $range" \
        "meas tran lop_max$suffix max v(lop) $range" \
        "meas tran lop_min$suffix min v(lop) $range" \
        "let lo_gate_amp$suffix = (lop_max$suffix - lop_min$suffix)/2" \
        "let lift_mean$suffix = tp_mean$suffix - \$tp_q" \
        "let lift_peak$suffix = tp_peak$suffix - \$tp_q" \
        "let m5_margin_mean$suffix = tp_mean$suffix - \$m5_vdsat" \
        "let m6_margin_mean$suffix = tn_mean$suffix - \$m6_vdsat" \
        "print lo_gate_amp$suffix lift_mean$suffix lift_peak$suffix m5_margin_mean$suffix m6_margin_mean$suffix"
}

proc ::cocmix::benches::lolift {kit spec source timing} {
    set loDbm [::cocmix::benches::dbm [dict get $spec lo_dbm]]
    set purpose "LO lift of the quad common sources of gilbert_mixer, with and without the on-chip LO termination"
    set step [::cocmix::benches::spice_time [dict get $timing step]]
    set stop [::cocmix::benches::spice_time [dict get $timing stop]]
    set from [::cocmix::benches::spice_time [expr {[dict get $timing stop] - 1.0 / [dict get $spec lo_hz]}]]

    set lines [list [::cocmix::benches::title $purpose $source] ""]
    lappend lines "* LO $loDbm dBm available from 100 ohm differential" \
        [::cocmix::benches::amplitude lo_amp $loDbm] ""
    lappend lines {*}[::cocmix::benches::supply] ""
    lappend lines {*}[::cocmix::benches::rf_at_rest] ""
    lappend lines {*}[::cocmix::benches::lo_driven $spec] ""
    lappend lines {*}[::cocmix::benches::if_load] ""
    lappend lines {*}[::cocmix::benches::control_start] ""
    lappend lines \
        "op" \
        "let tp_now = v(xdut.xcore.tp)" \
        "let tn_now = v(xdut.xcore.tn)" \
        "let m5_vdsat_now = [::cocmix::benches::probe $kit nmos_vdsat xdut.xcore.xm5]" \
        "let m6_vdsat_now = [::cocmix::benches::probe $kit nmos_vdsat xdut.xcore.xm6]" \
        "set tp_q = \$&tp_now" \
        "set tn_q = \$&tn_now" \
        "set m5_vdsat = \$&m5_vdsat_now" \
        "set m6_vdsat = \$&m6_vdsat_now" \
        "let m5_vds_q = tp_now" \
        "let m5_vdsat_q = m5_vdsat_now" \
        "print m5_vds_q m5_vdsat_q" \
        "" \
        "* last LO period of a [::cocmix::benches::span [dict get $timing stop]] run" \
        "tran $step $stop 0 $step"
    lappend lines {*}[::cocmix::benches::lo_period "" $from $stop] ""
    lappend lines \
        "* the same with the 100 ohm LO termination opened to 1 Mohm. The reset" \
        "* comes first because it would undo the alter, and 1 Gohm is not used" \
        "* because it stalled the time step at ff_cold_high." \
        "reset" \
        "alter [::cocmix::benches::probe $kit poly_open xdut.xrt]" \
        "" \
        "tran $step $stop 0 $step"
    lappend lines {*}[::cocmix::benches::lo_period _open $from $stop]
    lappend lines {*}[::cocmix::benches::control_end]
    join $lines \n
}

proc ::cocmix::benches::headroom {kit spec source timing} {
    set limits [dict get $spec limits]
    if {![dict exists $limits p1db min]} {
        error "key 'limits p1db min' is missing, and it sets the RF level of the headroom bench"
    }
    set rfDbm [::cocmix::benches::dbm [dict get $limits p1db min]]
    set loDbm [::cocmix::benches::dbm [dict get $spec lo_dbm]]
    set purpose "follower output DC and sink margin of gilbert_mixer, quiescent and at an RF input of $rfDbm dBm"
    set step [::cocmix::benches::spice_time [dict get $timing step]]
    set settle [::cocmix::benches::spice_time [dict get $timing settle]]
    set stop [::cocmix::benches::spice_time [dict get $timing stop]]

    set lines [list [::cocmix::benches::title $purpose $source] ""]
    lappend lines "* RF $rfDbm dBm (the P1dB limit) and LO $loDbm dBm available from 100 ohm differential sources" \
        [::cocmix::benches::amplitude rf_amp $rfDbm] \
        [::cocmix::benches::amplitude lo_amp $loDbm] \
        ".param rf_on = 1" ""
    lappend lines {*}[::cocmix::benches::driven_body $spec]
    lappend lines \
        "op" \
        "let ifp_dc = v(ifp)" \
        "let ifn_dc = v(ifn)" \
        "let sink_vdsat_now = [::cocmix::benches::probe $kit nmos_vdsat xdut.xm10]" \
        "let sink_margin_q = v(ifp) - sink_vdsat_now" \
        "set sink_vdsat = \$&sink_vdsat_now" \
        "let sink_vdsat_q = sink_vdsat_now" \
        "let core_if_dc = v(xdut.ifcp)" \
        "print ifp_dc ifn_dc core_if_dc sink_vdsat_q sink_margin_q" \
        "" \
        "* trough of each output over the [::cocmix::benches::span [dict get $timing window]] window\
            after [::cocmix::benches::span [dict get $timing settle]]" \
        "tran $step $stop 0 $step" \
        "meas tran ifp_trough min v(ifp) from=$settle to=$stop" \
        "meas tran ifn_trough min v(ifn) from=$settle to=$stop" \
        "meas tran ifp_mean avg v(ifp) from=$settle to=$stop" \
        "let sink_margin_trough = min(ifp_trough, ifn_trough) - \$sink_vdsat" \
        "print ifp_mean sink_margin_trough"
    lappend lines {*}[::cocmix::benches::control_end]
    join $lines \n
}
