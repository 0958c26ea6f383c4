set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require cocmix

proc overdriveBias {table length vds overdrive} {
    set vgs [expr {0.5 + $overdrive}]
    for {set step 0} {$step < 20} {incr step} {
        set vgs [expr {$overdrive + [::cocmix::tables::lookup $table vth $length 0 $vds $vgs]}]
    }
    list $vgs [::cocmix::tables::lookup $table vth $length 0 $vds $vgs] \
        [::cocmix::tables::lookup $table vdsat $length 0 $vds $vgs]
}

# figures for doc/tables.rst
foreach {kit viLength viVds followerVds} {sky130A 0.3 0.15 1.4 ihp-sg13g2 0.13 0.08 0.9} {
    set kitData [::cocmix::kit::load $root $kit]
    ::cocmix::tables::ensure $kitData {{tt 27} {ss -40}}
    foreach {corner process temp} {tt tt 27 ss_cold_low ss -40} {
        set table [::cocmix::tables::read_device [::cocmix::tables::device_file $kitData $process $temp]]
        lassign [overdriveBias $table $viLength $viVds 0.3] vgs vth vdsat
        puts [format "%-10s %-11s V-I L %.2f um, VDS %.2f V, VGS-VT 0.3 V: VGS %.3f V, VT %.3f V, VDSAT %.3f V" \
            $kit $corner $viLength $viVds $vgs $vth $vdsat]
        foreach vsb {0 0.5} {
            set vgsFollower [::cocmix::tables::vgs_for $table id_w [expr {3.5e-3 / 192}] 0.15 $vsb $followerVds]
            puts [format "%-10s %-11s follower 192/0.15 um at 3.5 mA, VDS %.1f V, VSB %.1f V: VGS %.3f V" \
                $kit $corner $followerVds $vsb $vgsFollower]
        }
    }
}
