package require tcltest

set testsDir [file dirname [file normalize [info script]]]
set ::root [file dirname $testsDir]
lappend auto_path $::root
package require cocmix

tcltest::configure -verbose {start pass error} -testdir $testsDir

set ::failedCases {}
proc test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failedCases $name
    }
}

# known misses
set misses {}
set missFile [file join $testsDir misses]
if {[file exists $missFile]} {
    set handle [open $missFile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend misses [lindex $line 0]
    }
    close $handle
}

set pattern [expr {[info exists env(TESTS)] ? $env(TESTS) : "*.test"}]
foreach file [lsort [glob -directory $testsDir $pattern]] {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "error in [file tail $file]: $message"
        lappend ::failedCases "[file tail $file]:load"
    }
}

# tally, listed misses apart
set passed $::tcltest::numTests(Passed)
set listed {}
set failed {}
foreach name $::failedCases {
    if {$name in $misses} {
        lappend listed $name
    } else {
        lappend failed $name
    }
}
foreach name $misses {
    if {$name ni $::failedCases} {
        puts "listed miss now passes or was not run: $name"
    }
}
if {[llength $listed]} {
    puts "listed misses ([llength $listed]): [join $listed {, }]"
}
if {[llength $failed]} {
    puts "failed: [join $failed {, }]"
}
puts "[expr {$passed}] passed, [llength $failed] failed"
exit [expr {[llength $failed] > 0}]
