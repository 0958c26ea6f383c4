proc startupResult {fast slow {supplyFast 1.0} {supplySlow 1.0}} {
    dict create startup_fast $fast startup_slow $slow supply_fast $supplyFast supply_slow $supplySlow
}

test startup-judge-1 {settled at every corner passes} -body {
    dict get [::cocmix::startup::judge [dict create tt [startupResult 1.0 1.0]] 0.99 1.01] pass
} -result 1

test startup-judge-2 {just below the low bound fails} -body {
    dict get [::cocmix::startup::judge [dict create tt [startupResult 0.9899 1.0]] 0.99 1.01] pass
} -result 0

test startup-judge-3 {just above the low bound passes} -body {
    dict get [::cocmix::startup::judge [dict create tt [startupResult 0.9901 1.0]] 0.99 1.01] pass
} -result 1

test startup-judge-4 {just above the high bound fails} -body {
    dict get [::cocmix::startup::judge [dict create tt [startupResult 1.0 1.0101]] 0.99 1.01] pass
} -result 0

test startup-judge-5 {just below the high bound passes} -body {
    dict get [::cocmix::startup::judge [dict create tt [startupResult 1.0 1.0099]] 0.99 1.01] pass
} -result 1

test startup-judge-6 {a dead reference at one corner fails and is the worst} -body {
    set result [::cocmix::startup::judge [dict create tt [startupResult 1.0 1.0] ss_cold_low [startupResult 1e-6 1.0]] 0.99 1.01]
    list [dict get $result pass] [lrange [dict get $result worst] 0 1]
} -result {0 {ss_cold_low startup_fast}}

test startup-judge-7 {the worst is found with the corners in the other order} -body {
    set result [::cocmix::startup::judge [dict create ss_cold_low [startupResult 1e-6 1.0] tt [startupResult 1.0 1.0]] 0.99 1.01]
    list [dict get $result pass] [lrange [dict get $result worst] 0 1]
} -result {0 {ss_cold_low startup_fast}}

test startup-judge-8 {the worst of two figures at one corner, both orders} -body {
    set a [::cocmix::startup::judge [dict create tt [startupResult 0.995 1.0 1.0 1.008]] 0.99 1.01]
    set b [::cocmix::startup::judge [dict create tt [startupResult 1.0 0.995 1.008 1.0]] 0.99 1.01]
    list [lindex [dict get $a worst] 1] [lindex [dict get $b worst] 1]
} -result {supply_slow supply_fast}

test startup-judge-9 {a missing figure fails} -body {
    ::cocmix::startup::judge [dict create tt [dict create startup_fast 1.0]] 0.99 1.01
} -returnCodes error -match glob -result "*missing*"

test startup-judge-10 {a garbled figure fails} -body {
    ::cocmix::startup::judge [dict create tt [startupResult nan 1.0]] 0.99 1.01
} -returnCodes error -match glob -result "*not a number*"

test startup-judge-11 {no result at all fails} -body {
    ::cocmix::startup::judge {} 0.99 1.01
} -returnCodes error -match glob -result "*no start-up result*"
