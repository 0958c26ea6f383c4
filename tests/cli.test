proc cocmixFrom {folder args} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec tclsh [file join $::root bin cocmix] {*}$args 2>@1} output]
    } finally {
        cd $here
    }
    list $status [regsub {\nchild process exited abnormally$} $output {}]
}

proc scratchFolder {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

test cli-command-1 {an unknown command is named in the message} -body {
    lassign [cocmixFrom $::root frobnicate specs/sky130A.tcl] status output
    list $status [string match "*'frobnicate' is not a command*" $output]
} -result {1 1}

test cli-command-2 {no command at all prints the usage with every option} -body {
    lassign [cocmixFrom $::root] status output
    list $status [expr {[string first {cocmix netlist SPEC [-out FILE]} $output] >= 0}] \
        [expr {[string first {cocmix tables KIT [-out DIR] [-jobs N]} $output] >= 0}]
} -result {1 1 1}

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
