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

# [[corner]] or [[spec]] tables
proc ::cocmix::kit::tables {kit kind} {
    set file [file join [dict get $kit root] [dict get $kit limits]]
    if {![file exists $file]} {
        error "limits file [dict get $kit limits] is missing"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set tables {}
    set current {}
    set inside 0
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current {}
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "unreadable $kind line in [dict get $kit limits]: '$line'"
        }
        dict set current $key [string trim $value {"}]
    }
    if {[llength $tables] == 0} {
        error "no $kind in [dict get $kit limits]"
    }
    return $tables
}

proc ::cocmix::kit::corners {kit} {
    set corners [::cocmix::kit::tables $kit corner]
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner in [dict get $kit limits] has no $key"
            }
        }
    }
    return $corners
}

# spec rows by name
proc ::cocmix::kit::rows {kit} {
    set rows [dict create]
    foreach row [::cocmix::kit::tables $kit spec] {
        foreach key {name unit} {
            if {![dict exists $row $key]} {
                error "a spec row in [dict get $kit limits] has no $key"
            }
        }
        dict set rows [dict get $row name] [dict remove $row name figure about]
    }
    return $rows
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
