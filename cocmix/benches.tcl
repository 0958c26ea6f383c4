
namespace eval ::cocmix::benches {
    variable step 5e-12
    variable shortest 10e-9
    variable longest 1e-6
}

proc ::cocmix::benches::main {root arguments} {
    set options {
        {out.arg "" "folder of the testbenches (benches/KIT for the shipped spec, else build/KIT/NAME/benches)"}
        {step_ps.arg "" "maximum time step in ps (5 unless given)"}
    }
    set usage "cocmix benches SPEC \[-out DIR\] \[-step_ps PS\]"
    lassign [::cocmix::spec::arguments $arguments $options $usage] path parsed
    array set option $parsed
    set step ""
    if {$option(step_ps) ne ""} {
        if {![string is double -strict $option(step_ps)] || $option(step_ps) <= 0} {
            ::cocmix::spec::usage "-step_ps '$option(step_ps)' is not a positive number of picoseconds" $usage
        }
        set step [expr {$option(step_ps) * 1e-12}]
        if {[catch {::cocmix::benches::whole_rate $step} message]} {
            ::cocmix::spec::usage "-step_ps $option(step_ps): $message" $usage
        }
    }
    lassign [::cocmix::spec::load_with_kit $root $path] spec source kit
    if {[catch {::cocmix::benches::decks $kit $spec $source $step} decks]} {
        error "$path: $decks"
    }
    set out $option(out)
    if {$out eq "" && [::cocmix::spec::shipped $kit $source]} {
        set out [file join $root benches [dict get $kit name]]
    } elseif {$out eq ""} {
        set out [file join [::cocmix::spec::home $kit $source] benches]
    }
    set written [::cocmix::benches::write $out $decks]
    puts "[llength $written] benches for [dict get $kit name] in [::cocmix::spec::relative $root $out] from $source"
}

proc ::cocmix::benches::decks {kit spec source {step ""}} {
    if {![dict exists $kit probes]} {
        error "kits/[dict get $kit name]/kit.tcl has no key 'probes'"
    }
    set mixing [::cocmix::benches::timing $spec {rf_hz lo_hz if_hz} $step]
    set driving [::cocmix::benches::timing $spec {lo_hz} $step]
    set twoTone [::cocmix::benches::two_tone_plan $spec]
    set twoToneTiming [::cocmix::benches::window tone [dict get $twoTone tones] $step]
    set bandPlan [::cocmix::benches::ifband_plan $spec]
    if {[catch {::cocmix::benches::window tone [dict get $bandPlan pairs] $step} bandTiming]} {
        error "keys 'lo_hz' and 'if_hz' set the ifband tones, and $bandTiming"
    }
    set decks [dict create \
        conversion [::cocmix::benches::conversion $spec $source $mixing] \
        startup [::cocmix::benches::startup $source] \
        lolift [::cocmix::benches::lolift $kit $spec $source $driving] \
        headroom [::cocmix::benches::headroom $kit $spec $source $mixing] \
        twotone [::cocmix::benches::twotone $spec $source $twoTone $twoToneTiming] \
        compression [::cocmix::benches::compression $spec $source $mixing] \
        ifband [::cocmix::benches::ifband $spec $source $bandPlan $bandTiming] \
        ifband_frozen [::cocmix::benches::ifband_frozen $spec $source $bandPlan $bandTiming] \
        ifpath [::cocmix::benches::ifpath $spec $source] \
        feedthrough [::cocmix::benches::feedthrough $spec $source $driving]]
    set runners [::cocmix::benches::signed_benches $kit $source]
    dict map {name text} $decks {
        set lines [::cocmix::benches::indent [split $text \n]]
        join [linsert $lines 1 {*}[::cocmix::benches::runner $kit $source $name $runners]] \n
    }
}

proc ::cocmix::benches::signed_benches {kit source} {
    if {![::cocmix::spec::shipped $kit $source]} {
        return {}
    }
    set config [::cocmix::benches::config $kit]
    set path [file join [dict get $kit root] $config]
    if {[catch {open $path} handle]} {
        error "$config is missing, so the decks cannot name their runner"
    }
    set text [read $handle]
    close $handle
    set pattern "deck = \"benches/[dict get $kit name]/(\\w+)\\.sp\""
    lmap {whole name} [regexp -all -inline $pattern $text] {set name}
}

proc ::cocmix::benches::config {kit} {
    regsub {\.limits\.toml$} [dict get $kit limits] .toml
}

proc ::cocmix::benches::runner {kit source name signed} {
    set lines [list "* no models, corner, temperature or supply here: the runner adds the kit's library" \
        "* at a corner, .option temp and .param vdd, as in"]
    if {$name in $signed} {
        lappend lines "*   signoff sim [::cocmix::benches::config $kit] $name --corner tt --schematic"
    }
    if {$name in [lmap {bench mark figures} $::cocmix::sim::runs {set bench}]} {
        lappend lines "*   bin/cocmix sim $source   (at tt, with the other decks of cocmix sim)"
    }
    if {[llength $lines] == 2} {
        lset lines 1 "* at a corner, .option temp and .param vdd; signoff sim runs the decks of the shipped specs"
    }
    return $lines
}

proc ::cocmix::benches::indent {lines} {
    set depth 0
    set inside 0
    lmap line $lines {
        set word [lindex [split [string trim $line]] 0]
        if {$line eq ".control"} {
            set inside 1
        } elseif {$line eq ".endc"} {
            set inside 0
        }
        if {!$inside || $line eq ".control"} {
            set line
        } else {
            if {$word in {end else}} {
                incr depth -1
            }
            set shown [expr {$line eq "" ? "" : "[string repeat {    } $depth]$line"}]
            if {$word in {if while repeat foreach dowhile else}} {
                incr depth
            }
            set shown
        }
    }
}

# every .new file is written before the first rename, so that a failed write
# leaves the previous benches in place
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

proc ::cocmix::benches::timing {spec keys {step ""}} {
    set tones {}
    foreach key $keys {
        lappend tones '$key' [dict get $spec $key]
    }
    ::cocmix::benches::window key $tones $step
}

proc ::cocmix::benches::whole_rate {step} {
    set rate [expr {round(1.0 / $step)}]
    if {$rate < 1 || abs(1.0 / $step - $rate) > 1e-3 * $step * $rate} {
        error "a time step of [::cocmix::benches::span $step] is not a whole fraction of a second"
    }
    return $rate
}

proc ::cocmix::benches::window {noun tones {step ""}} {
    variable shortest
    variable longest
    if {$step eq ""} {
        set step $::cocmix::benches::step
    }
    set rate [::cocmix::benches::whole_rate $step]
    set divisor 0
    set labels {}
    set whole {}
    foreach {label hertz} $tones {
        set rounded [expr {round($hertz)}]
        if {abs($hertz - $rounded) > 1e-3} {
            error "$noun $label is $hertz Hz, which is not on a 1 Hz grid"
        }
        lappend labels $label
        lappend whole $rounded
        set divisor [::cocmix::benches::gcd $divisor $rounded]
    }

    set periodSteps [expr {$rate / [::cocmix::benches::gcd $divisor $rate]}]
    set least [expr {round($shortest / $step)}]
    set samples [expr {$periodSteps * (($least + $periodSteps - 1) / $periodSteps)}]
    if {$samples > round($longest / $step)} {
        error "${noun}s [join $labels {, }] ([join $whole {, }] Hz) have a common\
            divisor of $divisor Hz, which needs a window of\
            [::cocmix::benches::span [expr {$samples * $step}] 4], longer than\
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

proc ::cocmix::benches::span {seconds {digits 6}} {
    foreach {scale unit} {1 s 1e-6 us 1e-9 ns} {
        if {$seconds >= 0.999999 * $scale} {
            return "[format %.${digits}g [expr {$seconds / $scale}]] $unit"
        }
    }
    return "[format %.${digits}g [expr {$seconds * 1e12}]] ps"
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

proc ::cocmix::benches::tones {spec} {
    return "[::cocmix::benches::readable [dict get $spec rf_hz]] RF,\
        [::cocmix::benches::readable [dict get $spec lo_hz]] LO,\
        [::cocmix::benches::readable [dict get $spec if_hz]] IF"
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

# the supply bond wires carry 0.2 ohm, the skin loss of 1 mm of 25 um gold at
# 2.4 GHz, because without it a two-tone or compression run on SG13G2 can stall
# at vdd on its first time step at fs_hot_low
proc ::cocmix::benches::supply {} {
    list "* supply through bond wires of 1 nH and 0.2 ohm" \
        "vsup vdd_pad 0 {vdd}" \
        "lvdd vdd_pad vdd_wire 1n" \
        "rvdd vdd_wire vdd 0.2" \
        "lvss vss vss_wire 1n" \
        "rvss vss_wire 0 0.2" \
        "" \
        "xdut vdd vss rfp rfn lop lon ifp ifn gilbert_mixer"
}

# 50 ohm port feed
proc ::cocmix::benches::feed {port} {
    list \
        "r${port}p ${port}sp ${port}rp 50" \
        "r${port}n ${port}sn ${port}rn 50" \
        "c${port}p ${port}rp ${port}wp 1u" \
        "c${port}n ${port}rn ${port}wn 1u" \
        "l${port}p ${port}wp ${port}p 1n" \
        "l${port}n ${port}wn ${port}n 1n"
}

proc ::cocmix::benches::rf_driven {spec} {
    set hertz [::cocmix::benches::suffixed [dict get $spec rf_hz]]
    concat [list "* RF, 50 ohm a side in antiphase, ideal DC blocks, bond wires" \
        "vrfp rfsp 0 dc 0 sin(0 {rf_amp*rf_on} $hertz 0 0 0)" \
        "vrfn rfsn 0 dc 0 sin(0 {rf_amp*rf_on} $hertz 0 0 180)"] [::cocmix::benches::feed rf]
}

# two tones in series
proc ::cocmix::benches::two_tones_driven {plan} {
    set lowerHz [::cocmix::benches::suffixed [dict get $plan lower]]
    set upperHz [::cocmix::benches::suffixed [dict get $plan upper]]
    concat [list "* two RF tones in series a side, 50 ohm a side in antiphase, ideal DC blocks, bond wires" \
        "vrfp1 rfsp rfsp2 dc 0 sin(0 {tone_amp*rf_on} $lowerHz 0 0 0)" \
        "vrfp2 rfsp2 0 dc 0 sin(0 {tone_amp*rf_on} $upperHz 0 0 0)" \
        "vrfn1 rfsn rfsn2 dc 0 sin(0 {tone_amp*rf_on} $lowerHz 0 0 180)" \
        "vrfn2 rfsn2 0 dc 0 sin(0 {tone_amp*rf_on} $upperHz 0 0 180)"] [::cocmix::benches::feed rf]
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
    concat [list "* LO, 50 ohm a side in antiphase, ideal DC blocks, bond wires" \
        "vlop losp 0 dc 0 sin(0 {lo_amp} $hertz 0 0 0)" \
        "vlon losn 0 dc 0 sin(0 {lo_amp} $hertz 0 0 180)"] [::cocmix::benches::feed lo]
}

proc ::cocmix::benches::if_load {} {
    list "* IF load, 100 ohm differential, DC coupled" \
        "lifp ifp ifpl 1n" \
        "lifn ifn ifnl 1n" \
        "rload ifpl ifnl 100"
}

proc ::cocmix::benches::driven_deck {title comments rfLines loDbm spec {rfSources ""}} {
    concat [list $title ""] $comments $rfLines \
        [list [::cocmix::benches::amplitude lo_amp $loDbm] ".param rf_on = 1" ""] \
        [::cocmix::benches::driven_body $spec $rfSources]
}

# driven ports and load
proc ::cocmix::benches::driven_body {spec {rfSources ""}} {
    if {$rfSources eq ""} {
        set rfSources [::cocmix::benches::rf_driven $spec]
    }
    concat [::cocmix::benches::supply] {""} $rfSources {""} \
        [::cocmix::benches::lo_driven $spec] {""} [::cocmix::benches::if_load] {""} \
        [::cocmix::benches::control_start] {""}
}

# gear integration and an abstol of 0.1 nA keep the first time step from
# stalling at the supply node behind its bond wire on SG13G2 at ss_cold_low;
# each moves the figures by under 0.002 dB
proc ::cocmix::benches::control_start {} {
    list ".control" "set noaskquit" "option reltol=1e-4" "option method=gear" "option abstol=1e-10" "" \
        "* dBm into the 100 ohm differential IF load from a peak amplitude, and available" \
        "* from a 100 ohm differential source of a peak EMF" \
        "define load_dbm(amp) 10*log10(amp^2/(2*100)/1e-3 + 1e-30)" \
        "define source_dbm(emf) 10*log10(emf^2/(8*100)/1e-3)"
}

proc ::cocmix::benches::control_end {} {
    list ".endc" "" ".end"
}

proc ::cocmix::benches::lo_alone_deck {title comments loDbm spec} {
    set lines [concat [list $title ""] $comments [list [::cocmix::benches::amplitude lo_amp $loDbm] ""]]
    foreach section [list [::cocmix::benches::supply] [::cocmix::benches::rf_at_rest] \
            [::cocmix::benches::lo_driven $spec] [::cocmix::benches::if_load] [::cocmix::benches::control_start]] {
        lappend lines {*}$section ""
    }
    return $lines
}

proc ::cocmix::benches::conversion {spec source timing} {
    set rfDbm [::cocmix::benches::dbm [dict get $spec rf_dbm]]
    set loDbm [::cocmix::benches::dbm [dict get $spec lo_dbm]]
    set purpose "conversion gain and supply current of gilbert_mixer, [::cocmix::benches::tones $spec]"
    set step [::cocmix::benches::spice_time [dict get $timing step]]
    set settle [::cocmix::benches::spice_time [dict get $timing settle]]
    set stop [::cocmix::benches::spice_time [dict get $timing stop]]
    set last [expr {[dict get $timing samples] - 1}]
    set ifHz [::cocmix::benches::exponent [dict get $spec if_hz]]

    set lines [::cocmix::benches::driven_deck [::cocmix::benches::title $purpose $source] \
        [list "* RF $rfDbm dBm and LO $loDbm dBm available from 100 ohm differential sources"] \
        [list [::cocmix::benches::amplitude rf_amp $rfDbm]] $loDbm $spec]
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
        "let if_dbm = [::cocmix::benches::load_dbm if_amp]" \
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
        "* supply through bond wires of 1 nH and 0.2 ohm" \
        "vsup vdd_pad 0 dc {vdd} pwl(0 0 {ramp} {vdd})" \
        "lvdd vdd_pad vdd_wire 1n" \
        "rvdd vdd_wire vdd 0.2" \
        "lvss vss vss_wire 1n" \
        "rvss vss_wire 0 0.2" \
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
        "tran 1n 3u 0 2n uic"
    lappend lines {*}[::cocmix::benches::settled fast 2.9u] "" \
        "alterparam ramp = 10u" \
        "reset" \
        "tran 10n 40u 0 20n uic"
    lappend lines {*}[::cocmix::benches::settled slow 39u]
    lappend lines {*}[::cocmix::benches::control_end]
    join $lines \n
}

# ratios to the powered point
proc ::cocmix::benches::settled {ramp at} {
    list \
        "meas tran rb_$ramp find v(xdut.rb) at=$at" \
        "meas tran isup_$ramp find i(vsup) at=$at" \
        "let startup_$ramp = rb_$ramp/\$rb_op" \
        "let supply_$ramp = -isup_$ramp/\$isup_op" \
        "print startup_$ramp supply_$ramp"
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

    set lines [::cocmix::benches::lo_alone_deck [::cocmix::benches::title $purpose $source] \
        [list "* LO $loDbm dBm available from 100 ohm differential"] $loDbm $spec]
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

    set lines [::cocmix::benches::driven_deck [::cocmix::benches::title $purpose $source] \
        [list "* RF $rfDbm dBm (the P1dB limit) and LO $loDbm dBm available from 100 ohm differential sources"] \
        [list [::cocmix::benches::amplitude rf_amp $rfDbm]] $loDbm $spec]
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

# the tones sit a quarter of the IF either side of the RF, so that the IF tones
# (3/4 and 5/4 IF) and the third-order products (1/4 and 7/4 IF) stay apart and
# clear of the even-order product at 1/2 IF
proc ::cocmix::benches::two_tone_plan {spec} {
    set rf [dict get $spec rf_hz]
    set lo [dict get $spec lo_hz]
    set offset [expr {[dict get $spec if_hz] / 4.0}]
    set lower [expr {$rf - $offset}]
    set upper [expr {$rf + $offset}]
    dict create lower $lower upper $upper \
        tones [list "'rf_hz' - 'if_hz'/4" $lower "'rf_hz' + 'if_hz'/4" $upper "'lo_hz'" $lo] \
        fund_lower [expr {abs($lower - $lo)}] fund_upper [expr {abs($upper - $lo)}] \
        im3_lower [expr {abs(2 * $lower - $upper - $lo)}] im3_upper [expr {abs(2 * $upper - $lower - $lo)}]
}

# one IF tone's amplitude
proc ::cocmix::benches::dft {name hertz} {
    set hz [::cocmix::benches::exponent $hertz]
    list \
        "let ${name}_re = 2*mean(vifw*cos(2*pi*$hz*wt))" \
        "let ${name}_im = 2*mean(vifw*sin(2*pi*$hz*wt))" \
        "let ${name}_amp = sqrt(${name}_re^2 + ${name}_im^2)"
}

# 1e-30 mW (-300 dBm) in the deck's load_dbm keeps an exactly silent bin finite
proc ::cocmix::benches::load_dbm {amplitude} {
    return "load_dbm($amplitude)"
}

# ngspice goes on with the next line after a transient stops early, so the end
# is read from the run's own time points before linearize pads out the grid.
# every other plot is destroyed first so that no vector of an earlier run is read
proc ::cocmix::benches::transient {timing bench what} {
    set stepSeconds [dict get $timing step]
    set stopSeconds [dict get $timing stop]
    set step [::cocmix::benches::spice_time $stepSeconds]
    set settle [::cocmix::benches::spice_time [dict get $timing settle]]
    set stop [::cocmix::benches::spice_time $stopSeconds]
    set last [expr {[dict get $timing samples] - 1}]
    list \
        "setplot const" \
        "destroy all" \
        "let reached = 0" \
        "tran $step $stop $settle $step" \
        "let reached = vecmax(time)" \
        "if reached < [format %.6g [expr {$stopSeconds - $stepSeconds / 2}]]" \
        "let complete = 0" \
        "echo \"$bench: FAILED, the run $what stopped before the end of its window\"" \
        "end" \
        "linearize" \
        "let wt = time\[0,$last\]" \
        "let vif = v(ifpl) - v(ifnl)" \
        "let vifw = vif\[0,$last\]"
}

proc ::cocmix::benches::window_comment {timing} {
    return "* [::cocmix::benches::span [dict get $timing window]] window after\
        [::cocmix::benches::span [dict get $timing settle]], [dict get $timing samples] samples of\
        [::cocmix::benches::span [dict get $timing step]], no window function"
}

proc ::cocmix::benches::two_tone_run {plan timing suffix what} {
    set lines [::cocmix::benches::transient $timing twotone $what]
    foreach name {fund_lower fund_upper im3_lower im3_upper} {
        lappend lines {*}[::cocmix::benches::dft $name [dict get $plan $name]]
    }
    lappend lines \
        "let tone_sin = @vrfp1\[sin\]" \
        "let pin_dbm$suffix = source_dbm(2*tone_sin\[1\])"
    foreach name {fund_lower fund_upper im3_lower im3_upper} {
        lappend lines "let ${name}_dbm$suffix = [::cocmix::benches::load_dbm ${name}_amp]"
    }
    foreach side {lower upper} {
        lappend lines "let iip3_${side}_dbm$suffix = pin_dbm$suffix + (fund_${side}_dbm$suffix - im3_${side}_dbm$suffix)/2"
    }
    lappend lines \
        "let iip3_worst$suffix = iip3_lower_dbm$suffix" \
        "if iip3_upper_dbm$suffix < iip3_lower_dbm$suffix" \
        "let iip3_worst$suffix = iip3_upper_dbm$suffix" \
        "end" \
        "let floor_margin${suffix}_db = im3_lower_dbm$suffix - floor_lower_dbm" \
        "if im3_upper_dbm$suffix - floor_upper_dbm < floor_margin${suffix}_db" \
        "let floor_margin${suffix}_db = im3_upper_dbm$suffix - floor_upper_dbm" \
        "end"
    return $lines
}

proc ::cocmix::benches::twotone {spec source plan timing} {
    set rfDbm [::cocmix::benches::dbm [dict get $spec rf_dbm]]
    set upDbm [::cocmix::benches::dbm [expr {[dict get $spec rf_dbm] + 5}]]
    set loDbm [::cocmix::benches::dbm [dict get $spec lo_dbm]]
    set lower [::cocmix::benches::readable [dict get $plan lower]]
    set upper [::cocmix::benches::readable [dict get $plan upper]]
    set ifTones "[::cocmix::benches::readable [dict get $plan fund_lower]] and\
        [::cocmix::benches::readable [dict get $plan fund_upper]]"
    set products "[::cocmix::benches::readable [dict get $plan im3_lower]] and\
        [::cocmix::benches::readable [dict get $plan im3_upper]]"
    set purpose "two-tone third-order intercept of gilbert_mixer, $lower and $upper RF,\
        [::cocmix::benches::readable [dict get $spec lo_hz]] LO"
    set margin 10

    set lines [::cocmix::benches::driven_deck [::cocmix::benches::title $purpose $source] \
        [list "* two RF tones of $rfDbm dBm each, a quarter of the IF either side of the RF, and LO" \
            "* $loDbm dBm, available from 100 ohm differential sources. The IF tones fall at" \
            "* $ifTones, the third-order products 2f1-f2 and 2f2-f1 at $products."] \
        [list ".param tone_dbm = $rfDbm" [::cocmix::benches::amplitude tone_amp tone_dbm]] \
        $loDbm $spec [::cocmix::benches::two_tones_driven $plan]]

    set kept {complete reached floor_lower_dbm floor_upper_dbm}
    foreach suffix {"" _plus5} {
        foreach name {pin fund_lower fund_upper im3_lower im3_upper iip3_lower iip3_upper} {
            lappend kept ${name}_dbm$suffix
        }
        lappend kept iip3_worst$suffix floor_margin${suffix}_db
    }
    lappend lines "* figures kept across the runs, made before the first analysis"
    foreach name $kept {
        lappend lines "let $name = [expr {$name eq "complete"}]"
    }
    lappend lines "" \
        [::cocmix::benches::window_comment $timing] "" \
        "* numerical floor at the two products: the same deck with the RF off" \
        "alterparam rf_on = 0" \
        "reset"
    lappend lines {*}[::cocmix::benches::transient $timing twotone "with the RF off"]
    foreach side {lower upper} {
        lappend lines {*}[::cocmix::benches::dft floor_$side [dict get $plan im3_$side]] \
            "let floor_${side}_dbm = [::cocmix::benches::load_dbm floor_${side}_amp]"
    }
    lappend lines "" \
        "* $rfDbm dBm a tone, the spec's RF level, which the row's figure is read at" \
        "alterparam rf_on = 1" \
        "reset"
    lappend lines {*}[::cocmix::benches::two_tone_run $plan $timing "" "at $rfDbm dBm"]
    lappend lines "" \
        "* $upDbm dBm a tone, 5 dB above, for the slopes" \
        "alterparam tone_dbm = $upDbm" \
        "reset"
    lappend lines {*}[::cocmix::benches::two_tone_run $plan $timing _plus5 "at $upDbm dBm"]
    lappend lines "" \
        "* slopes in dB of output per dB of input" \
        "let step_db = pin_dbm_plus5 - pin_dbm"
    foreach name {fund_lower fund_upper im3_lower im3_upper} {
        lappend lines "let ${name}_slope = (${name}_dbm_plus5 - ${name}_dbm)/step_db"
    }
    lappend lines \
        "print pin_dbm fund_lower_dbm fund_upper_dbm im3_lower_dbm im3_upper_dbm floor_lower_dbm floor_upper_dbm" \
        "print iip3_lower_dbm iip3_upper_dbm floor_margin_db" \
        "print pin_dbm_plus5 fund_lower_dbm_plus5 fund_upper_dbm_plus5 im3_lower_dbm_plus5 im3_upper_dbm_plus5" \
        "print iip3_lower_dbm_plus5 iip3_upper_dbm_plus5 floor_margin_plus5_db" \
        "print fund_lower_slope fund_upper_slope im3_lower_slope im3_upper_slope" \
        "" \
        "* the worse of the two intercepts, void where a product lies within $margin dB of the floor"
    foreach {suffix name} {"" iip3_dbm _plus5 iip3_plus5_dbm} {
        lappend lines \
            "if complete < 0.5" \
            "echo \"twotone: $name void, a run stopped early\"" \
            "else" \
            "if floor_margin${suffix}_db < $margin" \
            "echo \"twotone: $name void, a third-order product lies \$&floor_margin${suffix}_db dB over the numerical floor, under $margin dB\"" \
            "else" \
            "let $name = iip3_worst$suffix" \
            "print $name" \
            "end" \
            "end"
    }
    lappend lines "" "* slopes outside their bounds, each on a line of its own"
    foreach {name low high what} {
        fund_lower_slope 0.9 1.1 "lower fundamental" fund_upper_slope 0.9 1.1 "upper fundamental"
        im3_lower_slope 2.5 3.5 "lower product" im3_upper_slope 2.5 3.5 "upper product"
    } {
        lappend lines \
            "if ($name < $low) | ($name > $high)" \
            "echo \"twotone: slope of the $what is \$&$name dB/dB, outside $low to $high\"" \
            "end"
    }
    lappend lines {*}[::cocmix::benches::control_end]
    join $lines \n
}

proc ::cocmix::benches::compression_run {spec timing} {
    set lines [list \
        "alterparam rf_dbm = \$&level" \
        "reset"]
    lappend lines {*}[::cocmix::benches::transient $timing compression "at \$&level dBm"]
    lappend lines {*}[::cocmix::benches::dft if [dict get $spec if_hz]]
    lappend lines \
        "let rf_sin = @vrfp\[sin\]" \
        "let gain_now_db = 20*log10(2*if_amp/(2*rf_sin\[1\]))" \
        "let pin_now_dbm = source_dbm(2*rf_sin\[1\])" \
        "let runs = runs + 1"
}

# side of the crossing
proc ::cocmix::benches::compression_sort {} {
    list \
        "if complete > 0.5" \
        "let deviation = gain_now_db - gain_ref_db" \
        "echo \"compression: \$&pin_now_dbm dBm in, \$&deviation dB from the small-signal gain\"" \
        "if deviation > expansion_db" \
        "let expansion_db = deviation" \
        "end" \
        "if deviation <= -1" \
        "let hi_level = pin_now_dbm" \
        "let hi_deviation = deviation" \
        "let bracketed = 1" \
        "else" \
        "let lo_level = pin_now_dbm" \
        "let lo_deviation = deviation" \
        "end" \
        "end"
}

proc ::cocmix::benches::compression {spec source timing} {
    set limits [dict get $spec limits]
    if {![dict exists $limits p1db min]} {
        error "key 'limits p1db min' is missing, and it sets the top level of the compression bench"
    }
    set rfDbm [::cocmix::benches::dbm [dict get $spec rf_dbm]]
    set loDbm [::cocmix::benches::dbm [dict get $spec lo_dbm]]
    set coarse 3
    set resolution 0.1
    set span 18
    set top [expr {[dict get $limits p1db min] + $span}]
    if {[dict get $spec rf_dbm] + $coarse > $top} {
        error "key 'rf_dbm' is $rfDbm dBm, which leaves no coarse step of $coarse dB\
            under [::cocmix::benches::dbm $top] dBm (the P1dB limit + $span dB)"
    }
    set topDbm [::cocmix::benches::dbm $top]
    set purpose "input 1 dB compression point of gilbert_mixer, [::cocmix::benches::tones $spec]"

    set lines [::cocmix::benches::driven_deck [::cocmix::benches::title $purpose $source] \
        [list "* RF from $rfDbm dBm up and LO $loDbm dBm available from 100 ohm differential sources"] \
        [list ".param rf_dbm = $rfDbm" [::cocmix::benches::amplitude rf_amp rf_dbm]] $loDbm $spec]
    lappend lines \
        "* state kept across the runs, made before the first analysis" \
        "let level = $rfDbm" \
        "let gain_now_db = 0" \
        "let pin_now_dbm = 0" \
        "let gain_ref_db = 0" \
        "let deviation = 0" \
        "let lo_level = 0" \
        "let lo_deviation = 0" \
        "let hi_level = 0" \
        "let hi_deviation = 0" \
        "let expansion_db = 0" \
        "let bracketed = 0" \
        "let runs = 0" \
        "let complete = 1" \
        "let reached = 0" \
        "" \
        [::cocmix::benches::window_comment $timing] \
        "" \
        "* small-signal gain at the spec's RF level"
    lappend lines {*}[::cocmix::benches::compression_run $spec $timing]
    lappend lines \
        "let gain_ref_db = gain_now_db" \
        "let lo_level = pin_now_dbm" \
        "" \
        "* steps of $coarse dB up to $topDbm dBm (the P1dB limit + $span dB), ended at the first level" \
        "* whose gain lies 1 dB or more under the small-signal gain; no level above it is run," \
        "* and a gain above the small-signal gain (expansion) counts as uncompressed" \
        "while (bracketed < 0.5) & (complete > 0.5) & (level < [::cocmix::benches::dbm [expr {$top - $coarse + 0.001}]])" \
        "let level = level + $coarse"
    lappend lines {*}[::cocmix::benches::compression_run $spec $timing]
    lappend lines {*}[::cocmix::benches::compression_sort]
    lappend lines "end" "" \
        "* bisection of the bracket to $resolution dB, then the crossing interpolated in it" \
        "if (bracketed > 0.5) & (complete > 0.5)" \
        "while (hi_level - lo_level > $resolution) & (complete > 0.5)" \
        "let level = (lo_level + hi_level)/2"
    lappend lines {*}[::cocmix::benches::compression_run $spec $timing]
    lappend lines {*}[::cocmix::benches::compression_sort]
    lappend lines \
        "end" \
        "end" \
        "if (bracketed > 0.5) & (complete > 0.5)" \
        "let p1db_dbm = lo_level + (hi_level - lo_level)*(lo_deviation + 1)/(lo_deviation - hi_deviation)" \
        "print p1db_dbm" \
        "else" \
        "if complete > 0.5" \
        "echo \"compression: FAILED, the gain never fell 1 dB under the small-signal gain up to $topDbm dBm, so there is no p1db_dbm\"" \
        "else" \
        "echo \"compression: FAILED, a run stopped early, so there is no p1db_dbm\"" \
        "end" \
        "end" \
        "print gain_ref_db expansion_db lo_level hi_level runs"
    lappend lines {*}[::cocmix::benches::control_end]
    join $lines \n
}

proc ::cocmix::benches::feedthrough {spec source timing} {
    set loDbm [::cocmix::benches::dbm [dict get $spec lo_dbm]]
    set loHz [dict get $spec lo_hz]
    set neighbour [expr {$loHz + 1.0 / [dict get $timing window]}]
    set purpose "LO feedthrough to the IF load of gilbert_mixer, [::cocmix::benches::readable $loHz] LO, RF port terminated"
    set lines [::cocmix::benches::lo_alone_deck [::cocmix::benches::title $purpose $source] \
        [list "* LO $loDbm dBm available from 100 ohm differential; the RF port is terminated in its" \
            "* 50 ohm a side and carries no signal"] $loDbm $spec]
    lappend lines \
        "let complete = 1" \
        [::cocmix::benches::window_comment $timing]
    lappend lines {*}[::cocmix::benches::transient $timing feedthrough "with the LO alone"]
    lappend lines {*}[::cocmix::benches::dft lo $loHz]
    lappend lines {*}[::cocmix::benches::dft lo2 [expr {2 * $loHz}]]
    lappend lines {*}[::cocmix::benches::dft neighbour $neighbour]
    lappend lines \
        "let floor_dbm = [::cocmix::benches::load_dbm neighbour_amp]" \
        "if complete > 0.5" \
        "let lo_if_dbm = [::cocmix::benches::load_dbm lo_amp]" \
        "let lo2_if_dbm = [::cocmix::benches::load_dbm lo2_amp]" \
        "print lo_if_dbm lo2_if_dbm floor_dbm" \
        "end"
    lappend lines {*}[::cocmix::benches::control_end]
    join $lines \n
}
