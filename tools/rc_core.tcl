#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval ::rc_core {
    variable usage "usage: tclsh tools/rc_core.tcl ?-corner CORNERS? ?-jobs N? ?-out DIR? ?-extracted FILE? ?-merge NETS? ?-terminals? ?-short NETS? ?-nocap? ?-against DIR? ?BENCH ...?"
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

proc ::rc_core::is_number {word} {
    regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(meg|[tgkmunpf])?$} $word
}

# every piece of a merged net (NET and NET__*) becomes NET, and what then joins a node to itself goes.
# With terminals, the pieces under the first three terminals of a device stay, each with its own
# resistors to the rest of the net.
proc ::rc_core::merge {text nets source {terminals 0}} {
    set found [dict create]
    set held [dict create]
    set all [cards $text]
    if {$terminals} {
        foreach card $all {
            set words [regexp -all -inline {\S+} $card]
            if {[string toupper [string index [lindex $words 0] 0]] in {X M}} {
                foreach word [lrange $words 1 3] {
                    if {[net_of $word] in $nets && [string match *__* $word]} {
                        dict set held $word 1
                    }
                }
            }
        }
    }
    set kept {}
    foreach card $all {
        set words [regexp -all -inline {\S+} $card]
        set kind [string toupper [string index [lindex $words 0] 0]]
        if {$kind ni {R C X M}} {
            lappend kept $card
            continue
        }
        if {$kind in {R C}} {
            if {[llength $words] < 4 || ![is_number [lindex $words 3]]
                    || [string match *=* [lindex $words 1]] || [string match *=* [lindex $words 2]]} {
                error "$source: garbled card '$card'"
            }
            set last 2
        } else {
            set last [expr {[llength $words] - 1}]
        }
        for {set index 1} {$index <= $last} {incr index} {
            set word [lindex $words $index]
            set net [net_of $word]
            if {$net in $nets && ($word eq $net || [string match ${net}__* $word])} {
                dict incr found $net
                if {![dict exists $held $word]} {
                    lset words $index $net
                }
            }
        }
        if {$kind in {R C} && [lindex $words 1] eq [lindex $words 2] && [lindex $words 1] in $nets} {
            continue
        }
        lappend kept [join $words]
    }
    foreach net $nets {
        if {![dict exists $found $net]} {
            error "$source holds no piece of net $net"
        }
    }
    return "[join $kept \n]\n"
}

# row figures of two runs from their values.csv: dB and dBm by difference, other units by ratio in dB
proc ::rc_core::figures {text source} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$source is not a values.csv"
    }
    set figures [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        lassign $fields row where value unit
        if {[llength $fields] != 5
                || ![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$source: garbled line '$line'"
        }
        if {[dict exists $figures "$row at $where"]} {
            error "$source: $row at $where is given twice"
        }
        dict set figures "$row at $where" [list $value $unit]
    }
    return $figures
}

proc ::rc_core::compare {reference candidate tolerance} {
    set report {}
    set worst 0.0
    dict for {key entry} $reference {
        if {![dict exists $candidate $key]} {
            error "$key is missing from the compared run"
        }
        lassign $entry value unit
        set other [lindex [dict get $candidate $key] 0]
        if {$unit in {dB dBm}} {
            set difference [expr {$other - $value}]
        } elseif {$value > 0 && $other > 0} {
            set difference [expr {20 * log10($other / $value)}]
        } else {
            error "$key: $value and $other $unit have no ratio"
        }
        lappend report [format "%s: %.4g against %.4g %s, %+.3f dB" $key $other $value $unit $difference]
        set worst [expr {max($worst, abs($difference))}]
    }
    if {$worst > $tolerance} {
        error "[join $report \n]\nfigures differ by up to [format %.3f $worst] dB, more than $tolerance dB"
    }
    return $report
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
    set core [read_text [file join $root $extracted] "extracted netlist"]
    set merge [dict get $options merge]
    if {[llength $merge]} {
        set before [regexp -all -line {^R} $core]
        set core [merge $core $merge $extracted [dict get $options terminals]]
        write_text [file join $root $out gilbert_core.merged.spice] $core
        puts "rc_core: [join $merge ,] merged, $before resistors down to [regexp -all -line {^R} $core]"
    }
    set text [splice [read_text $schematic schematic] $core gilbert_core [dict get $options short] [dict get $options nocap]]
    write_text [file join $root $out gilbert_mixer.spice] $text

    # a missed row makes signoff exit 1, so every bench still runs and the exit comes last
    cd $root
    set missed {}
    foreach bench $benches {
        set start [clock milliseconds]
        if {[catch {exec signoff sim [file join $out mixer_sky130_rc.toml] $bench --corner [dict get $options corner] \
                --schematic -j [dict get $options jobs] --out [file join $out $bench] >@ stdout 2>@ stderr}]} {
            lappend missed $bench
        }
        puts [format "rc_core: %s took %.1f s" $bench [expr {([clock milliseconds] - $start) / 1000.0}]]
    }

    set against [dict get $options against]
    if {$against ne ""} {
        foreach bench $benches {
            set theirs [file join $root $against $bench spec values.csv]
            set ours [file join $root $out $bench spec values.csv]
            foreach line [compare [figures [read_text $theirs figures] $theirs] \
                    [figures [read_text $ours figures] $ours] [dict get $options tolerance]] {
                puts "rc_core: $line"
            }
        }
    }
    if {[llength $missed]} {
        error "signoff sim exited with an error or a missed row on [join $missed {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create corner tt jobs 2 out build/rc extracted "" merge {} terminals 0 short {} nocap 0 \
        against "" tolerance 0.1]
    set benches {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            -corner - -jobs - -out - -extracted - -merge - -short - -against {
                if {$index + 1 >= [llength $argv]} {
                    puts stderr $::rc_core::usage
                    exit 2
                }
                set value [lindex $argv [incr index]]
                dict set options [string range $word 1 end] \
                    [expr {$word in {-short -merge} ? [split $value ,] : $value}]
            }
            -nocap - -terminals {
                dict set options [string range $word 1 end] 1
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
