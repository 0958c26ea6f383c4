namespace eval ::cocmix::kit {}

# kits/NAME/kit.tcl and its PDK
proc ::cocmix::kit::load {root name} {
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        error "kit '$name' is not a kit name"
    }
    set file [file join $root kits $name kit.tcl]
    if {![file exists $file]} {
        error "kit '$name' is not on this machine (no kits/$name/kit.tcl)"
    }
    set kit [apply [list {} [list source $file]]]
    foreach key {pdk limits header nmos resistors} {
        if {![dict exists $kit $key]} {
            error "kits/$name/kit.tcl has no key '$key'"
        }
    }
    set pdkDir [file join [::cocmix::kit::pdk_root] [dict get $kit pdk]]
    if {![file isdirectory $pdkDir]} {
        error "kit '$name' is not on this machine (no $pdkDir)"
    }
    dict set kit name $name
    dict set kit root $root
    return $kit
}

proc ::cocmix::kit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so no kit can be found"
    }
    return $::env(PDK_ROOT)
}

# corner tables of the limits
proc ::cocmix::kit::corners {kit} {
    set file [file join [dict get $kit root] [dict get $kit limits]]
    if {![file exists $file]} {
        error "limits file [dict get $kit limits] is missing"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set corners {}
    set current {}
    set inCorner 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inCorner} {
                lappend corners $current
            }
            set inCorner [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inCorner || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "unreadable corner line in [dict get $kit limits]: '$line'"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$inCorner} {
        lappend corners $current
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner in [dict get $kit limits] has no $key"
            }
        }
    }
    if {[llength $corners] == 0} {
        error "no corner in [dict get $kit limits]"
    }
    return $corners
}

# model lines of one corner
proc ::cocmix::kit::header {kit process res cap} {
    set map [list {$PDK_ROOT} [::cocmix::kit::pdk_root]]
    set header [dict get $kit header]
    foreach {key value} [list process $process res $res cap $cap] {
        set names [dict get $header $key]
        if {![dict exists $names $value]} {
            error "kit [dict get $kit name] has no $key corner '$value'"
        }
        lappend map "{$key}" [dict get $names $value]
    }
    string map $map [dict get $header lines]
}
