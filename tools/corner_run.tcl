#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require cocmix

namespace eval ::corner_run {
    # bench and the figure that ends its run
    variable marks {
        conversion gain_db
        lolift m5_margin_mean_open
        headroom sink_margin_trough
        startup supply_slow
        twotone iip3_dbm
        compression p1db_dbm
        ifband bw_mhz
        feedthrough lo_if_dbm
    }
    variable usage "usage: tclsh tools/corner_run.tcl KIT NETLIST BENCH PROCESS RES TEMP VDD FOLDER"
}

# the capacitor corner follows the resistor corner, as in the locked corners
proc ::corner_run::run {root kitName netlist bench process res temp vdd folder} {
    variable marks
    if {![dict exists $marks $bench]} {
        error "bench '$bench' is not one of [join [dict keys $marks] {, }]"
    }
    foreach {name value} [list TEMP $temp VDD $vdd] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    set kit [::cocmix::kit::load $root $kitName]
    ::cocmix::kit::header $kit $process $res $res
    set handle [open [file join $root benches $kitName $bench.sp]]
    set deck [read $handle]
    close $handle
    set output [::cocmix::sim::run_deck $kit $folder $deck $netlist $temp $vdd \
        "[dict get $marks $bench] =" [list $process $res $res]]
    regexp -all -inline -line {^\S+ += +\S+$} $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 8} {
        puts stderr $::corner_run::usage
        exit 2
    }
    if {[catch {::corner_run::run $root {*}$argv} lines]} {
        puts stderr "corner_run: $lines"
        exit 1
    }
    puts [join $lines \n]
}
