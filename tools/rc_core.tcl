#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval ::rc_core {
    variable usage "usage: tclsh tools/rc_core.tcl ?-corner CORNERS? ?-jobs N? ?-out DIR? ?-extracted FILE? ?-short NETS? ?-nocap? ?BENCH ...?"
}

proc ::rc_core::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ::rc_core::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.partial $path
}

# continuation lines are joined to the card above them
proc ::rc_core::cards {text} {
    set found {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $found]} {
            lset found end "[lindex $found end] [string trim [string range $line 1 end]]"
        } else {
            lappend found $line
        }
    }
    return $found
}

# cards of one subcircuit: {ports first last}, indices into the card list
proc ::rc_core::find_subckt {cards cell source} {
    set first -1
    set index 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        if {$first < 0} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
                set first $index
                set ports [lmap word [lrange $words 2 end] {
                    if {[string match *=* $word]} break
                    set word
                }]
            }
        } elseif {$keyword eq ".subckt"} {
            error "$source: .subckt [lindex $words 1] opens inside $cell"
        } elseif {$keyword eq ".ends"} {
            if {[llength $words] > 1 && [lindex $words 1] ne $cell} {
                error "$source: $cell is closed by .ends [lindex $words 1]"
            }
            return [list $ports $first $index]
        }
        incr index
    }
    if {$first < 0} {
        error "$source holds no subcircuit $cell"
    }
    error "$source: $cell has no .ends"
}

proc ::rc_core::net_of {node} {
    return [lindex [split [string map {__ \x00} $node] \x00] 0]
}

# resistors wholly on the named nets go to 1 mOhm, capacitors to zero with nocap
proc ::rc_core::idealise {cards short nocap} {
    lmap card $cards {
        set words [regexp -all -inline {\S+} $card]
        set kind [string toupper [string index [lindex $words 0] 0]]
        if {$kind eq "R" && [llength $words] >= 4
                && [net_of [lindex $words 1]] in $short && [net_of [lindex $words 2]] in $short} {
            set card [join [lreplace $words 3 3 1m]]
        } elseif {$kind eq "C" && $nocap && [llength $words] >= 4} {
            set card [join [lreplace $words 3 3 0]]
        }
        set card
    }
}

proc ::rc_core::splice {schematicText extractedText cell {short {}} {nocap 0}} {
    set schematic [cards $schematicText]
    set extracted [cards $extractedText]
    lassign [find_subckt $schematic $cell schematic] ports first last
    lassign [find_subckt $extracted $cell extracted] theirs from to
    if {$theirs ne $ports} {
        error "extracted $cell has ports '$theirs', the schematic '$ports'"
    }
    set body [idealise [lrange $extracted $from $to] $short $nocap]
    set spliced [concat [lrange $schematic 0 [expr {$first - 1}]] $body [lrange $schematic [expr {$last + 1}] end]]
    return "[string trimright [join $spliced \n] \n]\n"
}

# the extraction copy keeps the schematic, the simulation copy names the spliced netlist
proc ::rc_core::configs {configText name netlist} {
    set extract [regsub -line {^(name = "gilbert_core")$} $configText "\\1\nparasitics = \"rc\""]
    if {$extract eq $configText} {
        error "the configuration has no \[\[cell\]\] named gilbert_core"
    }
    set simulate [regsub -line {^schematic = ".*"$} $configText "schematic = \"$netlist\""]
    if {$simulate eq $configText} {
        error "the configuration names no schematic"
    }
    list "name = \"${name}_extract\"\n$extract" "name = \"$name\"\n$simulate"
}

proc ::rc_core::run {root options benches} {
    set out [dict get $options out]
    set config [file join $root signoff mixer_sky130.toml]
    set schematic [file join $root design sky130A gilbert_mixer.spice]
    lassign [configs [read_text $config configuration] mixer_sky130_rc [file join $out gilbert_mixer.spice]] \
        extractConfig simConfig
    write_text [file join $root $out extract.toml] $extractConfig
    write_text [file join $root $out mixer_sky130_rc.toml] $simConfig

    set extracted [dict get $options extracted]
    if {$extracted eq ""} {
        cd $root
        exec signoff extract [file join $out extract.toml] gilbert_core >@ stdout 2>@ stderr
        set extracted [file join $out gilbert_core.spice]
        file copy -force [file join $root build extracted gilbert_core.spice] [file join $root $extracted]
    }
    set text [splice [read_text $schematic schematic] [read_text [file join $root $extracted] "extracted netlist"] \
        gilbert_core [dict get $options short] [dict get $options nocap]]
    write_text [file join $root $out gilbert_mixer.spice] $text

    cd $root
    foreach bench $benches {
        set start [clock milliseconds]
        exec signoff sim [file join $out mixer_sky130_rc.toml] $bench --corner [dict get $options corner] \
            --schematic -j [dict get $options jobs] --out [file join $out $bench] >@ stdout 2>@ stderr
        puts [format "rc_core: %s took %.1f s" $bench [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create corner tt jobs 2 out build/rc extracted "" short {} nocap 0]
    set benches {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            -corner - -jobs - -out - -extracted - -short {
                if {$index + 1 >= [llength $argv]} {
                    puts stderr $::rc_core::usage
                    exit 2
                }
                set value [lindex $argv [incr index]]
                dict set options [string range $word 1 end] \
                    [expr {$word eq "-short" ? [split $value ,] : $value}]
            }
            -nocap {
                dict set options nocap 1
            }
            default {
                if {[string index $word 0] eq "-"} {
                    puts stderr $::rc_core::usage
                    exit 2
                }
                lappend benches $word
            }
        }
    }
    if {![llength $benches]} {
        set benches conversion
    }
    if {[catch {::rc_core::run $root $options $benches} message]} {
        puts stderr "rc_core: $message"
        exit 1
    }
}
