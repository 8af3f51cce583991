# Tests of scripts/measure.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]
set cases [file join [file dirname [info script]] cases]

proc ideal_gain {{tweak {}}} {
    set rows {}
    for {set n 0} {$n <= 4} {incr n} {
        for {set t 0} {$t <= 7} {incr t} {
            set gain [expr {2.0 * (7 * $n + $t)}]
            if {[dict exists $tweak "$n $t"]} {
                set gain [expr {$gain + [dict get $tweak "$n $t"]}]
            }
            lappend rows [list $n $t $gain]
        }
    }
    return $rows
}

proc tone {amplitude_of frequency stop step {offset 0.0} {harmonics {}}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        set amplitude [{*}$amplitude_of $time]
        set value [expr {$offset + $amplitude * cos(2 * $pi * $frequency * $time)}]
        foreach {order ratio} $harmonics {
            set value [expr {$value + $ratio * $amplitude * cos(2 * $pi * $order * $frequency * $time)}]
        }
        lappend samples [list $time $value]
    }
    return $samples
}
proc step_up {time} { expr {$time < 5e-6 ? 0.1 : 0.2} }
proc step_down {time} { expr {$time < 5e-6 ? 0.4 : 0.2} }
proc steady {time} { return 0.2 }

test linefit-known "line through known points" -body {
    lassign [measure::linefit {0 1 2 3} {1 3 5 7}] a b
    format "%.6f %.6f" $a $b
} -result "1.000000 2.000000"

test linefit-negative "negative slope keeps its sign" -body {
    lassign [measure::linefit {0 1 2} {4 2 0}] a b
    format "%.6f" $b
} -result "-2.000000"

test gain-ideal "ideal codes: 70 dB, no deviation" -body {
    set report [measure::gain_report [ideal_gain]]
    format "%.4f %.4f %.4f" [dict get $report range_db] [dict get $report fit_err_db] [dict get $report step_db]
} -result "70.0000 0.0000 2.0000"

test gain-worst-first "worst deviation found when it comes first" -body {
    set report [measure::gain_report [ideal_gain {{0 1} 0.8 {3 4} -0.4}]]
    set error [dict get $report fit_err_db]
    expr {$error > 0.7 && $error < 0.85}
} -result 1

test gain-worst-last "worst deviation found when it comes last" -body {
    set report [measure::gain_report [ideal_gain {{0 1} 0.4 {3 4} -0.8}]]
    set error [dict get $report fit_err_db]
    expr {$error > 0.7 && $error < 0.85}
} -result 1

test gain-range-order "range does not depend on row order" -body {
    set rows [lreverse [ideal_gain {{4 7} 1.0}]]
    format "%.3f" [dict get [measure::gain_report $rows] range_db]
} -result "71.000"

test gain-n0-sign "n = 0 block offset keeps its sign" -body {
    set tweak {}
    for {set t 0} {$t <= 7} {incr t} { dict set tweak "0 $t" -1.0 }
    set offset [dict get [measure::gain_report [ideal_gain $tweak]] n0_offset_db]
    format "%.3f" $offset
} -result "-0.420"

test table-garbled "a garbled number fails" -body {
    measure::read_table [file join $cases gain_garbled.txt] 3
} -returnCodes error -match glob -result "*not a number*"

test table-missing "a missing file fails" -body {
    measure::read_table [file join $cases no_such_file.txt] 3
} -returnCodes error -match glob -result "cannot read*"

test table-short-rows "too few columns fails" -body {
    measure::read_table [file join $cases gain_short.txt] 4
} -returnCodes error -match glob -result "*expected 4 columns*"

test settle-step-up "step up at 5 us settles 3 us after a 2 us enable" -body {
    set report [measure::settle_report [tone step_up 2e6 20e-6 5e-9] 2e-6 0.5e-6 4e-6 1.0 0.2]
    format "%.2f %.2f" [dict get $report settle_us] [expr {[dict get $report out_db] + 0.0001}]
} -result "3.00 0.00"

test settle-step-down "step down settles the same" -body {
    set report [measure::settle_report [tone step_down 2e6 20e-6 5e-9] 2e-6 0.5e-6 4e-6 1.0 0.2]
    format "%.2f %.2f" [dict get $report settle_us] [expr {[dict get $report out_db] + 0.0001}]
} -result "3.00 0.00"

test settle-level "level against target: half the target is -6.02 dB" -body {
    set report [measure::settle_report [tone steady 2e6 10e-6 5e-9] 2e-6 0.5e-6 4e-6 1.0 0.4]
    format "%.2f %.2f" [dict get $report settle_us] [expr {[dict get $report out_db] + 0.0001}]
} -result "0.00 -6.02"

test settle-offset "offset keeps its sign" -body {
    set report [measure::settle_report [tone steady 2e6 10e-6 5e-9 -0.015] 2e-6 0.5e-6 4e-6 1.0 0.2]
    format "%.1f" [dict get $report offset_mv]
} -result "-15.0"

test settle-short "too little data fails" -body {
    measure::settle_report [tone steady 2e6 3e-6 5e-9] 2e-6 0.5e-6 4e-6 1.0 0.2
} -returnCodes error -match glob -result "*too few periods*"

test thd-third "1% third harmonic is -40 dBc" -body {
    format "%.2f" [measure::thd [tone steady 1e6 4e-6 2e-9 0.0 {3 0.01}] 1e6 1.5e-6 2]
} -result "-40.00"

test thd-second "0.1% second harmonic is -60 dBc" -body {
    format "%.2f" [measure::thd [tone steady 1e6 4e-6 2e-9 0.0 {2 0.001}] 1e6 1.5e-6 2]
} -result "-60.00"

proc drifting {time} { return 0.2 }
test thd-drift "a slow drift under the tone is not distortion" -body {
    set samples {}
    foreach sample [tone steady 1e6 4e-6 2e-9 0.0 {3 0.01}] {
        lassign $sample time value
        lappend samples [list $time [expr {$value + 0.02 * $time / 1e-6}]]
    }
    format "%.1f" [measure::thd $samples 1e6 1.5e-6 2]
} -result "-40.0"

test thd-uncovered "a window past the data fails" -body {
    measure::thd [tone steady 1e6 2e-6 2e-9] 1e6 1.5e-6 2
} -returnCodes error -match glob -result "*do not cover*"

# A tone with 1% third harmonic on uneven timepoints (10 and 22 ns in turn), with a 20 mV offset
# that decays with 0.8 us under it, as a coupling network leaves it just after release.
proc settling {harmonics} {
    set pi [expr {acos(-1)}]
    set samples {}
    set time 0.0
    set toggle 0
    while {$time <= 1.4e-6} {
        set value [expr {0.02 * exp(-$time / 0.8e-6) + 0.2 * cos(2 * $pi * 1e6 * $time)}]
        foreach {order ratio} $harmonics {
            set value [expr {$value + 0.2 * $ratio * cos(2 * $pi * $order * 1e6 * $time + 0.3)}]
        }
        lappend samples [list $time $value]
        set time [expr {$time + ($toggle ? 22e-9 : 10e-9)}]
        set toggle [expr {!$toggle}]
    }
    return $samples
}

test thd-settling "a decaying offset under the tone on uneven timepoints is not distortion" -body {
    format "%.2f" [measure::thd [settling {3 0.01}] 1e6 0.3e-6 1]
} -result "-40.00"

test thd-settling-second "the same with 0.1% second harmonic reads -60 dBc" -body {
    format "%.1f" [measure::thd [settling {2 0.001}] 1e6 0.3e-6 1]
} -result "-60.0"

test thd-sparse "too few timepoints in the window fail" -body {
    measure::thd [tone steady 1e6 2e-6 50e-9 0.0 {3 0.01}] 1e6 0.5e-6 1
} -returnCodes error -match glob -result "*too few for the fit*"

cleanupTests
