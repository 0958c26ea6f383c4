package require cmdline
package require sha256

namespace eval ::cocmix::spec {
    # keys and their inner keys
    variable keys {
        kit {}
        supply {nominal tolerance}
        temperatures {min max}
        rf_hz {}
        lo_hz {}
        if_hz {}
        rf_dbm {}
        lo_dbm {}
        limits {}
    }

    # physical ranges
    variable ranges {
        {supply nominal}   V   0.5  5     closed
        {supply tolerance} {}  0    0.3   closed
        {temperatures min} C   -55  175   closed
        {temperatures max} C   -55  175   closed
        rf_hz              Hz  0    100e9 open
        lo_hz              Hz  0    100e9 open
        if_hz              Hz  0    100e9 open
        rf_dbm             dBm -120 10    closed
        lo_dbm             dBm -40  20    closed
    }

    variable limitKeys {min max unit stretch samples}

    # rows that set bench levels
    variable benchBounds {
        p1db "the top level of the compression testbench and the RF level of the headroom testbench"
        conversion_gain "the gain under which the IF bandwidth testbenches void their figure"
    }

    variable ifTolerance 1.0

    # name-only file subcommands
    variable nameCommands {dirname join tail rootname extension split normalize}

    # committed output of the shipped spec, per command
    variable ownOutputs {
        netlist design/KIT/gilbert_mixer.spice
        benches benches/KIT
    }
}

proc ::cocmix::spec::main {root arguments} {
    lassign [::cocmix::spec::arguments $arguments {} "cocmix spec SPEC"] path
    puts [::cocmix::spec::show [::cocmix::spec::load $root $path]]
}

proc ::cocmix::spec::load {root path} {
    set file [file normalize $path]
    if {![file isfile $file]} {
        error "$path: no such spec file"
    }
    set spec [::cocmix::spec::evaluate $path $file]
    if {[catch {dict size $spec} size] || $size == 0} {
        error "$path: the spec does not return a dict"
    }
    if {[catch {::cocmix::spec::check $root $spec} message]} {
        error "$path: $message"
    }
    return $spec
}

# the safe interpreter's dict create refuses a key given twice, which the real
# one would keep silently
proc ::cocmix::spec::evaluate {path file} {
    set interp [interp create -safe]
    try {
        interp alias $interp source {} ::cocmix::spec::nested $interp
        interp alias $interp file {} ::cocmix::spec::file_name
        interp alias $interp exit {} ::cocmix::spec::no_exit
        interp alias $interp ::tcl::dict::strict_create {} ::cocmix::spec::strict_create
        interp eval $interp {
            namespace ensemble configure ::dict -map \
                [dict replace [namespace ensemble configure ::dict -map] create ::tcl::dict::strict_create]
        }
        set status [catch {interp invokehidden $interp source $file} spec options]
    } finally {
        interp delete $interp
    }
    if {$status == 1} {
        error "$path: the spec fails when sourced[::cocmix::spec::where $file $options]: $spec"
    }
    if {$status != 0} {
        error "$path: the spec ends with a [lindex {ok error return break continue} $status] outside a loop"
    }
    return $spec
}

proc ::cocmix::spec::nested {interp path} {
    interp invokehidden $interp source $path
}

proc ::cocmix::spec::file_name {subcommand args} {
    variable nameCommands
    if {$subcommand ni $nameCommands} {
        error "a spec may use file only on names ([join $nameCommands {, }]), not file $subcommand"
    }
    file $subcommand {*}$args
}

proc ::cocmix::spec::no_exit {args} {
    error "a spec may not call exit"
}

proc ::cocmix::spec::strict_create {args} {
    if {[llength $args] % 2} {
        return -code error -errorcode [list COCMIX SPEC KEY [lindex $args end]] \
            "key '[lindex $args end]' has no value"
    }
    set seen {}
    foreach {key value} $args {
        if {$key in $seen} {
            return -code error -errorcode [list COCMIX SPEC KEY $key] "key '$key' is given twice"
        }
        lappend seen $key
    }
    dict create {*}$args
}

# a failing command is reported at its first line, so the key named by the
# error is looked for in the lines that the command spans
proc ::cocmix::spec::where {file options} {
    if {![regexp {\(file "([^"]*)" line (\d+)\)} [dict get $options -errorinfo] -> source line]} {
        return ""
    }
    set code [dict get $options -errorcode]
    if {[lrange $code 0 2] eq {COCMIX SPEC KEY} && ![catch {open $source} handle]} {
        set lines [split [read $handle] \n]
        close $handle
        set key [lindex $code 3]
        set text ""
        for {set index [expr {$line - 1}]} {$index < [llength $lines]} {incr index} {
            append text [lindex $lines $index] \n
            if {[regexp "(^|\\s)[regsub -all {\W} $key {\\&}](\\s|\$)" [lindex $lines $index]]} {
                set found [expr {$index + 1}]
            }
            if {[info complete $text]} {
                break
            }
        }
        if {[info exists found]} {
            set line $found
        }
    }
    if {[file normalize $source] ne $file} {
        return " at line $line of $source"
    }
    return " at line $line"
}

proc ::cocmix::spec::check {root spec} {
    variable keys

    # spec keys
    ::cocmix::spec::require_keys $spec {} [dict keys $keys]
    dict for {key inner} $keys {
        if {[llength $inner]} {
            ::cocmix::spec::require_keys [dict get $spec $key] $key $inner
        }
    }

    # kit on this machine
    if {[catch {::cocmix::kit::load $root [dict get $spec kit]} kit]} {
        error "key 'kit': $kit"
    }

    ::cocmix::spec::check_ranges $spec
    ::cocmix::spec::check_supply $kit $spec
    ::cocmix::spec::check_limits [dict get $spec limits] [::cocmix::kit::rows $kit] [dict get $kit limits]

    # testbench refusals
    ::cocmix::benches::decks $kit $spec ""
    return $spec
}

proc ::cocmix::spec::check_ranges {spec} {
    variable ranges
    variable ifTolerance
    foreach {key unit low high ends} $ranges {
        set value [dict get $spec {*}$key]
        if {![::cocmix::figures::finite $value]} {
            error "key '$key' is not a number: '$value'"
        }
        if {$ends eq "open"} {
            if {$value <= $low || $value >= $high} {
                error "key '$key' is [::cocmix::spec::quantity $value $unit],\
                    it must be above $low and below [::cocmix::spec::quantity $high $unit]"
            }
        } elseif {$value < $low || $value > $high} {
            error "key '$key' is [::cocmix::spec::quantity $value $unit],\
                it must be from $low to [::cocmix::spec::quantity $high $unit]"
        }
    }

    set coldest [dict get $spec temperatures min]
    set hottest [dict get $spec temperatures max]
    if {$coldest >= $hottest} {
        error "key 'temperatures' has min $coldest C, which is not below max $hottest C"
    }

    set rfHz [dict get $spec rf_hz]
    set loHz [dict get $spec lo_hz]
    set ifHz [dict get $spec if_hz]
    if {abs($ifHz - ($rfHz - $loHz)) > $ifTolerance} {
        error "key 'if_hz' is [format %.10g $ifHz] Hz, but rf_hz - lo_hz is [format %.10g [expr {$rfHz - $loHz}]] Hz"
    }
}

# high supply against rating
proc ::cocmix::spec::check_supply {kit spec} {
    set nominal [dict get $spec supply nominal]
    set tolerance [dict get $spec supply tolerance]
    set high [expr {$nominal * (1 + $tolerance)}]
    if {![dict exists $kit supply_rating volts] || ![dict exists $kit supply_rating source]} {
        error "kits/[dict get $kit name]/kit.tcl gives no supply_rating with its volts and source"
    }
    set rating [dict get $kit supply_rating volts]
    set locked [tcl::mathfunc::max {*}[lmap corner [::cocmix::kit::corners $kit] {dict get $corner vdd}]]
    set allowed [expr {max($rating, $locked)}]
    if {$high > $allowed + 1e-9} {
        set reason "the core devices are rated for $rating V ([dict get $kit supply_rating source])"
        if {$locked > $rating} {
            append reason " and the locked corners reach $locked V"
        }
        error "key 'supply nominal' is $nominal V, so the high supply (tolerance $tolerance) is\
            [format %.4g $high] V, above [format %.4g $allowed] V: $reason"
    }
}

# dict with unique keys
proc ::cocmix::spec::pairs {value where} {
    if {[catch {dict size $value} size] || $size == 0} {
        return 0
    }
    if {[llength $value] != 2 * $size} {
        set seen {}
        foreach {key inner} $value {
            if {$key in $seen} {
                error "key '[string trim "$where $key"]' is given twice"
            }
            lappend seen $key
        }
    }
    return 1
}

proc ::cocmix::spec::require_keys {value parent wanted} {
    set where [expr {$parent eq "" ? "the spec" : "key '$parent'"}]
    if {![::cocmix::spec::pairs $value $parent]} {
        error "$where is not a dict of [join $wanted {, }]"
    }
    foreach key [dict keys $value] {
        if {$key ni $wanted} {
            error "key '[string trim "$parent $key"]' is not a spec key"
        }
    }
    foreach key $wanted {
        if {![dict exists $value $key]} {
            error "key '[string trim "$parent $key"]' is missing"
        }
    }
}

proc ::cocmix::spec::check_limits {limits rows file} {
    variable limitKeys
    variable benchBounds
    if {![::cocmix::spec::pairs $limits limits]} {
        error "key 'limits' holds no limit row"
    }
    dict for {name row} $limits {
        set key "limits $name"
        if {![dict exists $rows $name]} {
            error "key 'limits' has a row '$name', which is not a row of the specification\
                ($file has [join [dict keys $rows] {, }])"
        }
        if {![::cocmix::spec::pairs $row $key]} {
            error "key '$key' is not a dict of [join $limitKeys {, }]"
        }
        foreach field [dict keys $row] {
            if {$field ni $limitKeys} {
                error "key '$key $field' is not a limit key"
            }
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "key '$key' has neither min nor max"
        }
        foreach bound {min max} {
            if {[dict exists $row $bound]
                    && ![::cocmix::figures::finite [dict get $row $bound]]} {
                error "key '$key $bound' is not a number: '[dict get $row $bound]'"
            }
        }
        if {[dict exists $row min] && [dict exists $row max]
                && [dict get $row min] > [dict get $row max]} {
            error "key '$key' has min [dict get $row min] above max [dict get $row max]"
        }
        if {![dict exists $row unit] || [dict get $row unit] eq ""} {
            error "key '$key unit' is missing"
        }
        set unit [dict get $rows $name unit]
        if {[dict get $row unit] ne $unit} {
            error "key '$key unit' is '[dict get $row unit]', but the row $name is in $unit"
        }
        if {[dict exists $row stretch] && ![string is boolean -strict [dict get $row stretch]]} {
            error "key '$key stretch' is not true or false: '[dict get $row stretch]'"
        }
        if {[dict exists $row samples]} {
            set samples [dict get $row samples]
            if {![string is integer -strict $samples] || $samples < 1} {
                error "key '$key samples' is not a positive whole number: '$samples'"
            }
        }
    }
    foreach name [dict keys $rows] {
        if {![dict exists $limits $name]} {
            error "key 'limits $name' is missing"
        }
    }
    dict for {name use} $benchBounds {
        if {![dict exists $limits $name min]} {
            error "key 'limits $name min' is missing, and it sets $use"
        }
    }
}

# leading name and options
proc ::cocmix::spec::arguments {arguments options usage} {
    set help [::cocmix::spec::help $options $usage]
    set parsed [dict create]
    set wanted {help}
    foreach option $options {
        lassign $option key default
        dict set parsed [string map {.arg ""} $key] $default
        lappend wanted $key
    }
    set names {}
    while {[llength $arguments]} {
        set found [::cmdline::getopt arguments $wanted option value]
        if {$found == 1} {
            if {$option eq "help"} {
                return -code error -errorcode {COCMIX HELP} $help
            }
            dict set parsed $option $value
        } elseif {$found < 0} {
            if {[regexp {^Option "(\S+)" requires an argument} $value -> missing]} {
                ::cocmix::spec::usage "option -$missing needs a value" $usage
            }
            ::cocmix::spec::usage [string map {"Illegal option" "unknown option"} $value] $usage
        } else {
            if {[lindex $arguments 0] eq "--"} {
                set arguments [lrange $arguments 1 end]
            }
            lappend names [lindex $arguments 0]
            set arguments [lrange $arguments 1 end]
        }
    }
    if {![llength $names]} {
        ::cocmix::spec::usage "the [lindex $usage 2] is missing" $usage
    }
    if {[llength $names] > 1} {
        ::cocmix::spec::usage "unexpected argument '[lindex $names 1]'" $usage
    }
    list [lindex $names 0] $parsed
}

proc ::cocmix::spec::help {options usage} {
    set lines [list "usage: $usage"]
    foreach option $options {
        lassign $option key default description
        lappend lines [format "    %-10s %s" -[string map {.arg ""} $key] $description]
    }
    join $lines \n
}

proc ::cocmix::spec::usage {message usage} {
    return -code error -errorcode [list COCMIX USAGE $usage] $message
}

# spec, path and kit
proc ::cocmix::spec::load_with_kit {root path} {
    set spec [::cocmix::spec::load $root $path]
    list $spec [::cocmix::spec::relative $root $path] [::cocmix::kit::load $root [dict get $spec kit]]
}

# paths are made relative to the project so that a title line does not depend
# on the folder a command runs from
proc ::cocmix::spec::relative {root path} {
    set file [file normalize $path]
    set prefix [file normalize $root]/
    if {[string first $prefix $file] == 0} {
        return [string range $file [string length $prefix] end]
    }
    return $file
}

# a trial spec writes under build/KIT/NAME so that it never overwrites what
# sign-off judges
proc ::cocmix::spec::shipped {kit name} {
    expr {$name eq "specs/[dict get $kit name].tcl"}
}

# A trial folder is keyed by the digest of the spec's path, because two trials
# of one file name in two folders, or a trial named sweep, would otherwise share
# a folder. The shipped spec's sweep keeps build/KIT/sweep/.
proc ::cocmix::spec::home {kit name} {
    set folder [file join [dict get $kit root] build [dict get $kit name]]
    if {[::cocmix::spec::shipped $kit $name]} {
        return $folder
    }
    set key [string range [::sha2::sha256 -hex $name] 0 11]
    file join $folder [file rootname [file tail $name]]-$key
}

proc ::cocmix::spec::differences {kit spec} {
    set path [file join [dict get $kit root] specs [dict get $kit name].tcl]
    if {[catch {::cocmix::spec::load [dict get $kit root] $path} shipped]} {
        return {}
    }
    set ours [::cocmix::spec::flat $spec]
    set theirs [::cocmix::spec::flat $shipped]
    set found {}
    dict for {key value} $ours {
        if {![dict exists $theirs $key]} {
            lappend found "'$key' = $value (not in the shipped spec)"
        } elseif {$value ne [dict get $theirs $key]
                && !([string is double -strict $value] && [string is double -strict [dict get $theirs $key]]
                     && $value == [dict get $theirs $key])} {
            lappend found "'$key' = $value (shipped [dict get $theirs $key])"
        }
    }
    dict for {key value} $theirs {
        if {![dict exists $ours $key]} {
            lappend found "'$key' missing (shipped $value)"
        }
    }
    return $found
}

proc ::cocmix::spec::flat {spec} {
    variable keys
    set flat [dict create]
    dict for {key inner} $keys {
        if {$key eq "limits"} {
            dict for {name row} [dict get $spec limits] {
                dict for {field value} $row {
                    dict set flat "limits $name $field" $value
                }
            }
        } elseif {[llength $inner]} {
            foreach name $inner {
                dict set flat "$key $name" [dict get $spec $key $name]
            }
        } else {
            dict set flat $key [dict get $spec $key]
        }
    }
    return $flat
}

# sha256 of the printed spec
proc ::cocmix::spec::digest {spec} {
    ::sha2::sha256 -hex [::cocmix::spec::show $spec]
}

proc ::cocmix::spec::quantity {value unit} {
    string trim "$value $unit"
}

# line per key or row
proc ::cocmix::spec::show {spec} {
    set lines {}
    dict for {key value} $spec {
        if {$key ne "limits"} {
            lappend lines [list $key $value]
            continue
        }
        lappend lines "limits \{"
        dict for {name row} $value {
            lappend lines "    [list $name [list {*}$row]]"
        }
        lappend lines "\}"
    }
    join $lines \n
}

# -out inside the committed tree
# Outside build/ only the shipped spec writes in the project, and only its own
# committed file, so that a trial run cannot replace what sign-off judges.
proc ::cocmix::spec::guard_out {root command arguments} {
    variable ownOutputs
    if {![dict exists $ownOutputs $command]} {
        return
    }
    set options {{out.arg ""} {step_ps.arg ""}}

    # usage errors and refused specs are left to the command itself
    if {[catch {::cocmix::spec::arguments $arguments $options "cocmix $command"} parsed]} {
        return
    }
    lassign $parsed path values
    set out [dict get $values out]
    if {$out eq "" || [catch {::cocmix::spec::load_with_kit $root $path} loaded]} {
        return
    }
    lassign $loaded spec name kit
    set target [file normalize $out]
    set project [file normalize $root]
    set shown [::cocmix::spec::relative $root $target]

    # the netlist is one file, and the sizes and tables belong to their own commands
    if {$command eq "netlist" && ([file isdirectory $target] || [string index $out end] eq "/")} {
        error "-out $shown is a folder: the netlist needs a file name"
    }
    if {[string first $project/build/ $target/] == 0
            && ([file tail $target] eq "sizes.tcl" || [string first $project/build/tables/ $target/] == 0)} {
        error "-out $shown is refused: build/KIT/sizes.tcl and build/tables/ are written by cocmix size and cocmix tables only"
    }

    if {[string first $project/ $target/] != 0 || [string first $project/build/ $target/] == 0} {
        return
    }
    set own [file join $project [string map [list KIT [dict get $kit name]] [dict get $ownOutputs $command]]]
    if {![::cocmix::spec::shipped $kit $name]} {
        error "$name is a trial spec, so -out $shown is refused: it lies in the project outside build/,\
            where the committed files are"
    }
    if {$target ne $own} {
        error "-out $shown is refused: inside the project $name writes outside build/ only\
            [::cocmix::spec::relative $root $own]"
    }
}
