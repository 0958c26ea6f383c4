proc cocmixFrom {folder args} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec tclsh [file join $::root bin cocmix] {*}$args 2>@1} output options]
    } finally {
        cd $here
    }
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [regsub {\nchild process exited abnormally$} $output {}]
}

proc scratchFolder {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

test cli-command-1 {an unknown command is named in the message and exits 2} -body {
    lassign [cocmixFrom $::root frobnicate specs/sky130A.tcl] status output
    list $status [string match "*'frobnicate' is not a command*" $output]
} -result {2 1}

test cli-command-2 {no command at all prints the usage with every option and exits 2} -body {
    lassign [cocmixFrom $::root] status output
    list $status [expr {[string first {cocmix netlist SPEC [-out FILE]} $output] >= 0}] \
        [expr {[string first {cocmix tables KIT [-out DIR] [-jobs N]} $output] >= 0}]
} -result {2 1 1}

test cli-help-1 {cocmix help prints the usage and exits 0} -body {
    lassign [cocmixFrom $::root help] status output
    list $status [string match "usage: cocmix spec SPEC*cocmix COMMAND -help" $output]
} -result {0 1}

# command, argument, refusal
set ::commandCases {
    spec    specs/sky130A.tcl tests/cases/spec_nokit.tcl
    size    specs/sky130A.tcl tests/cases/spec_nokit.tcl
    netlist specs/sky130A.tcl tests/cases/spec_nokit.tcl
    benches specs/sky130A.tcl tests/cases/spec_nokit.tcl
    sim     specs/sky130A.tcl tests/cases/spec_nokit.tcl
    tables  sky130A           nokit
}

foreach {command good refused} $::commandCases {
    test cli-help-$command "cocmix $command -help prints its usage and exits 0" -body {
        lassign [cocmixFrom $::root $command -help] status output
        list $status [string match "usage: cocmix $command *" $output]
    } -result {0 1}

    test cli-option-$command "an unknown option of cocmix $command is named and exits 2" -body {
        lassign [cocmixFrom $::root $command $good -foo 1] status output
        list $status [string match "cocmix $command: unknown option \"-foo\"\nusage: cocmix $command *" $output]
    } -result {2 1}

    test cli-missing-$command "cocmix $command without its first argument exits 2" -body {
        lassign [cocmixFrom $::root $command] status output
        list $status [string match "cocmix $command: the * is missing\nusage: cocmix $command *" $output]
    } -result {2 1}

    test cli-refusal-$command "a refusal of cocmix $command exits 1" -body {
        lassign [cocmixFrom $::root $command $refused] status output
        list $status [string match "cocmix: *nokit*" $output]
    } -result {1 1}
}

test cli-option-2 {a bad option value is a usage error} -body {
    list [lindex [cocmixFrom $::root benches specs/sky130A.tcl -step_ps -1] 0] \
        [lindex [cocmixFrom $::root tables sky130A -jobs many] 0]
} -result {2 2}

test cli-option-3 {-jobs 0, -jobs -1 and -step_ps 3 are usage errors, named with their value} -body {
    lmap arguments {{tables sky130A -jobs 0} {tables sky130A -jobs -1} {benches specs/sky130A.tcl -step_ps 3}} {
        lassign [cocmixFrom $::root {*}$arguments] status output
        list $status [string match "*[lrange $arguments end-1 end]*usage: *" [string map {' {}} $output]]
    }
} -result {{2 1} {2 1} {2 1}}

test cli-option-4 {an option may come before the spec} -body {
    set folder [scratchFolder option_first]
    lassign [cocmixFrom $::root benches -out $folder [file join $::root specs sky130A.tcl]] status output
    list $status [file exists [file join $folder conversion.sp]]
} -result {0 1}

test cli-option-5 {an option without its value is named} -body {
    cocmixFrom $::root benches specs/sky130A.tcl -step_ps
} -result {2 {cocmix benches: option -step_ps needs a value
usage: cocmix benches SPEC [-out DIR] [-step_ps PS]}}

test cli-help-2 {cocmix help COMMAND prints that command's usage and options} -body {
    lassign [cocmixFrom $::root help benches] status output
    list $status [string match "usage: cocmix benches SPEC*-step_ps *" $output] [string match "*cocmix sim*" $output]
} -result {0 1 0}

test cli-tables-1 {tables names its folder inside the project} -body {
    lassign [cocmixFrom $::root tables sky130A -out build/tests/tables_sky130A -jobs 4] status output
    list $status [string match "* tables for sky130A in build/tests/tables_sky130A, *" $output]
} -result {0 1}

test cli-syntax-1 {a spec with a Tcl error gives the line} -body {
    lassign [cocmixFrom $::root spec tests/cases/spec_syntax_error.tcl] status output
    list $status [string match "*fails when sourced at line 5: missing operand*" $output]
} -result {1 1}

test cli-pdk-root-1 {without PDK_ROOT every command stops with one message} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        lassign [cocmixFrom $::root spec specs/sky130A.tcl] status output
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list $status $output
} -result {1 {cocmix: PDK_ROOT is not set, so no kit can be found}}

test cli-pdk-root-2 {make layout without PDK_ROOT stops with the same message before Magic starts} -body {
    set gds [file join $::root build sky130A gilbert_core.gds]
    set before [expr {[file exists $gds] ? [file mtime $gds] : 0}]
    set status [catch {exec env -u PDK_ROOT make -C $::root layout 2>@1} output]
    set after [expr {[file exists $gds] ? [file mtime $gds] : 0}]
    list $status [string match "*cocmix: PDK_ROOT is not set, so no kit can be found*" $output] \
        [string match "*magic*" $output] [expr {$after == $before}]
} -result {1 1 0 1}

test cli-folder-1 {netlist and benches run from another folder write the same titles} -body {
    set folder [scratchFolder elsewhere]
    cocmixFrom $folder netlist [file join $::root specs sky130A.tcl] -out netlist.spice
    cocmixFrom $folder benches [file join $::root specs sky130A.tcl] -out benches
    set committed [open [file join $::root design sky130A gilbert_mixer.spice]]
    set written [open [file join $folder netlist.spice]]
    set same [expr {[read $committed] eq [read $written]}]
    close $committed
    close $written
    set title [gets [set handle [open [file join $folder benches conversion.sp]]]]
    close $handle
    list $same [string match "*from specs/sky130A.tcl" $title]
} -result {1 1}

test cli-folder-2 {sim runs from another folder} -body {
    lassign [cocmixFrom [scratchFolder elsewhere_sim] sim [file join $::root specs sky130A.tcl]] status output
    puts $output
    list $status [regexp -line {^gain_db\s+predicted} $output] [regexp -line {^regions\s+worst margin} $output]
} -result {0 1 1}

test cli-command-3 {no command at all is named as the error before the usage} -body {
    lassign [cocmixFrom $::root] status output
    list $status [lindex [split $output \n] 0]
} -result {2 {cocmix: no command given}}

test cli-command-4 {the unknown-command message lists help with the commands} -body {
    lassign [cocmixFrom $::root frobnicate] status output
    list $status [lindex [split $output \n] 0]
} -result {2 {cocmix: 'frobnicate' is not a command; the commands are spec, size, netlist, benches, sim, sweep, tables and help}}

# a pipe whose reader has gone, as after head
proc cocmixClosed {args} {
    lassign [chan pipe] read write
    close $read
    set errors [file join $::root build tests closed_pipe.err]
    set status [catch {exec tclsh [file join $::root bin cocmix] {*}$args >@ $write 2> $errors} message options]
    close $write
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set handle [open $errors]
    set text [read $handle]
    close $handle
    list $status $text
}

test cli-pipe-1 {output into a closed pipe stops quietly with status 141} -body {
    list [cocmixClosed help] [cocmixClosed spec specs/sky130A.tcl] [cocmixClosed benches -help]
} -result {{141 {}} {141 {}} {141 {}}}

test cli-pipe-2 {a refusal into a closed pipe still names the refusal} -body {
    lassign [cocmixClosed spec tests/cases/spec_nokit.tcl] status text
    list $status [string match "cocmix: *nokit*" $text]
} -result {1 1}

# -out into the committed tree

proc committedDigests {} {
    lmap path {design/sky130A/gilbert_mixer.spice benches/sky130A/conversion.sp benches/sky130A/ifband.sp} {
        ::sha2::sha256 -hex -filename [file join $::root $path]
    }
}

set ::trialCase tests/cases/spec_trial_level.tcl

test cli-out-1 {a trial netlist into design/ is refused and the committed netlist stays} -body {
    set before [committedDigests]
    lassign [cocmixFrom $::root netlist $::trialCase -out design/sky130A/gilbert_mixer.spice] status output
    list $status [string match "cocmix: tests/cases/spec_trial_level.tcl is a trial spec, so -out design/sky130A/gilbert_mixer.spice is refused*" $output] \
        [expr {[committedDigests] eq $before}]
} -result {1 1 1}

test cli-out-6 {a netlist -out that names a folder is refused and writes nothing} -body {
    set folder [scratchFolder out_folder]
    lassign [cocmixFrom $::root netlist $::trialCase -out $folder] status output
    list $status [string match "*-out * is a folder: the netlist needs a file name*" $output] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

test cli-out-7 {a trial netlist over the shipped sizes is refused and the sizes stay} -body {
    set sizes [file join $::root build sky130A sizes.tcl]
    set before [file mtime $sizes]
    lassign [cocmixFrom $::root netlist $::trialCase -out build/sky130A/sizes.tcl] status output
    list $status [string match "*-out build/sky130A/sizes.tcl is refused*" $output] [expr {[file mtime $sizes] == $before}]
} -result {1 1 1}

test cli-out-2 {trial benches into benches/KIT are refused and the committed decks stay} -body {
    set before [committedDigests]
    lassign [cocmixFrom $::root benches $::trialCase -out benches/sky130A] status output
    list $status [string match "*-out benches/sky130A is refused*" $output] [expr {[committedDigests] eq $before}]
} -result {1 1 1}

test cli-out-3 {a committed folder reached through .. from build/ or from another folder is refused} -body {
    set folder [scratchFolder out_elsewhere]
    set before [committedDigests]
    set results [list \
        [lindex [cocmixFrom $::root netlist $::trialCase -out build/tests/../../design/sky130A/gilbert_mixer.spice] 0] \
        [lindex [cocmixFrom $folder benches [file join $::root $::trialCase] -out ../../../benches/sky130A] 0] \
        [lindex [cocmixFrom $::root benches $::trialCase -out tests/cases] 0] \
        [lindex [cocmixFrom $::root benches $::trialCase -out doc/trial] 0]]
    list $results [expr {[committedDigests] eq $before}] [file exists [file join $::root doc trial]]
} -result {{1 1 1 1} 1 0}

test cli-out-4 {the shipped spec writes its own committed files, and no other committed path} -body {
    set before [committedDigests]
    set results [list \
        [lindex [cocmixFrom $::root netlist specs/sky130A.tcl -out design/sky130A/gilbert_mixer.spice] 0] \
        [lindex [cocmixFrom $::root benches specs/sky130A.tcl -out benches/sky130A] 0] \
        [lindex [cocmixFrom $::root netlist specs/sky130A.tcl -out design/ihp-sg13g2/gilbert_mixer.spice] 0] \
        [lindex [cocmixFrom $::root benches specs/sky130A.tcl -out tests/cases] 0]]
    list $results [expr {[committedDigests] eq $before}]
} -result {{0 0 1 1} 1}

test cli-out-5 {a trial spec writes under build/ and outside the project} -body {
    exec tclsh [file join $::root bin cocmix] size [file join $::root $::trialCase] 2>@1
    close [file tempfile outside cocmix_out.spice]
    file delete $outside
    try {
        set results [list \
            [lindex [cocmixFrom $::root netlist $::trialCase -out build/tests/trial_out.spice] 0] \
            [lindex [cocmixFrom $::root netlist $::trialCase -out $outside] 0] \
            [file exists $outside]]
    } finally {
        file delete $outside
    }
    return $results
} -result {0 0 1}
