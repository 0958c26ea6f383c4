package require math::interpolate

namespace eval ::cocmix::tables {
    variable deviceColumns {l_um vsb vds vgs id_w gm_id gds_id ft_hz vdsat vth cgg_w cgs_w cgd_w cdd_w css_w}
    variable resistorColumns {resistor w_um res temp rsh_ohm rend_ohm clen_f_um cend_f}

    # The capacitance device is the netlist's own instance form with many fingers of
    # the table width, because the SG13G2 model adds a gate-drain and junction part
    # per device that a one-finger device counts half as much again per um.
    variable capFingers 20
    variable capHertz 1e8
}

proc ::cocmix::tables::main {root arguments} {
    set options {
        {out.arg "" "folder of the tables (build/tables/KIT unless given)"}
        {jobs.arg "" "ngspice runs at once (the cores unless given)"}
    }
    set usage "cocmix tables KIT \[-out DIR\] \[-jobs N\]"
    lassign [::cocmix::spec::arguments $arguments $options $usage] name parsed
    array set option $parsed
    set kit [::cocmix::kit::load $root $name]
    set out $option(out)
    if {$out eq ""} {
        set out [::cocmix::tables::folder $kit]
    }
    if {[catch {::cocmix::tables::jobs $option(jobs)} jobs]} {
        ::cocmix::spec::usage $jobs $usage
    }
    set start [clock milliseconds]
    set written [::cocmix::tables::build $kit $out $jobs [::cocmix::tables::device_corners $kit] 1]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "[llength $written] tables for [dict get $kit name] in [::cocmix::spec::relative $root $out],\
        $seconds s with $jobs ngspice runs at once"
}

proc ::cocmix::tables::jobs {requested} {
    if {$requested eq ""} {
        return [::cocmix::tables::cores]
    }
    if {![string is integer -strict $requested] || $requested < 1} {
        error "-jobs $requested is not a whole number of runs from 1 up"
    }
    return $requested
}

proc ::cocmix::tables::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc ::cocmix::tables::folder {kit} {
    file join [dict get $kit root] build tables [dict get $kit name]
}

proc ::cocmix::tables::device_file {kit process temp} {
    file join [::cocmix::tables::folder $kit] nmos_${process}_[::cocmix::tables::temp_name $temp].tsv
}

proc ::cocmix::tables::resistor_file {kit} {
    file join [::cocmix::tables::folder $kit] resistors.tsv
}

# locked corners, typical first
proc ::cocmix::tables::device_corners {kit} {
    set pairs [list [list tt 27]]
    foreach corner [::cocmix::kit::corners $kit] {
        set pair [list [dict get $corner process] [dict get $corner temp]]
        if {$pair ni $pairs} {
            lappend pairs $pair
        }
    }
    return $pairs
}

proc ::cocmix::tables::temp_name {temp} {
    string map {- m} [::cocmix::tables::temp_text $temp]
}

proc ::cocmix::tables::temp_text {temp} {
    if {![::cocmix::figures::finite $temp]} {
        error "temperature '$temp' is not a number"
    }
    if {$temp == round($temp)} {
        return [expr {round($temp)}]
    }
    string map {. p} [format %g $temp]
}

# missing or stale tables
proc ::cocmix::tables::ensure {kit pairs} {
    set sources [list [file join [dict get $kit root] kits [dict get $kit name] kit.tcl] \
        [file join [dict get $kit root] cocmix tables.tcl]]
    set newest [tcl::mathfunc::max {*}[lmap source $sources {file mtime $source}]]
    set stale {}
    foreach pair $pairs {
        set path [::cocmix::tables::device_file $kit {*}$pair]
        if {![file exists $path] || [file mtime $path] < $newest} {
            lappend stale $pair
        }
    }
    set path [::cocmix::tables::resistor_file $kit]
    set resistors [expr {![file exists $path] || [file mtime $path] < $newest}]
    if {[llength $stale] || $resistors} {
        set names [lmap pair $stale {file tail [::cocmix::tables::device_file $kit {*}$pair]}]
        if {$resistors} {
            lappend names resistors.tsv
        }
        puts "building the tables [join $names {, }] of [dict get $kit name]"
        ::cocmix::tables::build $kit [::cocmix::tables::folder $kit] \
            [::cocmix::tables::cores] $stale $resistors
    }
}

proc ::cocmix::tables::build {kit out jobs pairs resistors} {
    set name [dict get $kit name]
    set work [file join [dict get $kit root] build runs tables $name]
    file delete -force $work
    file mkdir $work

    # device runs, operating points and capacitances apart
    set runs {}
    set nmos [dict get $kit nmos]
    foreach pair $pairs {
        lassign $pair process temp
        foreach length [dict get $nmos lengths] {
            set folder [file join $work nmos_${process}_[::cocmix::tables::temp_name $temp]_$length]
            ::cocmix::tables::write_run $kit $folder \
                [::cocmix::tables::device_deck $kit $process $temp $length]
            ::cocmix::tables::write_run $kit ${folder}_caps \
                [::cocmix::tables::caps_deck $kit $process $temp $length]
            lappend runs $folder ${folder}_caps
        }
    }

    # resistor runs
    if {$resistors} {
        foreach res [dict get $kit res_corners] {
            foreach temp [dict get $kit res_temps] {
                set folder [file join $work res_${res}_[::cocmix::tables::temp_name $temp]]
                ::cocmix::tables::write_run $kit $folder \
                    [::cocmix::tables::resistor_deck $kit $res $temp]
                lappend runs $folder
            }
        }
    }

    ::cocmix::tables::run_pool $runs $jobs

    # every table before any write
    set tables [dict create]
    foreach pair $pairs {
        lassign $pair process temp
        set rows {}
        foreach length [dict get $nmos lengths] {
            set folder [file join $work nmos_${process}_[::cocmix::tables::temp_name $temp]_$length]
            lappend rows {*}[::cocmix::tables::device_rows $kit $folder $length]
        }
        dict set tables nmos_${process}_[::cocmix::tables::temp_name $temp].tsv \
            [list "[dict get $nmos model], $process, [::cocmix::tables::temp_text $temp] C" $::cocmix::tables::deviceColumns $rows]
    }
    if {$resistors} {
        set rows {}
        foreach res [dict get $kit res_corners] {
            foreach temp [dict get $kit res_temps] {
                set folder [file join $work res_${res}_[::cocmix::tables::temp_name $temp]]
                lappend rows {*}[::cocmix::tables::resistor_rows $kit $folder $res $temp]
            }
        }
        dict set tables resistors.tsv [list "resistors" $::cocmix::tables::resistorColumns $rows]
    }

    file mkdir $out
    set written {}
    dict for {file content} $tables {
        lassign $content title columns rows
        set path [file join $out $file]
        set handle [open $path.new w]
        puts $handle "# generated by cocmix tables [dict get $kit name] (cocmix/tables.tcl) from kits/[dict get $kit name]/kit.tcl: $title"
        puts $handle [join $columns \t]
        foreach row $rows {
            puts $handle [join $row \t]
        }
        close $handle
        file rename -force $path.new $path
        lappend written $path
    }
    return $written
}

proc ::cocmix::tables::write_run {kit folder deck} {
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts $handle $deck
    close $handle

    # each run is held to one thread, because ngspice otherwise spreads the model
    # evaluation over several and runs side by side slow each other down badly
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle [string map [list {$PDK_ROOT} [::cocmix::kit::pdk_root]] [dict get $kit spiceinit]]
    close $handle
}

# setpriv has the kernel kill ngspice when the calling process ends, so that a
# killed command leaves no run behind
proc ::cocmix::tables::spawn {folder} {
    set ::env(PDK_ROOT) [::cocmix::kit::pdk_root]
    open |[list setpriv --pdeathsig KILL sh -c {cd "$1" && exec ngspice -b deck.sp > run.log 2>&1} sh $folder] r
}

proc ::cocmix::tables::device_deck {kit process temp length} {
    set nmos [dict get $kit nmos]
    set op [dict get $nmos op]
    set line [string map [list {{w}} [dict get $nmos width] {{l}} $length] [dict get $nmos line]]
    lassign [dict get $nmos vgs] vgsStart vgsStop vgsStep
    set saved {}
    foreach parameter [dict get $nmos saved] {
        lappend saved "${op}\[$parameter\]"
    }

    set deck {}
    lappend deck "device table of [dict get $nmos model], L = $length um, $process, $temp C"
    lappend deck [::cocmix::kit::header $kit $process typ typ]
    lappend deck ".option temp=$temp"
    lappend deck "vg g 0 0" "vd d 0 0" "vb b 0 0" $line
    lappend deck ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    lappend deck "save [join $saved { }]"
    set vsbIndex 0
    foreach vsb [dict get $nmos vsb] {
        lappend deck "alter vb dc = [expr {-$vsb}]"
        set vdsIndex 0
        foreach vds [dict get $nmos vds] {
            lappend deck "alter vd dc = $vds"
            lappend deck "dc vg $vgsStart $vgsStop $vgsStep"
            lappend deck "wrdata sweep_${vsbIndex}_$vdsIndex.txt [join $saved { }]"
            lappend deck "destroy all"
            incr vdsIndex
        }
        incr vsbIndex
    }
    lappend deck "echo tables done" ".endc" ".end"
    join $deck \n
}

proc ::cocmix::tables::vgs_points {nmos} {
    lassign [dict get $nmos vgs] start stop step
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [format %.4g [expr {$start + $index * $step}]]
    }
    return $points
}

# Terminal capacitances from an .ac run at every tabled bias. Each VGS point has three
# copies of the device, one each with its gate, drain or source driven, so that one
# run reads the gate, drain and source rows of the capacitance matrix with overlap
# and junction included.
proc ::cocmix::tables::caps_deck {kit process temp length} {
    variable capFingers
    variable capHertz
    set nmos [dict get $kit nmos]
    set template [dict get $kit netlist nmos]
    set width [expr {$capFingers * [dict get $nmos width]}]

    set deck {}
    lappend deck "terminal capacitances of [dict get $nmos model], L = $length um, $process, $temp C"
    lappend deck [::cocmix::kit::header $kit $process typ typ]
    lappend deck ".option temp=$temp"
    lappend deck "vd d 0 0" "vb b 0 0"
    set saved {}
    set index 0
    foreach vgs [::cocmix::tables::vgs_points $nmos] {
        foreach driven {g d s} {
            set tag $index$driven
            lappend deck "vg$tag g$tag 0 dc $vgs ac [expr {$driven eq "g"}]" \
                "vd$tag d$tag d dc 0 ac [expr {$driven eq "d"}]" \
                "vs$tag s$tag 0 dc 0 ac [expr {$driven eq "s"}]" \
                [string map [list {{name}} x$tag {{a}} d$tag {{b}} g$tag {{c}} s$tag {{d}} b \
                    {{w}} $width {{l}} $length {{nf}} $capFingers] $template]
        }
        lappend saved vg${index}g#branch vg${index}d#branch vg${index}s#branch \
            vd${index}d#branch vs${index}s#branch
        incr index
    }

    # saving only the read currents halves the run time
    lappend deck ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "save [join $saved { }]"
    set vsbIndex 0
    foreach vsb [dict get $nmos vsb] {
        lappend deck "alter vb dc = [expr {-$vsb}]"
        set vdsIndex 0
        foreach vds [dict get $nmos vds] {
            lappend deck "alter vd dc = $vds" "ac lin 1 $capHertz $capHertz" \
                "wrdata caps_${vsbIndex}_$vdsIndex.txt [join $saved { }]" "destroy all"
            incr vdsIndex
        }
        incr vsbIndex
    }
    lappend deck "echo tables done" ".endc" ".end"
    join $deck \n
}

proc ::cocmix::tables::resistor_deck {kit res temp} {
    set deck {}
    lappend deck "resistor table, $res, $temp C"
    lappend deck [::cocmix::kit::header $kit tt $res typ]
    lappend deck ".option temp=$temp"
    set index 0
    set currents {}
    dict for {resistor data} [dict get $kit resistors] {
        foreach width [dict get $data widths] {
            foreach length [dict get $data lengths] {
                set line [string map [list {{w}} $width {{l}} $length] [dict get $data line]]
                lappend deck "vr$index r$index 0 dc 1 ac 1"
                lappend deck [string map [list xdut xr$index " r " " r$index "] $line]
                lappend currents "i(vr$index)"
                incr index
            }
        }
    }
    lappend deck ".control" "option numdgt=7" "op"
    set index 0
    foreach current $currents {
        lappend deck "let r$index = -1/$current" "print r$index"
        incr index
    }

    # capacitance to the substrate at the driven end, the far end grounded
    lappend deck "ac lin 1 $::cocmix::tables::capHertz $::cocmix::tables::capHertz"
    for {set index 0} {$index < [llength $currents]} {incr index} {
        lappend deck "let c$index = -imag(vr$index#branch)/(2*pi*$::cocmix::tables::capHertz)" "print c$index"
    }
    lappend deck "echo tables done" ".endc" ".end"
    join $deck \n
}

# ngspice run pool
proc ::cocmix::tables::run_pool {folders jobs} {
    variable pending $folders
    variable running 0
    variable failures {}
    variable finished 0
    while {[llength $pending] || $running} {
        while {$running < $jobs && [llength $pending]} {
            set folder [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set channel [::cocmix::tables::spawn $folder]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::cocmix::tables::finish $channel $folder]
            incr running
        }
        vwait ::cocmix::tables::finished
    }
    if {[llength $failures]} {
        error "ngspice failed in [join $failures {, }]"
    }
}

proc ::cocmix::tables::finish {channel folder} {
    variable running
    variable failures
    variable finished
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failures $folder
    } elseif {![::cocmix::tables::completed $folder]} {
        lappend failures $folder
    }
    incr running -1
    incr finished
}

# a run counts only when it reaches its last echo, because ngspice can exit 0
# after a failed analysis
proc ::cocmix::tables::completed {folder} {
    set log [file join $folder run.log]
    if {![file exists $log]} {
        return 0
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    expr {[string first "tables done" $text] >= 0
          && ![regexp -nocase {\merror\M|aborted|singular matrix} $text]}
}

proc ::cocmix::tables::device_rows {kit folder length} {
    set nmos [dict get $kit nmos]
    set width [dict get $nmos width]
    set fields [dict get $nmos fields]
    set saved [dict get $nmos saved]
    set points [::cocmix::tables::vgs_points $nmos]
    set rows {}
    set vsbIndex 0
    foreach vsb [dict get $nmos vsb] {
        set vdsIndex 0
        foreach vds [dict get $nmos vds] {
            set file [file join $folder sweep_${vsbIndex}_$vdsIndex.txt]
            set records [::cocmix::tables::read_wrdata $file [expr {[llength $saved] + 1}]]
            set caps [::cocmix::tables::caps_rows [file join ${folder}_caps caps_${vsbIndex}_$vdsIndex.txt] \
                [llength $points] $width]
            if {[llength $records] != [llength $points]} {
                error "$file holds [llength $records] VGS points, not the [llength $points] of the capacitance run"
            }
            foreach record $records point $points capRow $caps {
                set vgs [lindex $record 0]
                if {abs($vgs - $point) > 1e-6} {
                    error "$file has VGS $vgs where the capacitance run has $point"
                }
                set values [dict create]
                foreach parameter $saved value [lrange $record 1 end] {
                    dict set values $parameter $value
                }
                set figure [dict create]
                dict for {field parameters} $fields {
                    set sum 0.0
                    foreach parameter $parameters {
                        set sum [expr {$sum + [dict get $values $parameter]}]
                    }
                    dict set figure $field $sum
                }
                set id [dict get $figure id]
                if {$id <= 0} {
                    error "non-positive drain current $id in $file at VGS $vgs"
                }
                set ft [expr {[dict get $figure gm] / (2 * acos(-1) * [dict get $figure cgg])}]
                lappend rows [list $length $vsb $vds [format %.4g $vgs] \
                    [format %.5g [expr {$id / $width}]] \
                    [format %.5g [expr {[dict get $figure gm] / $id}]] \
                    [format %.5g [expr {[dict get $figure gds] / $id}]] \
                    [format %.5g $ft] \
                    [format %.5g [dict get $figure vdsat]] \
                    [format %.5g [dict get $figure vth]] \
                    {*}[lmap value $capRow {format %.5g $value}]]
            }
            incr vdsIndex
        }
        incr vsbIndex
    }
    return $rows
}

# per um of width: cgg, cgs, cgd, cdd and css at each VGS point, from the imaginary
# parts of the source currents (the current into a terminal is minus the source's)
proc ::cocmix::tables::caps_rows {file count width} {
    variable capFingers
    variable capHertz
    set record [lindex [::cocmix::tables::read_wrdata $file [expr {1 + 10 * $count}]] 0]
    set scale [expr {1.0 / (2 * acos(-1) * $capHertz * $capFingers * $width)}]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set imaginary {}
        foreach column {2 4 6 8 10} {
            lappend imaginary [lindex $record [expr {10 * $index + $column}]]
        }
        lassign $imaginary gateByGate gateByDrain gateBySource drain source
        lappend rows [list [expr {-$gateByGate * $scale}] [expr {$gateBySource * $scale}] \
            [expr {$gateByDrain * $scale}] [expr {-$drain * $scale}] [expr {-$source * $scale}]]
    }
    return $rows
}

proc ::cocmix::tables::read_wrdata {file columns} {
    if {![file exists $file]} {
        error "simulator output $file is missing"
    }
    set handle [open $file]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set records {}
    foreach line [lrange $lines 1 end] {
        set record [regexp -all -inline {\S+} $line]
        if {[llength $record] != $columns} {
            error "unreadable line in $file: '$line'"
        }
        foreach value $record {
            if {![::cocmix::figures::finite $value]} {
                error "unreadable value '$value' in $file"
            }
        }
        lappend records $record
    }
    if {[llength $records] == 0} {
        error "no data in $file"
    }
    return $records
}

# sheet and end resistance
proc ::cocmix::tables::resistor_rows {kit folder res temp} {
    set handle [open [file join $folder run.log]]
    set text [read $handle]
    close $handle
    set rows {}
    set index 0
    dict for {resistor data} [dict get $kit resistors] {
        foreach width [dict get $data widths] {
            set measured {}
            set capacitances {}
            foreach length [dict get $data lengths] {
                foreach {name figure} {r resistance c capacitance} {
                    if {![regexp -line "^$name$index = (\\S+)\\s*$" $text -> value]
                            || ![::cocmix::figures::finite $value]} {
                        error "no $figure $name$index in [file join $folder run.log]"
                    }
                    set $figure $value
                }
                lappend measured $length $resistance
                lappend capacitances $capacitance
                incr index
            }
            lassign $measured shortLength shortValue longLength longValue
            set rsh [expr {$width * ($longValue - $shortValue) / ($longLength - $shortLength)}]
            set rend [expr {$shortValue - $rsh * $shortLength / $width}]
            set rend [format %.3f $rend]
            if {$rend == 0} {
                set rend 0.000
            }
            lassign $capacitances shortCap longCap
            set clen [expr {($longCap - $shortCap) / ($longLength - $shortLength)}]
            set cend [expr {$shortCap - $clen * $shortLength}]
            lappend rows [list $resistor $width $res $temp [format %.5g $rsh] $rend \
                [format %.5g $clen] [format %.5g $cend]]
        }
    }
    return $rows
}

# checked table lines
proc ::cocmix::tables::read_rows {file kind columns numeric} {
    if {![file exists $file]} {
        error "$kind table $file is missing"
    }
    set handle [open $file]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {![string match "# generated by cocmix tables *" [lindex $lines 0]]} {
        error "$file does not start with its generator line"
    }
    set found [split [lindex $lines 1] \t]
    if {$found ne $columns} {
        set missing {}
        foreach column $columns {
            if {$column ni $found} {
                lappend missing $column
            }
        }
        set words [expr {[llength $missing] ? ", so it has no [join $missing {, }]" : ""}]
        error "$file has columns '[join $found { }]', not '[join $columns { }]'$words"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set values [split $line \t]
        if {[llength $values] != [llength $columns]} {
            error "$file line $number has [llength $values] fields, not [llength $columns]"
        }
        foreach index $numeric {
            set value [lindex $values $index]
            if {![::cocmix::figures::finite $value]} {
                error "$file line $number has '$value' where a number belongs ([lindex $columns $index])"
            }
        }
        lappend rows $values
    }
    return $rows
}

# device table as a dict
proc ::cocmix::tables::read_device {file} {
    variable deviceColumns
    set columns $deviceColumns
    set every {}
    for {set index 0} {$index < [llength $columns]} {incr index} {
        lappend every $index
    }
    set curves [dict create]
    foreach values [::cocmix::tables::read_rows $file device $columns $every] {
        lassign $values length vsb vds
        set key [list [expr {double($length)}] [expr {double($vsb)}] [expr {double($vds)}]]
        dict lappend curves $key [lrange $values 3 end]
    }
    if {[dict size $curves] == 0} {
        error "$file holds no rows"
    }
    set grid [dict create]
    foreach axis {0 1 2} name {l vsb vds} {
        set points {}
        foreach key [dict keys $curves] {
            lappend points [lindex $key $axis]
        }
        dict set grid $name [lsort -real -unique $points]
    }
    return [dict create file $file curves $curves grid $grid \
        fields [lrange $columns 4 end]]
}

# the drain current density and gds/ID are interpolated as logs, because both
# are convex
proc ::cocmix::tables::lookup {table field length vsb vds vgs} {
    set index [lsearch -exact [dict get $table fields] $field]
    if {$index < 0} {
        error "no figure '$field' in [dict get $table file]"
    }
    set logarithmic [expr {$field in {id_w gds_id}}]
    set value [::cocmix::tables::blend $table $index $logarithmic [list $length $vsb $vds] $vgs 0 {}]
    expr {$logarithmic ? exp($value) : $value}
}

# terminal capacitances of a device WIDTH um wide, in F: cgd and cgs between the gate
# and one terminal, cgg, cdd and css from one terminal to all others held still
proc ::cocmix::tables::device_caps {table length vsb vds vgs width} {
    set caps [dict create]
    foreach name {cgg cgs cgd cdd css} {
        dict set caps $name [expr {$width * [::cocmix::tables::lookup $table ${name}_w $length $vsb $vds $vgs]}]
    }
    return $caps
}

proc ::cocmix::tables::blend {table index logarithmic point vgs axis fixed} {
    if {$axis == 3} {
        set curve [dict get $table curves $fixed]
        set xs {}
        set ys {}
        foreach row $curve {
            lappend xs [lindex $row 0]
            set y [lindex $row [expr {$index + 1}]]
            lappend ys [expr {$logarithmic ? log($y) : $y}]
        }
        if {$vgs < [lindex $xs 0] - 1e-9 || $vgs > [lindex $xs end] + 1e-9} {
            error "VGS [format %.6g $vgs] V is past the table [file tail [dict get $table file]] ([lindex $xs 0] to [lindex $xs end] V)"
        }
        set pairs {}
        foreach x $xs y $ys {
            lappend pairs $x $y
        }
        return [::math::interpolate::interp-linear $pairs $vgs]
    }
    set name [lindex {l vsb vds} $axis]
    set points [dict get $table grid $name]
    set value [expr {double([lindex $point $axis])}]
    if {$value < [lindex $points 0] - 1e-9 || $value > [lindex $points end] + 1e-9} {
        set unit [expr {$name eq "l" ? "um" : "V"}]
        error "[string toupper $name] [format %.6g $value] $unit is past the table [file tail [dict get $table file]] ([lindex $points 0] to [lindex $points end] $unit)"
    }

    # lengths are taken only as tabled, because the drain current interpolated
    # between two tabled lengths is off by several percent
    if {$axis == 0 || [llength $points] == 1} {
        foreach grid $points {
            if {abs($grid - $value) < 1e-9} {
                return [::cocmix::tables::blend $table $index $logarithmic $point $vgs \
                    [expr {$axis + 1}] [linsert $fixed end $grid]]
            }
        }
        error "[string toupper $name] $value is not a tabled value in [dict get $table file] ([join $points {, }])"
    }

    set upper 1
    while {$upper < [llength $points] - 1 && [lindex $points $upper] < $value} {
        incr upper
    }
    set low [lindex $points [expr {$upper - 1}]]
    set high [lindex $points $upper]
    set weight [expr {min(1.0, max(0.0, ($value - $low) / ($high - $low)))}]
    set a [::cocmix::tables::blend $table $index $logarithmic $point $vgs [expr {$axis + 1}] [linsert $fixed end $low]]
    set b [::cocmix::tables::blend $table $index $logarithmic $point $vgs [expr {$axis + 1}] [linsert $fixed end $high]]
    expr {$a + $weight * ($b - $a)}
}

proc ::cocmix::tables::vgs_range {table} {
    set curve [lindex [dict values [dict get $table curves]] 0]
    list [lindex $curve 0 0] [lindex $curve end 0]
}

# bisection, monotonic figures only
proc ::cocmix::tables::vgs_for {table field target length vsb vds} {
    set curve [dict get [dict get $table curves] [list [expr {double([lindex [dict get $table grid l] 0])}] [expr {double([lindex [dict get $table grid vsb] 0])}] [expr {double([lindex [dict get $table grid vds] 0])}]]]
    set low [lindex $curve 0 0]
    set high [lindex $curve end 0]
    set atLow [expr {[::cocmix::tables::lookup $table $field $length $vsb $vds $low] - $target}]
    set atHigh [expr {[::cocmix::tables::lookup $table $field $length $vsb $vds $high] - $target}]
    if {$atLow * $atHigh > 0} {
        error "$field [format %.4g $target] is not reached between VGS $low and $high V in [file tail [dict get $table file]]"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set atMiddle [expr {[::cocmix::tables::lookup $table $field $length $vsb $vds $middle] - $target}]
        if {$atMiddle * $atLow > 0} {
            set low $middle
            set atLow $atMiddle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

proc ::cocmix::tables::read_resistors {file} {
    variable resistorColumns
    set table [dict create]
    foreach values [::cocmix::tables::read_rows $file resistor $resistorColumns {1 3 4 5 6 7}] {
        lassign $values resistor width res temp rsh rend clen cend
        dict set table [list $resistor [expr {double($width)}] $res [expr {double($temp)}]] \
            [dict create rsh $rsh rend $rend clen $clen cend $cend]
    }
    return $table
}

proc ::cocmix::tables::resistor {table resistor width res temp} {
    set key [list $resistor [expr {double($width)}] $res [expr {double($temp)}]]
    if {![dict exists $table $key]} {
        error "no resistor table row for $resistor, w = $width um, $res, $temp C"
    }
    dict get $table $key
}
