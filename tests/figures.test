set printed {gain_db = -4.98921e-01
supply_ma = 1.039972e+01
if_dbm = -3.04989e+01}

test figures-print-1 {print lines give their figures} -body {
    dict get [::cocmix::figures::parse_print $printed {gain_db supply_ma}] supply_ma
} -result 1.039972e+01

test figures-print-2 {a wanted figure that is not printed fails} -body {
    ::cocmix::figures::parse_print $printed {gain_db noise_db}
} -returnCodes error -match glob -result "*noise_db is missing*"

test figures-print-3 {a figure printed as nan fails} -body {
    ::cocmix::figures::parse_print "gain_db = nan\nsupply_ma = 1" {gain_db supply_ma}
} -returnCodes error -match glob -result "*gain_db has no number*"

test figures-print-4 {a figure with no value fails} -body {
    ::cocmix::figures::parse_print "gain_db =\nsupply_ma = 1" {gain_db supply_ma}
} -returnCodes error -match glob -result "*gain_db has no number*"

test figures-print-5 {a figure printed twice fails} -body {
    ::cocmix::figures::parse_print "gain_db = 1\ngain_db = 2" {gain_db}
} -returnCodes error -match glob -result "*printed twice*"

test figures-print-6 {empty simulator output fails} -body {
    ::cocmix::figures::parse_print "" {gain_db}
} -returnCodes error -match glob -result "*missing*"

# signoff sim lines
set simLine "startup tt: rb_fast=0.56, startup_fast=1, supply_fast=0.999"

test figures-sim-1 {a signoff sim line gives its figures} -body {
    dict get [::cocmix::figures::parse_sim $simLine startup tt {startup_fast}] supply_fast
} -result 0.999

test figures-sim-2 {a line of another corner is not taken} -body {
    ::cocmix::figures::parse_sim $simLine startup ss_cold_low {startup_fast}
} -returnCodes error -match glob -result "*no result line*"

test figures-sim-3 {a garbled pair fails} -body {
    ::cocmix::figures::parse_sim "startup tt: startup_fast=1, supply_fast" startup tt {startup_fast}
} -returnCodes error -match glob -result "*garbled*"

test figures-sim-4 {a missing figure fails} -body {
    ::cocmix::figures::parse_sim $simLine startup tt {startup_slow}
} -returnCodes error -match glob -result "*startup_slow is missing*"

# dB and percent tolerances
test figures-db-1 {0.1 dB tolerance, just inside and just outside} -body {
    list [::cocmix::figures::within_db 3.0999 3.0 0.1] [::cocmix::figures::within_db 3.1001 3.0 0.1] \
        [::cocmix::figures::within_db 2.9001 3.0 0.1] [::cocmix::figures::within_db 2.8999 3.0 0.1]
} -result {1 0 1 0}

test figures-percent-1 {5 % tolerance, just inside and just outside on both sides} -body {
    list [::cocmix::figures::within_percent 0.1049 0.1 5] [::cocmix::figures::within_percent 0.1051 0.1 5] \
        [::cocmix::figures::within_percent 0.0951 0.1 5] [::cocmix::figures::within_percent 0.0949 0.1 5]
} -result {1 0 1 0}

test figures-percent-2 {a tolerance about zero is refused} -body {
    ::cocmix::figures::within_percent 0.1 0 5
} -returnCodes error -match glob -result "*about zero*"
