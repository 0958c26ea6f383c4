namespace eval ::cocmix::regions {
    variable block gilbert_mixer
    variable edge 0.050
    variable windowLow -0.050
    variable windowHigh 0.100

    # role -> rules, each a rule name, a check and the figure it judges
    variable rules {
        quad {
            threshold_low threshold_low vgs
            threshold_high threshold_high vgs
            saturation saturation vds
        }
        vi {
            triode_mean triode vds_mean
        }
        follower {
            saturation saturation vds
        }
        sink {
            saturation saturation vds
            saturation_trough saturation vds_trough
        }
        sink_mirror {
            saturation saturation vds
        }
        replica_vi_diode {
            saturation saturation vds
        }
        replica_switch {
            saturation saturation vds
        }
        replica_vi {
            triode triode vds
        }
    }

    # figures printed for every probed device, and the roles that need more
    variable quiescent {vgs vds vth vdsat}
    variable loPeriod {vi replica_vi}
    variable trough {sink}

    # testbench
    variable bond 1n
    variable sourceOhms 50
    variable loadOhms 100
    variable dcBlock 1u
    variable step 5p
    variable stop 20e-9
    variable troughWindow 10e-9
}

# deck-level net names of every cell, from the block down; a port of a cell
# takes the net of the pin it is placed on
proc ::cocmix::regions::scopes {cell path ports} {
    set topology $::cocmix::netlist::topology
    set scopes [dict create $cell [dict create path $path ports $ports]]
    dict for {group members} [dict get $topology $cell groups] {
        foreach {name kind pins role} $members {
            if {$kind ne "cell"} {
                continue
            }
            set child [lindex $pins end]
            if {[dict exists $scopes $child]} {
                error "cell $child is placed twice, so its devices have no single path"
            }
            set map [dict create]
            foreach port [dict get $topology $child ports] pin [lrange $pins 0 end-1] {
                dict set map $port [::cocmix::regions::net $scopes $cell $pin]
            }
            set inner [::cocmix::regions::scopes $child $path.[string tolower $name] $map]
            set scopes [dict merge $scopes $inner]
        }
    }
    return $scopes
}

proc ::cocmix::regions::net {scopes cell name} {
    set scope [dict get $scopes $cell]
    if {[dict exists $scope ports $name]} {
        return [dict get $scope ports $name]
    }
    return [dict get $scope path].[string tolower $name]
}

# the NMOS devices of a judged role, each with its path and its drain, gate
# and source nets in the deck
proc ::cocmix::regions::probed {sizes} {
    variable block
    variable rules
    set ports [dict create]
    foreach port [dict get $::cocmix::netlist::topology $block ports] {
        dict set ports $port [string tolower $port]
    }
    set scopes [::cocmix::regions::scopes $block xdut $ports]
    set probed {}
    foreach device [::cocmix::netlist::devices $sizes] {
        if {[dict get $device kind] ne "nmos" || ![dict exists $rules [dict get $device role]]} {
            continue
        }
        set cell [dict get $device cell]
        set name [dict get $device name]
        lassign [dict get $device pins] drain gate source
        dict set device path [dict get $scopes $cell path].[string tolower $name]
        dict set device figure [string tolower $name]
        dict set device drain [::cocmix::regions::net $scopes $cell $drain]
        dict set device gate [::cocmix::regions::net $scopes $cell $gate]
        dict set device source [::cocmix::regions::net $scopes $cell $source]
        lappend probed $device
    }
    if {[llength $probed] == 0} {
        error "the sizes hold no NMOS device of a judged role"
    }
    return $probed
}

proc ::cocmix::regions::suffixes {role} {
    variable quiescent
    variable loPeriod
    variable trough
    set suffixes $quiescent
    if {$role in $loPeriod} {
        lappend suffixes vds_mean vds_peak
    }
    if {$role in $trough} {
        lappend suffixes vds_trough
    }
    return $suffixes
}

proc ::cocmix::regions::figure_names {sizes} {
    set names {}
    foreach device [::cocmix::regions::probed $sizes] {
        foreach suffix [::cocmix::regions::suffixes [dict get $device role]] {
            lappend names [dict get $device figure]_$suffix
        }
    }
    return $names
}

# open-circuit amplitude a side of a 100 ohm differential source
proc ::cocmix::regions::amplitude {dbm} {
    format %.6g [expr {sqrt(8 * 100 * 1e-3 * pow(10, $dbm / 10.0)) / 2}]
}

proc ::cocmix::regions::deck {kit sizes spec} {
    variable block
    variable loPeriod
    variable trough
    variable bond
    variable sourceOhms
    variable loadOhms
    variable dcBlock
    variable step
    variable stop
    variable troughWindow

    foreach key {nmos_vth nmos_vdsat} {
        if {![dict exists $kit probes $key]} {
            error "kits/[dict get $kit name]/kit.tcl has no probe '$key'"
        }
    }
    if {![dict exists $spec limits p1db min]} {
        error "the spec has no p1db min, which sets the RF level of the trough run"
    }
    set devices [::cocmix::regions::probed $sizes]
    set loHz [dict get $spec lo_hz]
    set rfHz [dict get $spec rf_hz]
    set loAmplitude [::cocmix::regions::amplitude [dict get $spec lo_dbm]]
    set rfAmplitude [::cocmix::regions::amplitude [dict get $spec limits p1db min]]
    set periodStart [format %.6e [expr {$stop - 1.0 / $loHz}]]
    set troughStart [format %.6e [expr {$stop - $troughWindow}]]
    set stopText [format %.6e $stop]
    set ports [string tolower [join [dict get $::cocmix::netlist::topology $block ports] { }]]

    set deck {}
    lappend deck "$block region check at the quiescent point and with the LO applied, generated by cocmix/regions.tcl for [dict get $kit name]"
    lappend deck ""
    lappend deck "vsup vdd_pad 0 {vdd}" "lvdd vdd_pad vdd $bond" "lvss vss 0 $bond"
    lappend deck "" "xdut $ports $block"

    lappend deck "" "* RF, 100 ohm differential, ideal DC blocks, bond wires, at rest until the trough run"
    lappend deck "vrfp rfsp 0 dc 0 sin(0 0 $rfHz 0 0 0)" "vrfn rfsn 0 dc 0 sin(0 0 $rfHz 0 0 180)"
    lappend deck "rrfp rfsp rfrp $sourceOhms" "rrfn rfsn rfrn $sourceOhms"
    lappend deck "crfp rfrp rfwp $dcBlock" "crfn rfrn rfwn $dcBlock"
    lappend deck "lrfp rfwp rfp $bond" "lrfn rfwn rfn $bond"

    lappend deck "" "* LO, [dict get $spec lo_dbm] dBm available"
    lappend deck "vlop losp 0 dc 0 sin(0 $loAmplitude $loHz 0 0 0)" "vlon losn 0 dc 0 sin(0 $loAmplitude $loHz 0 0 180)"
    lappend deck "rlop losp lorp $sourceOhms" "rlon losn lorn $sourceOhms"
    lappend deck "clop lorp lowp $dcBlock" "clon lorn lown $dcBlock"
    lappend deck "llop lowp lop $bond" "llon lown lon $bond"

    lappend deck "" "* IF load, 100 ohm differential, DC coupled"
    lappend deck "lifp ifp ifpl $bond" "lifn ifn ifnl $bond" "rload ifpl ifnl $loadOhms"

    lappend deck "" ".control" "set noaskquit" "option reltol=1e-4"

    # quiescent point
    lappend deck "" "op"
    foreach device $devices {
        set figure [dict get $device figure]
        set map [list {{instance}} [dict get $device path]]
        set source [dict get $device source]
        lappend deck "let ${figure}_vgs = v([dict get $device gate]) - v($source)"
        lappend deck "let ${figure}_vds = v([dict get $device drain]) - v($source)"
        lappend deck "let ${figure}_vth = [string map $map [dict get $kit probes nmos_vth]]"
        lappend deck "let ${figure}_vdsat = [string map $map [dict get $kit probes nmos_vdsat]]"
        lappend deck "print ${figure}_vgs ${figure}_vds ${figure}_vth ${figure}_vdsat"
    }

    # last LO period, RF at rest; measures get their own names because
    # meas prints its window on the same line
    lappend deck "" "tran $step $stopText 0 $step"
    foreach device $devices {
        if {[dict get $device role] ni $loPeriod} {
            continue
        }
        set figure [dict get $device figure]
        lappend deck "let ${figure}_vds_wave = v([dict get $device drain]) - v([dict get $device source])"
        lappend deck "meas tran ${figure}_vds_mean_meas avg ${figure}_vds_wave from=$periodStart to=$stopText"
        lappend deck "meas tran ${figure}_vds_peak_meas max ${figure}_vds_wave from=$periodStart to=$stopText"
        lappend deck "let ${figure}_vds_mean = ${figure}_vds_mean_meas"
        lappend deck "let ${figure}_vds_peak = ${figure}_vds_peak_meas"
        lappend deck "print ${figure}_vds_mean ${figure}_vds_peak"
    }

    # sink trough with RF at the P1dB limit; reset would undo an alter, so it
    # comes first
    lappend deck "" "reset"
    lappend deck "alter @vrfp\[sin\] = \[ 0 $rfAmplitude $rfHz 0 0 0 \]"
    lappend deck "alter @vrfn\[sin\] = \[ 0 $rfAmplitude $rfHz 0 0 180 \]"
    lappend deck "tran $step $stopText 0 $step"
    foreach device $devices {
        if {[dict get $device role] ni $trough} {
            continue
        }
        set figure [dict get $device figure]
        lappend deck "let ${figure}_vds_wave = v([dict get $device drain]) - v([dict get $device source])"
        lappend deck "meas tran ${figure}_vds_trough_meas min ${figure}_vds_wave from=$troughStart to=$stopText"
        lappend deck "let ${figure}_vds_trough = ${figure}_vds_trough_meas"
        lappend deck "print ${figure}_vds_trough"
    }

    lappend deck "" "echo regions done" ".endc" "" ".end"
    join $deck \n
}

proc ::cocmix::regions::margin {check figure values} {
    variable edge
    variable windowLow
    variable windowHigh
    set vdsat [dict get $values vdsat]
    set value [dict get $values $figure]
    switch -- $check {
        saturation {
            return [expr {$value - ($vdsat + $edge)}]
        }
        triode {
            return [expr {($vdsat - $edge) - $value}]
        }
        threshold_low {
            return [expr {($value - [dict get $values vth]) - $windowLow}]
        }
        threshold_high {
            return [expr {$windowHigh - ($value - [dict get $values vth])}]
        }
    }
    error "no region check named '$check'"
}

# every rule of every probed device, with its margin in V (negative is a miss)
proc ::cocmix::regions::judge {kit sizes figures} {
    variable rules
    set results [dict create]
    set pass 1
    set worst {}
    foreach device [::cocmix::regions::probed $sizes] {
        set name [dict get $device name]
        set role [dict get $device role]
        set values [dict create]
        foreach suffix [::cocmix::regions::suffixes $role] {
            set figure [dict get $device figure]_$suffix
            if {![dict exists $figures $figure]} {
                error "figure $figure of $name is missing ([dict get $kit name])"
            }
            set value [dict get $figures $figure]
            if {![::cocmix::figures::finite $value]} {
                error "figure $figure of $name is not a number: '$value'"
            }
            dict set values $suffix $value
        }
        set devicePass 1
        set checked [dict create]
        foreach {rule check figure} [dict get $rules $role] {
            set margin [::cocmix::regions::margin $check $figure $values]
            set rulePass [expr {$margin >= 0}]
            dict set checked $rule [dict create margin $margin pass $rulePass]
            if {!$rulePass} {
                set devicePass 0
                set pass 0
            }
            if {$worst eq "" || $margin < [dict get $worst margin]} {
                set worst [dict create device $name rule $rule margin $margin]
            }
        }
        dict set results $name [dict create role $role pass $devicePass rules $checked figures $values]
    }
    dict create pass $pass devices $results worst $worst
}

# the deck at tt and the kit's nominal supply, with the netlist included
proc ::cocmix::regions::run {root kit sizes spec netlist} {
    set netlist [file normalize [file join $root $netlist]]
    if {![file isfile $netlist]} {
        error "netlist $netlist is missing"
    }
    set lines [split [::cocmix::regions::deck $kit $sizes $spec] \n]
    set deck [list [lindex $lines 0] [::cocmix::kit::header $kit tt typ typ] \
        ".option temp=27" ".param vdd=[dict get $spec supply nominal]" ".include $netlist"]
    set deck [join [concat $deck [lrange $lines 1 end]] \n]

    set folder [file join $root build regions [dict get $kit name] tt]
    file delete -force $folder
    ::cocmix::tables::write_run $kit $folder $deck
    set ::env(PDK_ROOT) [::cocmix::kit::pdk_root]
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b deck.sp > run.log 2>&1"}]
    set handle [open [file join $folder run.log]]
    set output [read $handle]
    close $handle

    # ngspice can exit 0 after a failed analysis, so the run must reach its last echo
    if {$status || [string first "regions done" $output] < 0
            || [regexp -nocase {\merror\M|aborted|singular matrix} $output]} {
        error "ngspice failed in $folder: [string range $output end-600 end]"
    }
    ::cocmix::regions::judge $kit $sizes \
        [::cocmix::figures::parse_print $output [::cocmix::regions::figure_names $sizes]]
}
