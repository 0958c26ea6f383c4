proc standinOutput {bench name parameters standin {mayFail 0}} {
    set standin [file join $::root tests cases $standin]
    set folder [file join $::root build tests standin_$name]
    file delete -force $folder
    file mkdir $folder
    set handle [open $bench]
    set lines [split [read $handle] \n]
    close $handle
    set deck [list [lindex $lines 0] ".include $standin"]
    dict for {key value} [dict merge {vdd 1.8} $parameters] {
        lappend deck ".param $key = $value"
    }
    set deck [concat $deck [lrange $lines 1 end]]
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$failed && !$mayFail} {
        error "ngspice failed in $folder: [string range $output end-400 end]"
    }
    return $output
}

proc standinRun {bench name parameters {standin conversion_standin.spice}} {
    ::cocmix::figures::parse_print [standinOutput $bench conversion_$name $parameters $standin] {gain_db supply_ma}
}

# -30 dBm from 100 ohm is sqrt(8 * 100 ohm * 1 uW) = 28.284 mV open-circuit,
# so a differential IF amplitude A gives a gain of 20 log10(2 A / 28.284 mV)
proc handGainDb {amplitude} {
    set sourceAmplitude [expr {sqrt(8 * 100 * 1e-6)}]
    expr {20 * log10(2 * $amplitude / $sourceAmplitude)}
}
