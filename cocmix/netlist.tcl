namespace eval ::cocmix::netlist {
    # instance, kind, pins and role
    variable topology {
        gilbert_core {
            ports {IFCP IFCN LOP LON RFP RFN VDD VSS}
            groups {
                quad {
                    XM1 nmos {IFCP LOP TP VSS} quad
                    XM2 nmos {IFCN LON TP VSS} quad
                    XM3 nmos {IFCP LON TN VSS} quad
                    XM4 nmos {IFCN LOP TN VSS} quad
                }
                {V-I pair, triode} {
                    XM5 nmos {TP RFP VSS VSS} vi
                    XM6 nmos {TN RFN VSS VSS} vi
                }
                {IF loads} {
                    XRD1 load {VDD IFCP} load
                    XRD2 load {VDD IFCN} load
                }
            }
        }
        gilbert_mixer {
            ports {VDD VSS RFP RFN LOP LON IFP IFN}
            groups {
                core {
                    XCORE cell {IFCP IFCN LOP LON RFP RFN VDD VSS gilbert_core} core
                }
                {followers and sinks} {
                    XM7 nmos {VDD IFCP IFP VSS} follower
                    XM8 nmos {VDD IFCN IFN VSS} follower
                    XM10 nmos {IFP NB VSS VSS} sink
                    XM11 nmos {IFN NB VSS VSS} sink
                    XM9 nmos {NB NB VSS VSS} sink_mirror
                }
                {reference, I = VGS(MR1)/RREF} {
                    XMP1 pmos {PG PG VDD VDD} mirror
                    XMP2 pmos {RA PG VDD VDD} mirror
                    XMR2 nmos {PG RA RB VSS} reference
                    XMR1 nmos {RA RB VSS VSS} reference
                    XRREF bias {RB VSS} reference
                    XCC mim {RA VSS} compensation
                }
                start-up {
                    XMS2 pmos_long {SU VSS VDD VDD} startup
                    XMS3 nmos {SU NB VSS VSS} startup
                    XMS1 nmos {PG SU RB VSS} startup
                }
                {mirror outputs, unit devices} {
                    XMP3 pmos {NB PG VDD VDD} mirror
                    XMP4 pmos {VBRF PG VDD VDD} mirror
                    XMP5 pmos {VBLO PG VDD VDD} mirror
                }
                {replica A, diode copy of M5} {
                    XM12 nmos {VBRF VBRF VSS VSS} replica_vi_diode
                }
                {replica B, switch copy on a V-I copy} {
                    XM13 nmos {VBLO VBLO RS VSS} replica_switch
                    XM14 nmos {RS VBRF VSS VSS} replica_vi
                }
                {bias resistors} {
                    XRB1 bias {VBRF RFP} bias
                    XRB2 bias {VBRF RFN} bias
                    XRB3 bias {VBLO LOP} bias
                    XRB4 bias {VBLO LON} bias
                }
                {LO termination} {
                    XRT poly {LOP LON} termination
                }
                {supply decoupling, MOS gates behind a damping resistor} {
                    XRCD poly {VDD DCP} damping
                    XCD nmos {VSS DCP VSS VSS} decoupling
                }
                {bias decoupling} {
                    XCB1 mim {VBRF VSS} decoupling
                    XCB2 mim {VBLO VSS} decoupling
                }
            }
        }
    }
}

# every device, repeats expanded
proc ::cocmix::netlist::devices {sizes} {
    variable topology
    set devices {}
    dict for {cell body} $topology {
        dict for {group members} [dict get $body groups] {
            foreach {name kind pins role} $members {
                if {$kind eq "cell"} {
                    continue
                }
                foreach instance [::cocmix::netlist::instances $sizes $name] {
                    lappend devices [dict create name $instance base $name cell $cell \
                        kind $kind pins $pins role $role]
                }
            }
        }
    }
    return $devices
}

# a count is written as NAMEA, NAMEB ... and never as m=, which ngspice can drop
proc ::cocmix::netlist::instances {sizes name} {
    if {![dict exists $sizes $name]} {
        error "the sizes have no entry for $name"
    }
    set count [expr {[dict exists $sizes $name count] ? [dict get $sizes $name count] : 1}]
    if {![string is integer -strict $count] || $count < 1} {
        error "$name has a count of '$count'"
    }
    if {$count == 1} {
        return [list $name]
    }
    if {$count > 26} {
        error "$name has a count of $count, more than the letters A to Z"
    }
    set names {}
    foreach letter [lrange {A B C D E F G H I J K L M N O P Q R S T U V W X Y Z} 0 [expr {$count - 1}]] {
        lappend names $name$letter
    }
    return $names
}

proc ::cocmix::netlist::line {kit kind name pins parameters} {
    set templates [dict get $kit netlist]
    if {![dict exists $templates $kind]} {
        error "kit [dict get $kit name] has no netlist line for a $kind"
    }
    set map [list {{name}} $name]
    foreach pin $pins letter {a b c d} {
        if {$pin ne ""} {
            lappend map "{$letter}" $pin
        }
    }
    dict for {key value} $parameters {
        if {$key eq "count"} {
            continue
        }
        lappend map "{$key}" $value
        if {$key eq "w"} {
            lappend map {{wname}} [string map {. p} [format %.2f $value]]
        }
    }
    set text [string map $map [dict get $templates $kind]]
    if {[regexp {\{[a-z]+\}} $text field]} {
        error "$name: no value for $field in '[dict get $templates $kind]'"
    }
    return $text
}

proc ::cocmix::netlist::text {kit sizes name} {
    variable topology
    set sizesFile [::cocmix::spec::relative [dict get $kit root] [::cocmix::size::path $kit $name]]
    set lines [list "* generated by cocmix netlist (cocmix/netlist.tcl) from $name and $sizesFile"]
    dict for {cell body} $topology {
        lappend lines "" ".subckt $cell [join [dict get $body ports] { }]"
        dict for {group members} [dict get $body groups] {
            lappend lines "* $group"
            foreach {name kind pins role} $members {
                if {$kind eq "cell"} {
                    lappend lines "$name [join $pins { }]"
                    continue
                }
                foreach instance [::cocmix::netlist::instances $sizes $name] {
                    lappend lines [::cocmix::netlist::line $kit $kind $instance $pins [dict get $sizes $name]]
                }
            }
        }
        lappend lines ".ends $cell"
    }
    join $lines \n
}

proc ::cocmix::netlist::write {kit sizes name path} {
    set text [::cocmix::netlist::text $kit $sizes $name]
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle $text
    close $handle
    file rename -force $path.new $path
    return $path
}

proc ::cocmix::netlist::main {root arguments} {
    set usage "cocmix netlist SPEC \[-out FILE\]"
    set options {
        {out.arg "" "netlist file (design/KIT/gilbert_mixer.spice for the shipped spec, else build/KIT/NAME/gilbert_mixer.spice)"}
    }
    lassign [::cocmix::spec::arguments $arguments $options $usage] specFile parsed
    array set option $parsed
    lassign [::cocmix::spec::load_with_kit $root $specFile] spec name kit
    set sized [::cocmix::size::read $kit $spec $name]
    set path $option(out)
    if {$path eq "" && [::cocmix::spec::shipped $kit $name]} {
        set path [file join $root design [dict get $kit name] gilbert_mixer.spice]
    } elseif {$path eq ""} {
        set path [file join [::cocmix::spec::home $kit $name] gilbert_mixer.spice]
    }
    ::cocmix::netlist::write $kit [dict get $sized sizes] $name $path
    puts "netlist of [dict get $kit name] in [::cocmix::spec::relative $root $path]"
}
