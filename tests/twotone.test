source [file join $::root tests standin.tcl]

set ::twotoneBench [file join $::root benches sky130A twotone.sp]
set ::twotoneFigures {iip3_dbm iip3_lower_dbm iip3_upper_dbm floor_margin_db
    fund_lower_slope fund_upper_slope im3_lower_slope im3_upper_slope}

proc twotoneOutput {name parameters standin {mayFail 0}} {
    standinOutput $::twotoneBench twotone_$name $parameters $standin $mayFail
}

proc twotoneFigures {name parameters standin} {
    ::cocmix::figures::parse_print [twotoneOutput $name $parameters $standin] $::twotoneFigures
}

# y = x + a3 x^3 with two tones of amplitude A gives a fundamental of A and a
# product of (3/4)|a3| A^3, which meet at A^2 = 4/(3|a3|); that open-circuit
# amplitude from 100 ohm differential is A^2/(8 * 100 ohm) of available power
proc handIip3Dbm {a3} {
    expr {10 * log10(4.0 / (3 * abs($a3)) / (8 * 100) / 1e-3)}
}

# the tone stand-in's fundamental F and product P at -30 dBm a tone give an
# intercept of -30 + 10 log10(F / P)
proc handToneIip3Dbm {fundamental product} {
    expr {-30 + 10 * log10(double($fundamental) / $product)}
}

proc slopeLines {output} {
    regexp -all -inline -line {^twotone: slope of the .*$} $output
}

# behavioural cubic, intercept 0 dBm
test twotone-cubic-1 {a cubic of 0 dBm intercept reads 0 dBm within 0.2 dB} -body {
    set ::cubicFigures [twotoneFigures cubic {standin_a3 {-1/0.6}} cubic_standin.spice]
    list [format %.2f [handIip3Dbm [expr {-1 / 0.6}]]] \
        [::cocmix::figures::within_db [dict get $::cubicFigures iip3_dbm] [handIip3Dbm [expr {-1 / 0.6}]] 0.2]
} -result {0.00 1}

test twotone-cubic-2 {the cubic term doubled reads 3 dB lower within 0.2 dB} -body {
    set doubled [twotoneFigures cubic_doubled {standin_a3 {-2/0.6}} cubic_standin.spice]
    ::cocmix::figures::within_db [expr {[dict get $::cubicFigures iip3_dbm] - [dict get $doubled iip3_dbm]}] \
        [expr {[handIip3Dbm [expr {-1 / 0.6}]] - [handIip3Dbm [expr {-2 / 0.6}]]}] 0.2
} -result 1

test twotone-cubic-3 {the cubic's slopes read 1 and 3 dB/dB within 0.05} -body {
    list {*}[lmap name {fund_lower_slope fund_upper_slope} {
        expr {abs([dict get $::cubicFigures $name] - 1) < 0.05}
    }] {*}[lmap name {im3_lower_slope im3_upper_slope} {
        expr {abs([dict get $::cubicFigures $name] - 3) < 0.05}
    }]
} -result {1 1 1 1}

# worse of two products
test twotone-worse-1 {a larger lower product gives the lower intercept} -body {
    set figures [twotoneFigures lower_larger {standin_im3_lower 4e-5 standin_im3_upper 2e-5} tones_standin.spice]
    list [expr {[dict get $figures iip3_dbm] == [dict get $figures iip3_lower_dbm]}] \
        [::cocmix::figures::within_db [dict get $figures iip3_dbm] [handToneIip3Dbm 0.02 4e-5] 0.05]
} -result {1 1}

test twotone-worse-2 {a larger upper product gives the upper intercept} -body {
    set figures [twotoneFigures upper_larger {standin_im3_lower 2e-5 standin_im3_upper 4e-5} tones_standin.spice]
    list [expr {[dict get $figures iip3_dbm] == [dict get $figures iip3_upper_dbm]}] \
        [::cocmix::figures::within_db [dict get $figures iip3_dbm] [handToneIip3Dbm 0.02 4e-5] 0.05]
} -result {1 1}

# slopes around each bound
foreach {case parameters lines} {
    product_low {standin_im3_slope 2.45} {lower product 2.45 upper product 2.45}
    product_high {standin_im3_slope 3.55} {lower product 3.55 upper product 3.55}
    fundamental_low {standin_fund_slope 0.88} {lower fundamental 0.88 upper fundamental 0.88}
    fundamental_high {standin_fund_slope 1.12} {lower fundamental 1.12 upper fundamental 1.12}
    inside {standin_im3_slope 2.55 standin_fund_slope 1.08} {}
} {
    test twotone-slope-$case "slopes $parameters are printed on lines of their own where outside" -body {
        set output [twotoneOutput slope_$case $parameters tones_standin.spice]
        set found {}
        foreach line [slopeLines $output] {
            regexp {slope of the (\S+ \S+) is (\S+) dB/dB} $line -> what value
            lappend found {*}$what [format %.2f $value]
        }
        set found
    } -result $lines
}

# floor margin near 10 dB
foreach {case margin result} {above 10.2 {1 0} below 9.8 {0 1}} {
    test twotone-floor-$case "a product $margin dB over the floor gives [expr {$case eq "above" ? "a figure" : "a void"}]" -body {
        set floor [expr {2e-5 * pow(10, -$margin / 20.0)}]
        set output [twotoneOutput floor_$case [dict create standin_floor $floor] tones_standin.spice]
        list [regexp -line {^iip3_dbm\s*=} $output] [regexp -line {^twotone: iip3_dbm void} $output]
    } -result $result
}

test twotone-floor-read {the floor margin is read as set, 10.2 dB within 0.05 dB} -body {
    set floor [expr {2e-5 * pow(10, -10.2 / 20.0)}]
    set figures [twotoneFigures floor_read [dict create standin_floor $floor] tones_standin.spice]
    expr {abs([dict get $figures floor_margin_db] - 10.2) < 0.05}
} -result 1

# missing or garbled output
test twotone-output-missing {an output without the iip3_dbm line fails} -body {
    set output [twotoneOutput parse {} tones_standin.spice]
    regsub -line {^iip3_dbm\s*=.*$} $output {} output
    ::cocmix::figures::parse_print $output $::twotoneFigures
} -returnCodes error -match glob -result "*figure iip3_dbm is missing*"

test twotone-output-garbled {an output with a garbled iip3_dbm line fails} -body {
    set output [twotoneOutput parse {} tones_standin.spice]
    regsub -line {^iip3_dbm\s*=.*$} $output {iip3_dbm = 1.2.3e+00} output
    ::cocmix::figures::parse_print $output $::twotoneFigures
} -returnCodes error -match glob -result "*figure iip3_dbm has no number*"

test twotone-output-void {a voided figure fails the parse} -body {
    set output [twotoneOutput floor_void [dict create standin_floor 2e-4] tones_standin.spice]
    ::cocmix::figures::parse_print $output $::twotoneFigures
} -returnCodes error -match glob -result "*figure iip3_dbm is missing*"

# the cubic stand-in stops converging above 0.08 V, between the peak of the two
# tones at -30 dBm (0.057 V) and at -25 dBm (0.101 V)
test twotone-failure-1 {a run that stops early voids both intercepts and says which run} -body {
    set output [twotoneOutput failure [dict create standin_a3 {-1/0.6} standin_limit 0.08] cubic_standin.spice 1]
    list [regexp -line {^twotone: FAILED, the run at -25 dBm stopped} $output] \
        [regexp -line {^twotone: iip3_dbm void, a run stopped early} $output] \
        [regexp -line {^iip3_dbm\s*=} $output]
} -result {1 1 0}
