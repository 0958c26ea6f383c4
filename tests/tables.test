proc directOp {kitName length vsb vds vgs} {
    set kit [::cocmix::kit::load $::root $kitName]
    set nmos [dict get $kit nmos]
    set op [dict get $nmos op]
    set folder [file join $::root build tests direct_$kitName]
    set line [string map [list {{w}} [dict get $nmos width] {{l}} $length] [dict get $nmos line]]
    set deck [list "direct operating point" [::cocmix::kit::header $kit tt typ typ] \
        ".option temp=27" "vg g 0 $vgs" "vd d 0 $vds" "vb b 0 [expr {-$vsb}]" $line \
        ".control" "op"]
    set names {}
    dict for {field parameters} [dict get $nmos fields] {
        set terms {}
        foreach parameter $parameters {
            lappend terms "$op\[$parameter\]"
        }
        lappend deck "let direct_$field = [join $terms { + }]"
        lappend names direct_$field
    }
    lappend deck "print [join $names { }]" ".endc" ".end"
    ::cocmix::tables::write_run $kit $folder [join $deck \n]
    set ::env(PDK_ROOT) [::cocmix::kit::pdk_root]
    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    set values [::cocmix::figures::parse_print $output $names]
    set id [dict get $values direct_id]
    set gm [dict get $values direct_gm]
    dict create id_w [expr {$id / [dict get $nmos width]}] gm_id [expr {$gm / $id}] \
        gds_id [expr {[dict get $values direct_gds] / $id}] \
        ft_hz [expr {$gm / (2 * acos(-1) * [dict get $values direct_cgg])}] \
        vdsat [dict get $values direct_vdsat] vth [dict get $values direct_vth]
}

# direct operating points
foreach {kitName length vsb vds vgs} {
    sky130A 0.3 0.3 0.6 1.025
    ihp-sg13g2 0.15 0.3 0.45 0.725
} {
    set kit [::cocmix::kit::load $::root $kitName]
    ::cocmix::tables::ensure $kit {{tt 27}}
    set table [::cocmix::tables::read_device [::cocmix::tables::device_file $kit tt 27]]
    set direct [directOp $kitName $length $vsb $vds $vgs]
    foreach field {id_w gm_id gds_id ft_hz vdsat vth} {
        test tables-direct-$kitName-$field "interpolated $field off the grid agrees with a direct operating point within 2 %" -body {
            set interpolated [::cocmix::tables::lookup $table $field $length $vsb $vds $vgs]
            puts "$kitName L $length VSB $vsb VDS $vds VGS $vgs $field: table $interpolated, direct [dict get $direct $field]"
            ::cocmix::figures::within_percent $interpolated [dict get $direct $field] 2
        } -result 1
    }
}

# Terminal capacitances of one device in the kit's netlist form, each terminal
# driven in an .ac run of its own at 10 MHz.
proc directCaps {kitName length vsb vds vgs width fingers} {
    set kit [::cocmix::kit::load $::root $kitName]
    set folder [file join $::root build tests direct_caps_$kitName]
    set line [string map [list {{name}} xdirect {{a}} d {{b}} g {{c}} s {{d}} b \
        {{w}} $width {{l}} $length {{nf}} $fingers] [dict get $kit netlist nmos]]
    set deck [list "direct terminal capacitances" [::cocmix::kit::header $kit tt typ typ] \
        ".option temp=27" "vg g 0 dc $vgs ac 0" "vd d 0 dc $vds ac 0" "vs s 0 dc 0 ac 0" \
        "vb b 0 [expr {-$vsb}]" $line ".control" "let omega = 2*pi*1e7"]
    foreach {driven names} {
        vg {{direct_cgg -imag(vg#branch)}}
        vd {{direct_cgd imag(vg#branch)} {direct_cdd -imag(vd#branch)}}
        vs {{direct_cgs imag(vg#branch)} {direct_css -imag(vs#branch)}}
    } {
        lappend deck "alter $driven acmag = 1" "ac lin 1 1e7 1e7"
        foreach pair $names {
            lassign $pair name current
            lappend deck "let $name = $current/omega" "print $name"
        }
        lappend deck "alter $driven acmag = 0"
    }
    lappend deck ".endc" ".end"
    ::cocmix::tables::write_run $kit $folder [join $deck \n]
    set ::env(PDK_ROOT) [::cocmix::kit::pdk_root]
    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    set values [::cocmix::figures::parse_print $output {direct_cgg direct_cgs direct_cgd direct_cdd direct_css}]
    set caps [dict create]
    dict for {name value} $values {
        dict set caps [string range $name 7 end] $value
    }
    return $caps
}

# the quad switch of each shipped netlist near its quiescent point, off the grid
foreach {kitName length vsb vds vgs width fingers} {
    sky130A 0.15 0.1 1.05 0.76 49.44 12
    ihp-sg13g2 0.13 0.1 0.55 0.52 70.08 12
} {
    set kit [::cocmix::kit::load $::root $kitName]
    set table [::cocmix::tables::read_device [::cocmix::tables::device_file $kit tt 27]]
    set direct [directCaps $kitName $length $vsb $vds $vgs $width $fingers]
    set tabled [::cocmix::tables::device_caps $table $length $vsb $vds $vgs $width]
    foreach name {cgg cgs cgd cdd css} {
        test tables-caps-$kitName-$name "$name of a $width/$length um device from the table agrees with a direct .ac within 5 %" -body {
            puts "$kitName W $width L $length VSB $vsb VDS $vds VGS $vgs $name: table [dict get $tabled $name], direct [dict get $direct $name]"
            ::cocmix::figures::within_percent [dict get $tabled $name] [dict get $direct $name] 5
        } -result 1
    }

    test tables-caps-$kitName-past "a direct cgd that the table's lies 5.1 % under fails the same comparison" -body {
        ::cocmix::figures::within_percent [dict get $tabled cgd] [expr {[dict get $tabled cgd] / (1 - 0.051)}] 5
    } -result 0

    test tables-caps-$kitName-inside "a direct cgd that the table's lies 4.9 % under passes it" -body {
        ::cocmix::figures::within_percent [dict get $tabled cgd] [expr {[dict get $tabled cgd] / (1 - 0.049)}] 5
    } -result 1

    test tables-caps-$kitName-double "twice the table's cdd fails the same comparison" -body {
        ::cocmix::figures::within_percent [expr {2 * [dict get $tabled cdd]}] [dict get $direct cdd] 5
    } -result 0

    # Cgg holds Cgd and Cgs, so it is the largest of the three
    test tables-caps-$kitName-order "Cgg of the table exceeds Cgs and Cgd, and every figure is positive" -body {
        list [expr {[dict get $tabled cgg] > [dict get $tabled cgs] && [dict get $tabled cgg] > [dict get $tabled cgd]}] \
            [expr {min([dict get $tabled cgs], [dict get $tabled cgd], [dict get $tabled cdd], [dict get $tabled css]) > 0}]
    } -result {1 1}
}

test tables-caps-width {the capacitances scale with the width} -body {
    set table [::cocmix::tables::read_device [::cocmix::tables::device_file [::cocmix::kit::load $::root sky130A] tt 27]]
    set one [::cocmix::tables::device_caps $table 0.15 0.1 1.05 0.76 1.0]
    set ten [::cocmix::tables::device_caps $table 0.15 0.1 1.05 0.76 10.0]
    lmap name {cgg cgs cgd cdd css} {::cocmix::figures::within_percent [dict get $ten $name] [expr {10 * [dict get $one $name]}] 1e-9}
} -result {1 1 1 1 1}

# sheet resistance
foreach {kitName resistor width kitSheet} {
    ihp-sg13g2 rsil 1 7.0
    sky130A sky130_fd_pr__res_high_po 2.85 325.0
} {
    set file [::cocmix::tables::resistor_file [::cocmix::kit::load $::root $kitName]]
    test tables-sheet-$resistor "typical sheet resistance of $resistor is the kit's $kitSheet ohm within 5 %" -body {
        set rsh [dict get [::cocmix::tables::resistor [::cocmix::tables::read_resistors $file] \
            $resistor $width typ 27] rsh]
        ::cocmix::figures::within_percent $rsh $kitSheet 5
    } -result 1

    test tables-sheet-$resistor-double "twice the kit's sheet resistance fails the same comparison" -body {
        set rsh [dict get [::cocmix::tables::resistor [::cocmix::tables::read_resistors $file] \
            $resistor $width typ 27] rsh]
        ::cocmix::figures::within_percent $rsh [expr {2 * $kitSheet}] 5
    } -result 0
}

# The end capacitance of a load segment as the shipped netlist writes it, driven at
# one end with the other grounded, against C = clen L + cend from the table.
foreach {kitName resistor width length line} {
    sky130A sky130_fd_pr__res_high_po 2.85 6.11 "xload a 0 0 sky130_fd_pr__res_high_po_2p85 l=6.11"
    ihp-sg13g2 rsil 1 58.35 "xload a 0 0 rsil w=1u l=58.35u"
} {
    set kit [::cocmix::kit::load $::root $kitName]
    set folder [file join $::root build tests direct_load_$kitName]
    set deck [list "load segment capacitance" [::cocmix::kit::header $kit tt typ typ] ".option temp=27" \
        "va a 0 dc 1 ac 1" $line ".control" "ac lin 1 1e7 1e7" \
        "let direct_cap = -imag(va#branch)/(2*pi*1e7)" "print direct_cap" ".endc" ".end"]
    ::cocmix::tables::write_run $kit $folder [join $deck \n]
    set ::env(PDK_ROOT) [::cocmix::kit::pdk_root]
    set direct [dict get [::cocmix::figures::parse_print [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"] direct_cap] direct_cap]
    set row [::cocmix::tables::resistor [::cocmix::tables::read_resistors [::cocmix::tables::resistor_file $kit]] \
        $resistor $width typ 27]
    set tabled [expr {[dict get $row clen] * $length + [dict get $row cend]}]

    test tables-load-cap-$resistor "end capacitance of a $width x $length um $resistor from the table agrees with a direct .ac within 2 %" -body {
        puts "$resistor $width x $length um: table $tabled F, direct $direct F"
        ::cocmix::figures::within_percent $tabled $direct 2
    } -result 1

    test tables-load-cap-$resistor-double "twice the tabled capacitance fails the same comparison" -body {
        ::cocmix::figures::within_percent [expr {2 * $tabled}] $direct 2
    } -result 0
}

# cut and edited case tables
test tables-read-good {a well-formed case table is read} -body {
    set table [::cocmix::tables::read_device [file join $::root tests cases table_good.tsv]]
    ::cocmix::figures::within_percent [::cocmix::tables::lookup $table id_w 0.15 0 0.05 0.3] 5.8619e-11 1e-6
} -result 1

foreach {case message} {
    table_garbled.tsv "*has 'abc' where a number belongs (id_w)*"
    table_garbled_cap.tsv "*line 5 has '2.504e-16e' where a number belongs (cgd_w)*"
    table_missing_column.tsv "*has columns*, so it has no ft_hz"
    table_without_caps.tsv "*so it has no cgg_w, cgs_w, cgd_w, cdd_w, css_w"
    table_short_row.tsv "*has 14 fields, not 15*"
    table_no_generator.tsv "*does not start with its generator line*"
    table_absent.tsv "*is missing*"
} {
    test tables-refuse-$case "a bad table ($case) is refused" -body {
        ::cocmix::tables::read_device [file join $::root tests cases $case]
    } -returnCodes error -match glob -result $message
}

foreach {case message} {
    resistors_without_caps.tsv "*so it has no clen_f_um, cend_f"
    resistors_garbled_cap.tsv "*line 5 has '-' where a number belongs (cend_f)*"
} {
    test tables-refuse-$case "a bad resistor table ($case) is refused" -body {
        ::cocmix::tables::read_resistors [file join $::root tests cases $case]
    } -returnCodes error -match glob -result $message
}

# table edges
set table [::cocmix::tables::read_device [::cocmix::tables::device_file [::cocmix::kit::load $::root sky130A] tt 27]]

test tables-past-1 {a VGS just past the top of the table is refused} -body {
    ::cocmix::tables::lookup $table id_w 0.3 0 0.5 1.8001
} -returnCodes error -match glob -result "*VGS 1.8001 V is past the table nmos_tt_27.tsv (0.2 to 1.8 V)*"

test tables-past-2 {a VGS at the top of the table is read} -body {
    expr {[::cocmix::tables::lookup $table id_w 0.3 0 0.5 1.8] > 0}
} -result 1

test tables-past-3 {a VSB just past 0.8 V is refused} -body {
    ::cocmix::tables::lookup $table id_w 0.3 0.8001 0.5 1.0
} -returnCodes error -match glob -result "*VSB 0.8001 V is past the table nmos_tt_27.tsv (0.0 to 0.8 V)*"

test tables-past-4 {a length under the shortest tabled one is refused} -body {
    ::cocmix::tables::lookup $table id_w 0.149 0 0.5 1.0
} -returnCodes error -match glob -result "*L 0.149 um is past the table nmos_tt_27.tsv (0.15 to 1.0 um)*"

test tables-past-5 {a length between two tabled ones is refused} -body {
    ::cocmix::tables::lookup $table id_w 0.4 0 0.5 1.0
} -returnCodes error -match glob -result "*L 0.4 is not a tabled value*"

# VGS search
test tables-vgs-1 {the VGS found for a current density gives that density back} -body {
    set target [expr {3.5e-3 / 192}]
    set vgs [::cocmix::tables::vgs_for $table id_w $target 0.15 0.5 1.2]
    ::cocmix::figures::within_percent [::cocmix::tables::lookup $table id_w 0.15 0.5 1.2 $vgs] $target 0.01
} -result 1

test tables-vgs-2 {a density beyond the table's VGS range is refused} -body {
    ::cocmix::tables::vgs_for $table id_w 1.0 0.15 0 1.2
} -returnCodes error -match glob -result "*is not reached*"

test tables-vgs-3 {a higher current needs a higher VGS, in both orders of asking} -body {
    set low [::cocmix::tables::vgs_for $table id_w 1e-5 0.15 0 1.2]
    set high [::cocmix::tables::vgs_for $table id_w 2e-5 0.15 0 1.2]
    list [expr {$high > $low}] [expr {[::cocmix::tables::vgs_for $table id_w 2e-5 0.15 0 1.2] == $high}]
} -result {1 1}

test tables-pdk-root-1 {with PDK_ROOT unset no kit is found} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set status [catch {::cocmix::kit::load $::root sky130A} message]
    set ::env(PDK_ROOT) $saved
    list $status $message
} -result {1 {PDK_ROOT is not set, so no kit can be found}}

test tables-temp-1 {temperatures name their tables with m for minus and p for a point} -body {
    lmap temp {-40 125 27 -55 27.5 150.0} {::cocmix::tables::temp_name $temp}
} -result {m40 125 27 m55 27p5 150}

test tables-temp-2 {a temperature that is not a number is refused} -body {
    ::cocmix::tables::temp_name hot
} -returnCodes error -match glob -result "*temperature 'hot' is not a number*"

test tables-ensure-1 {a missing table is built before it is read, and a present one is kept} -body {
    set kit [::cocmix::kit::load $::root sky130A]
    set path [::cocmix::tables::device_file $kit ff 125]
    file delete -force $path
    set keep [::cocmix::tables::device_file $kit tt 27]
    set before [file mtime $keep]
    after 1100
    ::cocmix::tables::ensure $kit {{tt 27} {ff 125}}
    set table [::cocmix::tables::read_device $path]
    list [file exists $path] [expr {[file mtime $keep] == $before}] \
        [expr {[::cocmix::tables::lookup $table id_w 0.15 0 0.5 1.0] > 0}]
} -output "*building the tables nmos_ff_125.tsv of sky130A*" -match glob -result {1 1 1}
