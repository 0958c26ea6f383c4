namespace eval ::cocmix::feedthrough {
    variable count 30
}

# worst-sample target in dBm
proc ::cocmix::feedthrough::target {kit} {
    if {![dict exists $kit targets lo_feedthrough]} {
        error "kits/[dict get $kit name]/kit.tcl sets no own target for lo_feedthrough"
    }
    dict get $kit targets lo_feedthrough
}

# values.csv by sample
proc ::cocmix::feedthrough::samples {text row} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv starts with '[lindex $lines 0]', not its header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "garbled line in values.csv: '$line'"
        }
        lassign $fields name where value
        if {$name ne $row} {
            continue
        }
        if {![regexp {^tt sample ([0-9]+)$} $where -> sample] || ![::cocmix::figures::finite $value]} {
            error "garbled line in values.csv: '$line'"
        }
        if {[dict exists $values $sample]} {
            error "sample $sample of $row is in values.csv twice"
        }
        dict set values $sample $value
    }
    return $values
}

# worst sample against target
proc ::cocmix::feedthrough::judge {values target count} {
    if {[dict size $values] != $count} {
        error "[dict size $values] samples, not $count"
    }
    set worst ""
    dict for {sample value} $values {
        if {$worst eq "" || $value > [dict get $values $worst]} {
            set worst $sample
        }
    }
    set value [dict get $values $worst]
    dict create pass [expr {$value <= $target}] sample $worst value $value margin [expr {$target - $value}]
}
