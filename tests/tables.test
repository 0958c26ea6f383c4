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

# cut and edited case tables
test tables-read-good {a well-formed case table is read} -body {
    set table [::cocmix::tables::read_device [file join $::root tests cases table_good.tsv]]
    ::cocmix::figures::within_percent [::cocmix::tables::lookup $table id_w 0.15 0 0.05 0.3] 5.8619e-11 1e-6
} -result 1

foreach {case message} {
    table_garbled.tsv "*has 'abc' where a number belongs*"
    table_missing_column.tsv "*has columns*"
    table_short_row.tsv "*has 9 fields, not 10*"
    table_no_generator.tsv "*does not start with its generator line*"
    table_absent.tsv "*is missing*"
} {
    test tables-refuse-$case "a bad table ($case) is refused" -body {
        ::cocmix::tables::read_device [file join $::root tests cases $case]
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
