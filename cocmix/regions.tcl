namespace eval ::cocmix::regions {
    variable block gilbert_mixer
    variable edge 0.050
    variable windowLow -0.050
    variable windowHigh 0.100

    # rules of each role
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

    # printed figures by role
    variable quiescent {vgs vds vth vdsat}
    variable loPeriod {vi replica_vi}
    variable trough {sink}
}

# deck net names per cell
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

# NMOS devices of judged roles
proc ::cocmix::regions::probed {sizes} {
    variable rules
    set probed [::cocmix::regions::placed $sizes [list apply {{rules device} {
        expr {[dict get $device kind] eq "nmos" && [dict exists $rules [dict get $device role]]}
    }} $rules]]
    if {[llength $probed] == 0} {
        error "the sizes hold no NMOS device of a judged role"
    }
    return $probed
}

# devices that pass a test, with their instance path and deck nets
proc ::cocmix::regions::placed {sizes test} {
    variable block
    set ports [dict create]
    foreach port [dict get $::cocmix::netlist::topology $block ports] {
        dict set ports $port [string tolower $port]
    }
    set scopes [::cocmix::regions::scopes $block xdut $ports]
    set placed {}
    foreach device [::cocmix::netlist::devices $sizes] {
        if {![{*}$test $device]} {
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
        lappend placed $device
    }
    return $placed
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

proc ::cocmix::regions::deck {kit sizes spec} {
    variable block
    variable loPeriod
    variable trough
    foreach key {nmos_vth nmos_vdsat} {
        if {![dict exists $kit probes $key]} {
            error "kits/[dict get $kit name]/kit.tcl has no probe '$key'"
        }
    }
    if {![dict exists $spec limits p1db min]} {
        error "key 'limits p1db min' is missing, and it sets the RF level of the trough run"
    }
    set devices [::cocmix::regions::probed $sizes]
    set timing [::cocmix::benches::timing $spec {rf_hz lo_hz if_hz}]
    set step [::cocmix::benches::spice_time [dict get $timing step]]
    set settle [::cocmix::benches::spice_time [dict get $timing settle]]
    set stop [::cocmix::benches::spice_time [dict get $timing stop]]
    set period [::cocmix::benches::spice_time [expr {[dict get $timing stop] - 1.0 / [dict get $spec lo_hz]}]]
    set rfDbm [::cocmix::benches::dbm [dict get $spec limits p1db min]]
    set loDbm [::cocmix::benches::dbm [dict get $spec lo_dbm]]

    set deck [list "$block region check at the quiescent point and with the LO applied,\
        generated by cocmix/regions.tcl for [dict get $kit name]" ""]
    lappend deck "* RF at rest, then $rfDbm dBm (the P1dB limit); LO $loDbm dBm" \
        [::cocmix::benches::amplitude rf_amp $rfDbm] \
        [::cocmix::benches::amplitude lo_amp $loDbm] \
        ".param rf_on = 0" ""
    lappend deck {*}[::cocmix::benches::driven_body $spec]

    # quiescent point
    lappend deck "op"
    foreach device $devices {
        set figure [dict get $device figure]
        set source [dict get $device source]
        lappend deck "let ${figure}_vgs = v([dict get $device gate]) - v($source)"
        lappend deck "let ${figure}_vds = v([dict get $device drain]) - v($source)"
        lappend deck "let ${figure}_vth = [::cocmix::benches::probe $kit nmos_vth [dict get $device path]]"
        lappend deck "let ${figure}_vdsat = [::cocmix::benches::probe $kit nmos_vdsat [dict get $device path]]"
        lappend deck "print ${figure}_vgs ${figure}_vds ${figure}_vth ${figure}_vdsat"
    }

    # LO period, RF at rest
    lappend deck "" "tran $step $stop 0 $step"
    lappend deck {*}[::cocmix::regions::measures $devices $loPeriod [list mean avg $period peak max $period] $stop]

    # trough at the P1dB limit
    lappend deck "" "alterparam rf_on = 1" "reset" "tran $step $stop 0 $step"
    lappend deck {*}[::cocmix::regions::measures $devices $trough [list trough min $settle] $stop]

    lappend deck "" "echo regions done" {*}[::cocmix::benches::control_end]
    join $deck \n
}

# each measure gets a name of its own, because meas prints its window on the
# same line
proc ::cocmix::regions::measures {devices roles measures stop} {
    set lines {}
    foreach device $devices {
        if {[dict get $device role] ni $roles} {
            continue
        }
        set figure [dict get $device figure]
        lappend lines "let ${figure}_vds_wave = v([dict get $device drain]) - v([dict get $device source])"
        set printed {}
        foreach {suffix function from} $measures {
            lappend lines "meas tran ${figure}_vds_${suffix}_meas $function ${figure}_vds_wave from=$from to=$stop"
        }
        foreach {suffix function from} $measures {
            lappend lines "let ${figure}_vds_$suffix = ${figure}_vds_${suffix}_meas"
            lappend printed ${figure}_vds_$suffix
        }
        lappend lines "print [join $printed { }]"
    }
    return $lines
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

# margins in V, negative misses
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

# run at the typical point
proc ::cocmix::regions::run {kit sizes spec netlist folder} {
    set output [::cocmix::sim::run_deck $kit $folder [::cocmix::regions::deck $kit $sizes $spec] \
        $netlist [::cocmix::size::typical_temp $spec] [dict get $spec supply nominal] "regions done"]
    ::cocmix::regions::judge $kit $sizes \
        [::cocmix::figures::parse_print $output [::cocmix::regions::figure_names $sizes]]
}
