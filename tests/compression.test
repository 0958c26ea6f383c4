source [file join $::root tests standin.tcl]

set ::compressionBench [file join $::root benches sky130A compression.sp]

proc compressionOutput {name parameters {mayFail 0}} {
    standinOutput $::compressionBench compression_$name $parameters cubic_standin.spice $mayFail
}

proc compressionFigures {name parameters} {
    ::cocmix::figures::parse_print [compressionOutput $name $parameters] {p1db_dbm gain_ref_db expansion_db}
}

# the stand-in's y = x + a3 x^3 + a5 x^5 passes a tone of amplitude A at
# A (1 + 3/4 a3 A^2 + 5/8 a5 A^4), so its gain against the gain at -30 dBm is
# that factor over its value there
proc handGainFactor {dbm a3 a5} {
    set square [expr {8 * 100 * 1e-3 * pow(10, $dbm / 10.0)}]
    expr {1 + 0.75 * $a3 * $square + 0.625 * $a5 * $square * $square}
}

proc handP1dbDbm {a3 a5} {
    set reference [handGainFactor -30 $a3 $a5]
    set target [expr {$reference * pow(10, -1 / 20.0)}]
    set low -30.0
    while {[handGainFactor [expr {$low + 0.01}] $a3 $a5] > $target} {
        set low [expr {$low + 0.01}]
        if {$low > 30} {
            error "no 1 dB point up to 30 dBm"
        }
    }
    set high [expr {$low + 0.01}]
    while {$high - $low > 1e-6} {
        set middle [expr {($low + $high) / 2}]
        if {[handGainFactor $middle $a3 $a5] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

set ::cubic [expr {-1 / 0.6}]
# knee 2 dB lower: the cubic term 10^(2/10) times larger
set ::lowerKnee [expr {$::cubic * pow(10, 0.2)}]
# gain up by 1.5 dB near -7.5 dBm before it falls; the steps see 1.4 dB at -9 dBm
set ::expanding {3.56 -15.13}

test compression-cubic-1 {the cubic stand-in reads its hand 1 dB point within 0.2 dB} -body {
    set ::cubicFigures [compressionFigures cubic [dict create standin_a3 $::cubic]]
    list [format %.2f [handP1dbDbm $::cubic 0]] \
        [::cocmix::figures::within_db [dict get $::cubicFigures p1db_dbm] [handP1dbDbm $::cubic 0] 0.2]
} -result {-9.60 1}

test compression-cubic-2 {a knee 2 dB lower reads 2 dB lower within 0.2 dB} -body {
    set lower [compressionFigures lower_knee [dict create standin_a3 $::lowerKnee]]
    list [format %.1f [expr {[handP1dbDbm $::cubic 0] - [handP1dbDbm $::lowerKnee 0]}]] \
        [::cocmix::figures::within_db [expr {[dict get $::cubicFigures p1db_dbm] - [dict get $lower p1db_dbm]}] 2 0.2]
} -result {2.0 1}

test compression-expansion-1 {gain that first rises 1.5 dB is read at its 1 dB fall, not its 1 dB rise} -body {
    lassign $::expanding a3 a5
    set figures [compressionFigures expansion [dict create standin_a3 $a3 standin_a5 $a5]]
    list [expr {[dict get $figures expansion_db] > 1}] \
        [format %.1f [handP1dbDbm $a3 $a5]] \
        [::cocmix::figures::within_db [dict get $figures p1db_dbm] [handP1dbDbm $a3 $a5] 0.2]
} -result {1 -4.0 1}

# the stand-in stops converging where |x| exceeds 0.38 V, between the -9 dBm
# step that brackets the crossing (0.317 V) and the -6 dBm step (0.448 V)
test compression-late-failure-1 {a stand-in that fails above the bracketing step still gives its figure} -body {
    set output [compressionOutput late_failure [dict create standin_a3 $::cubic standin_limit 0.38]]
    set figures [::cocmix::figures::parse_print $output p1db_dbm]
    list [regexp -nocase {error|aborted|FAILED} $output] \
        [::cocmix::figures::within_db [dict get $figures p1db_dbm] [handP1dbDbm $::cubic 0] 0.2]
} -result {0 1}

# with a knee 2.6 dB higher the -6 dBm step is the first below -1 dB, and there
# the stand-in fails, so nothing is bracketed
test compression-early-failure-1 {a failed run before the crossing is bracketed prints a failed line and no figure} -body {
    set output [compressionOutput early_failure [dict create standin_a3 [expr {$::cubic * pow(10, -0.26)}] standin_limit 0.38] 1]
    list [regexp -line {^compression: FAILED, the run at -6 dBm stopped} $output] \
        [regexp -line {^compression: FAILED, a run stopped early} $output] [regexp -line {^p1db_dbm\s*=} $output]
} -result {1 1 0}

test compression-unbracketed-1 {a stand-in that never compresses prints a failed line and no figure} -body {
    set output [compressionOutput linear {standin_a3 0}]
    list [regexp -line {^compression: FAILED, the gain never fell 1 dB .* up to 6 dBm} $output] \
        [regexp -line {^p1db_dbm\s*=} $output]
} -result {1 0}

test compression-unbracketed-2 {the output of a stand-in that never compresses fails the parse} -body {
    ::cocmix::figures::parse_print [compressionOutput linear {standin_a3 0}] p1db_dbm
} -returnCodes error -match glob -result "*figure p1db_dbm is missing*"

test compression-output-garbled {an output with a garbled p1db_dbm line fails} -body {
    set output [compressionOutput cubic [dict create standin_a3 $::cubic]]
    regsub -line {^p1db_dbm\s*=.*$} $output {p1db_dbm = nan} output
    ::cocmix::figures::parse_print $output p1db_dbm
} -returnCodes error -match glob -result "*figure p1db_dbm has no number*"
