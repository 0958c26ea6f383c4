#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval ::rc_core {
    variable usage "usage: tclsh tools/rc_core.tcl ?-corner CORNERS? ?-jobs N? ?-out DIR? ?-extracted FILE? ?-merge NETS? ?-terminals? ?-reduce NETS? ?-exact? ?-quick? ?-klu? ?-short NETS? ?-nocap? ?-against DIR? ?BENCH ...?"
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

# nodes of a device card, and the positions among them that carry its current
proc ::rc_core::terminals {words} {
    set kind [string toupper [string index [lindex $words 0] 0]]
    if {$kind eq "M"} {
        return [list [lrange $words 1 4] {0 2}]
    }
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string match *=* $word]} break
        lappend nodes $word
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    if {[string match -nocase *fet* $model]} {
        return [list $nodes {0 2}]
    }
    return [list $nodes {0 1}]
}

proc ::rc_core::on_net {word net} {
    expr {$word eq $net || [string match ${net}__* $word]}
}

# inverse of a symmetric positive definite matrix, by Gauss-Jordan without pivoting
proc ::rc_core::inverse {matrix} {
    set size [llength $matrix]
    set rows {}
    for {set index 0} {$index < $size} {incr index} {
        set unit [lrepeat $size 0.0]
        lset unit $index 1.0
        lappend rows [concat [lindex $matrix $index] $unit]
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set row [lindex $rows $pivot]
        set scale [lindex $row $pivot]
        if {$scale <= 0} {
            return -code error "singular"
        }
        set row [lmap value $row {expr {$value / $scale}}]
        lset rows $pivot $row
        for {set other 0} {$other < $size} {incr other} {
            if {$other == $pivot} continue
            set factor [lindex $rows $other $pivot]
            if {$factor == 0} continue
            lset rows $other [lmap value [lindex $rows $other] top $row {expr {$value - $factor * $top}}]
        }
    }
    lmap row $rows {lrange $row $size end}
}

# The resistor network of a net becomes a hub: the port, one hub node and a resistor from the hub to every
# piece that carries device current (a MOS source or drain, a resistor end). The pieces under gates, bulks
# and dummies carry no current and join the port. The hub resistor is the mean mutual resistance of those
# pieces to the port, and each piece keeps its exact resistance to the port.
proc ::rc_core::reduce {text net source {form hub}} {
    set all [cards $text]
    set network [dict create]
    set driven [dict create]
    set probes [dict create]
    foreach card $all {
        set words [regexp -all -inline {\S+} $card]
        set kind [string toupper [string index [lindex $words 0] 0]]
        if {$kind eq "R" && [llength $words] >= 3 && [on_net [lindex $words 1] $net] && [on_net [lindex $words 2] $net]} {
            set value [lindex $words 3]
            if {[llength $words] < 4 || ![string is double -strict $value] || $value <= 0} {
                error "$source: garbled card '$card'"
            }
            lassign [lrange $words 1 2] from to
            if {$from ne $to} {
                dict lappend network $from [list $to [expr {1.0 / $value}]]
                dict lappend network $to [list $from [expr {1.0 / $value}]]
            }
        } elseif {$kind in {X M}} {
            lassign [terminals $words] nodes carrying
            set dummy 1
            foreach node $nodes {
                if {![on_net $node $net]} {
                    set dummy 0
                }
            }
            set position 0
            foreach node $nodes {
                if {[on_net $node $net] && $node ne $net} {
                    if {!$dummy && $position in $carrying} {
                        dict set driven $node 1
                    } else {
                        dict set probes $node 1
                    }
                }
                incr position
            }
        } elseif {$kind eq "C"} {
            foreach node [lrange $words 1 2] {
                if {[on_net $node $net] && $node ne $net} {
                    dict set probes $node 1
                }
            }
        }
    }
    if {![dict exists $network $net]} {
        error "$source holds no resistor on the port node $net"
    }
    if {[dict exists $network ${net}__hub] || [dict exists $probes ${net}__hub]} {
        error "$source already holds a node ${net}__hub"
    }
    set pieces [dict keys $driven]
    foreach piece $pieces {
        if {![dict exists $network $piece]} {
            error "$source: $piece carries device current but has no resistor to the rest of $net"
        }
    }
    if {![llength $pieces]} {
        error "$source: no device current enters $net"
    }

    # every node reached from the port, so that the network is known to be joined
    set reached [dict create $net 0]
    set queue [list $net]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach edge [dict get $network $node] {
            set next [lindex $edge 0]
            if {![dict exists $reached $next]} {
                dict set reached $next 0
                lappend queue $next
            }
        }
    }
    foreach piece [lsort [dict keys $network]] {
        if {![dict exists $reached $piece]} {
            error "$source: $piece has no resistor path to the port $net"
        }
    }

    # internal nodes first, the driven pieces last, the port grounded
    set order [lsearch -all -inline -not -exact [lsort [dict keys $network]] $net]
    set internal [lmap node $order {if {[dict exists $driven $node]} continue; set node}]
    set order [concat $internal $pieces]
    set index [dict create]
    set count 0
    foreach node $order {
        dict set index $node $count
        incr count
    }
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    foreach node $order {
        set row [dict get $index $node]
        set total 0.0
        foreach edge [dict get $network $node] {
            lassign $edge next conductance
            set total [expr {$total + $conductance}]
            if {$next ne $net} {
                set column [dict get $index $next]
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $conductance}]
            }
        }
        lset matrix $row $row [expr {[lindex $matrix $row $row] + $total}]
    }

    # eliminating the internal nodes leaves the conductance matrix of the driven pieces
    set first [llength $internal]
    for {set pivot 0} {$pivot < $first} {incr pivot} {
        set row [lindex $matrix $pivot]
        set scale [lindex $row $pivot]
        for {set other [expr {$pivot + 1}]} {$other < $count} {incr other} {
            set factor [lindex $matrix $other $pivot]
            if {$factor == 0} continue
            set factor [expr {$factor / $scale}]
            set updated [lrange [lindex $matrix $other] 0 $pivot]
            foreach value [lrange [lindex $matrix $other] [expr {$pivot + 1}] end] top [lrange $row [expr {$pivot + 1}] end] {
                lappend updated [expr {$value - $factor * $top}]
            }
            lset matrix $other $updated
        }
    }
    set block [lmap row [lrange $matrix $first end] {lrange $row $first end}]
    if {[catch {inverse $block} resistance]} {
        error "$source: the network of $net cannot be solved"
    }

    set size [llength $pieces]
    set mutual 0.0
    if {$size > 1} {
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                if {$row != $column} {
                    set mutual [expr {$mutual + [lindex $resistance $row $column]}]
                }
            }
        }
        set mutual [expr {$mutual / ($size * ($size - 1))}]
    }
    set spread 0.0
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            if {$column != $row} {
                set spread [expr {max($spread, abs([lindex $resistance $row $column] - $mutual))}]
            }
        }
    }

    # the exact form keeps every conductance of the eliminated network between the pieces
    set added {}
    if {$form eq "exact"} {
        for {set row 0} {$row < $size} {incr row} {
            set piece [lindex $pieces $row]
            set toPort [tcl::mathop::+ {*}[lindex $block $row]]
            if {$toPort > 1e-12 * [lindex $block $row $row]} {
                lappend added "Rnet[llength $added] $piece $net [format %.6g [expr {1.0 / $toPort}]]"
            }
            for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
                set between [expr {-[lindex $block $row $column]}]
                if {$between > 1e-12 * [lindex $block $row $row]} {
                    lappend added "Rnet[llength $added] $piece [lindex $pieces $column] [format %.6g [expr {1.0 / $between}]]"
                }
            }
        }
    } else {
        if {$size > 1} {
            lappend added "Rhub0 $net ${net}__hub [format %.6g $mutual]"
        }
        for {set row 0} {$row < $size} {incr row} {
            set piece [lindex $pieces $row]
            set own [expr {[lindex $resistance $row $row] - $mutual}]
            if {$own <= 0} {
                error "$source: $piece lies [format %.4g [lindex $resistance $row $row]] ohm from $net, under the mean mutual resistance of [format %.4g $mutual] ohm, so the hub does not fit"
            }
            lappend added "Rhub[expr {$row + 1}] $piece [expr {$size > 1 ? "${net}__hub" : $net}] [format %.6g $own]"
        }
    }

    set kept {}
    foreach card $all {
        set words [regexp -all -inline {\S+} $card]
        set kind [string toupper [string index [lindex $words 0] 0]]
        if {$kind eq "R" && [llength $words] >= 4 && [on_net [lindex $words 1] $net] && [on_net [lindex $words 2] $net]} {
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            lappend kept {*}$added
        }
        if {$kind in {X M C}} {
            set words [lmap word $words {expr {[dict exists $probes $word] ? $net : $word}}]
            if {$kind eq "C" && [lindex $words 1] eq $net && [lindex $words 2] eq $net} {
                continue
            }
            set card [join $words]
        }
        lappend kept $card
    }
    return [list "[join $kept \n]\n" $size $mutual $spread]
}

# short forms of the compression and two-tone testbenches for the extracted runs
proc ::rc_core::cut {text from to bench} {
    set start [string first $from $text]
    set stop [string first $to $text [expr {$start + 1}]]
    if {$start < 0 || $stop < 0} {
        error "the $bench testbench has no '[lindex [split $from \n] 0]' ahead of '[lindex [split [string trim $to] \n] 0]'"
    }
    list [string range $text 0 [expr {$start - 1}]] [string range $text $start [expr {$stop - 1}]] [string range $text $stop end]
}

proc ::rc_core::quick_deck {bench text} {
    set lines [split $text \n]
    set title "[lindex $lines 0], short form of tools/rc_core.tcl -quick"
    set text [join [lrange $lines 1 end] \n]
    switch -- $bench {
        compression {
            # the steps start at -6 dBm on the long form's grid, so the bracket and the bisection are its own
            lassign [cut $text "while (bracketed < 0.5)" "\n* bisection of the bracket" $bench] head loop tail
            set again [join [lmap line [split [string trimright $loop] \n] {string cat "    " $line}] \n]
            set text "${head}let level = -9\n$loop\n* a first step already 1 dB down is run again from -27 dBm, as in the long form\nif (bracketed > 0.5) & (lo_level < -29.5)\n    let bracketed = 0\n    let level = -30\n$again\nend\n$tail"
        }
        twotone {
            # the run 5 dB up only gives slopes and a second intercept, which no row reads
            lassign [cut $text "* -25 dBm a tone, 5 dB above" "\n* the worse of the two intercepts" $bench] head - tail
            set text "${head}print pin_dbm fund_lower_dbm fund_upper_dbm im3_lower_dbm im3_upper_dbm floor_lower_dbm floor_upper_dbm\nprint iip3_lower_dbm iip3_upper_dbm floor_margin_db\n$tail"
            lassign [cut $text "if complete < 0.5\n    echo \"twotone: iip3_plus5_dbm void" "\n.endc" $bench] head - tail
            set text "[string trimright $head \n]$tail"
        }
        default {
            return "$title\n$text"
        }
    }
    return "$title\n$text"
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

# the sparse solver goes into the run's own configuration, never into the committed one
proc ::rc_core::klu {configText} {
    if {[regexp -line {^\[spice\]} $configText]} {
        error "the configuration has a \[spice\] table already"
    }
    return "[string trimright $configText \n]\n\n\[spice\]\noptions = \"klu\"\n"
}

proc ::rc_core::run {root options benches} {
    if {[dict get $options exact] && ![llength [dict get $options reduce]]} {
        error "-exact needs -reduce NETS"
    }
    set out [dict get $options out]
    set config [file join $root signoff mixer_sky130.toml]
    set schematic [file join $root design sky130A gilbert_mixer.spice]
    lassign [configs [read_text $config configuration] mixer_sky130_rc [file join $out gilbert_mixer.spice]] \
        extractConfig simConfig
    write_text [file join $root $out extract.toml] $extractConfig
    if {[dict get $options quick]} {
        foreach bench {compression twotone} {
            set deck [file join $out benches $bench.sp]
            write_text [file join $root $deck] [quick_deck $bench [read_text [file join $root benches sky130A $bench.sp] testbench]]
            set named [string map [list "benches/sky130A/$bench.sp" $deck] $simConfig]
            if {$named eq $simConfig} {
                error "the configuration names no deck benches/sky130A/$bench.sp"
            }
            set simConfig $named
        }
    }
    if {[dict get $options klu]} {
        set simConfig [klu $simConfig]
    }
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
    foreach net [dict get $options reduce] {
        if {$net in $merge} {
            error "$net cannot be both merged and reduced"
        }
        set before [regexp -all -line {^R} $core]
        lassign [reduce $core $net $extracted [expr {[dict get $options exact] ? "exact" : "hub"}]] core pieces mutual spread
        write_text [file join $root $out gilbert_core.reduced.spice] $core
        puts [format "rc_core: %s reduced to %s, %d resistors down to %d, %d pieces under device current, %.4g ohm shared, mutual resistances within %.3g ohm of it" \
            $net [expr {[dict get $options exact] ? "its exact network between the pieces" : "a hub"}] \
            $before [regexp -all -line {^R} $core] $pieces $mutual $spread]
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
    set options [dict create corner tt jobs 2 out build/rc extracted "" merge {} terminals 0 reduce {} exact 0 quick 0 klu 0 short {} nocap 0 \
        against "" tolerance 0.1]
    set benches {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            -corner - -jobs - -out - -extracted - -merge - -reduce - -short - -against {
                if {$index + 1 >= [llength $argv]} {
                    puts stderr $::rc_core::usage
                    exit 2
                }
                set value [lindex $argv [incr index]]
                dict set options [string range $word 1 end] \
                    [expr {$word in {-short -merge -reduce} ? [split $value ,] : $value}]
            }
            -nocap - -terminals - -quick - -klu - -exact {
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
