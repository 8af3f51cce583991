# Tests of scripts/sweep.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts sweep.tcl]
set cases [file join [file dirname [info script]] cases]

proc run_of {corner pin out settle {locked 1}} {
    dict create corner $corner pin_dbm $pin code 10 r 1 locked $locked settle_us $settle out_db $out
}

test read-known "a run folder gives its corner, level, code, R, lock and figures" -body {
    set run [sweep::read_run [file join $cases sweep tt_pin_dbm_-50.5]]
    list [dict get $run corner] [dict get $run pin_dbm] [dict get $run code] [dict get $run r] \
        [dict get $run locked] [dict get $run settle_us] [dict get $run out_db]
} -result {tt -50.5 13 1 1 6.5 -0.7706}

test read-corner-with-underscore "a corner name with an underscore stays whole" -body {
    set run [sweep::read_run [file join $cases sweep ss_cold_pin_dbm_-97.7]]
    list [dict get $run corner] [dict get $run pin_dbm] [dict get $run code] [dict get $run r]
} -result {ss_cold -97.7 34 2}

test misses-all "a run missing on lock, level and settle lists all three" -body {
    sweep::misses [sweep::read_run [file join $cases sweep ss_cold_pin_dbm_-97.7]]
} -result {{not locked} level settle}

test misses-none "a run inside every limit lists none" -body {
    sweep::misses [run_of tt -40 1.99 15.9]
} -result {}

test misses-low "a level 2.1 dB low is a miss, 1.9 dB low is not" -body {
    list [sweep::misses [run_of tt -40 -2.1 5]] [sweep::misses [run_of tt -40 -1.9 5]]
} -result {level {}}

test worst-level-order-1 "largest magnitude wins whatever its sign, first order" -body {
    set summary [sweep::summary [list [run_of tt -30 1.5 9.0] [run_of tt -60 -1.8 4.0]]]
    set tt [dict get $summary tt]
    list [dict get $tt worst_db] [dict get $tt worst_db_at] [dict get $tt worst_settle_us] [dict get $tt worst_settle_at]
} -result {-1.8 -60 9.0 -30}

test worst-level-order-2 "largest magnitude wins whatever its sign, other order" -body {
    set summary [sweep::summary [list [run_of tt -60 -1.8 4.0] [run_of tt -30 1.5 9.0]]]
    set tt [dict get $summary tt]
    list [dict get $tt worst_db] [dict get $tt worst_db_at] [dict get $tt worst_settle_us] [dict get $tt worst_settle_at]
} -result {-1.8 -60 9.0 -30}

test summary-per-corner "corners are summed apart and misses counted" -body {
    set runs {}
    foreach dir [lsort [glob -directory [file join $cases sweep] *]] {
        lappend runs [sweep::read_run $dir]
    }
    set summary [sweep::summary $runs]
    list [dict get $summary ss_cold runs] [dict get $summary ss_cold misses] \
        [dict get $summary tt runs] [dict get $summary tt misses] [dict get $summary tt worst_db]
} -result {1 1 2 0 1.5}

test garbled-figure "a figure that is not a number fails" -body {
    sweep::read_run [file join $cases sweep_garbled tt_pin_dbm_-10]
} -returnCodes error -match glob -result {*out_db is not a number*}

test missing-post "a run with no post.log fails" -body {
    sweep::read_run [file join $cases sweep_missing tt_pin_dbm_-12]
} -returnCodes error -match glob -result {cannot read*post.log}

test bad-folder "a folder not named after a corner and level fails" -body {
    sweep::read_run [file join $cases sweep]
} -returnCodes error -match glob -result {not a sweep run folder*}

test folders-flat "runs of one signoff sim are found under spec/agc" -body {
    llength [sweep::run_folders [file join $cases sweep_layouts flat]]
} -result 2

test folders-nested "runs of one signoff sim a corner are found under each corner's folder" -body {
    lmap dir [sweep::run_folders [file join $cases sweep_layouts nested]] {file tail $dir}
} -result {ss_cold_pin_dbm_-59.5 tt_pin_dbm_-60}

test folders-none "a folder with no agc runs fails" -body {
    sweep::run_folders [file join $cases sweep]
} -returnCodes error -match glob -result {no agc runs under*}

cleanupTests
