# Tests of scripts/model_params.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts model_params.tcl]
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests model]
file mkdir $scratch

proc log_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test figures "lines with the prefix, each a list of numbers" -body {
    set path [log_file figures.log "noise\nfine_3 = 5.6 70000 3.6e7\nother = 1\nfine_cm = 0.71\n"]
    set found [model::figures $path fine_]
    list [dict get $found fine_3] [dict get $found fine_cm] [dict exists $found other]
} -result {{5.6 70000 3.6e7} 0.71 0}

test figures-garbled "a value that is not a number fails" -body {
    model::figures [log_file garbled.log "fine_3 = 5.6 nan?\n"] fine_
} -returnCodes error -match glob -result {*fine_3 has 'nan?'*}

test take-missing "a missing figure fails and names it" -body {
    model::take [dict create fine_1 {1 2 3}] fine_2 3
} -returnCodes error -result {no figure fine_2}

test take-short "a figure with too few values fails" -body {
    model::take [dict create fine_1 {1 2}] fine_1 3
} -returnCodes error -match glob -result {fine_1 has 2 values*}

test midband "20 dB at 2 MHz between 100 kHz and 10 MHz is 20.18 dB midband" -body {
    format %.3f [model::midband_db 20.0 2e6 1e5 1e7]
} -result 20.181

test stage-edges "four equal stages: each edge 0.435 of the chain's away" -body {
    lassign [model::stage_edges 172e3 14.8e6 4] low high
    format "%.0f %.4g" $low $high
} -result {74816 3.402e+07}

test reading-order "the reading's gain and offset do not depend on the order of the runs" -body {
    set one [model::reading 0.1 0.0986 0.05 0.0481]
    set two [model::reading 0.05 0.0481 0.1 0.0986]
    list [format "%.3f %.4f" {*}$one] [format "%.3f %.4f" {*}$two]
} -result {{1.010 0.0024} {1.010 0.0024}}

test reading-equal "equal amplitudes fail" -body {
    model::reading 0.1 0.09 0.1 0.08
} -returnCodes error -match glob -result {*equal*}

test attack "90% 230 ns after release is a 100 ns time constant" -body {
    format %.1f [model::attack_ns 100e-9 [expr {100e-9 + 100e-9 * log(10.0)}]]
} -result 100.0

test attack-early "a rise before release fails" -body {
    model::attack_ns 100e-9 50e-9
} -returnCodes error -match glob -result {*before it was released*}

test droop "a hold that falls to 1/e in 2 us droops with 2 us" -body {
    format %.3f [model::droop_us 0.1 [expr {0.1 / exp(1.0)}] 2e-6]
} -result 2.000

test droop-none "a hold that does not fall has no droop" -body {
    model::droop_us 0.1 0.1 2e-6
} -result 1e6

# figures as the three decks print them, with known parameters behind them
proc block_figures {} {
    set coarse [dict create coarse_0 {0.4 172e3 18e6} coarse_4 {56.0 172e3 14.8e6} coarse_limit 0.89]
    set fine [dict create fine_limit 1.1 fine_cm 0.71]
    for {set t 0} {$t <= 7} {incr t} {
        dict set fine fine_$t [list [expr {2.0 * $t - 0.4}] 70e3 [expr {57e6 - 6e6 * $t}]]
    }
    set peak [dict create peak_vm 0.25 peak_taps {0.265 0.294 0.328 0.355 0.434} peak_fl 140e3 \
        peak_wide_taps {0.326 0.357} \
        peak_0.1 {0.1 0.0986 330e-9 0.0978 0.0971} peak_0.05 {0.05 0.0481 330e-9 0.0478 0.0471}]
    return [list $coarse $fine $peak]
}

test parameters "stage gains are a quarter of the chain's, taps are above VM" -body {
    set params [model::parameters {*}[block_figures]]
    format "%.2f %.2f %.3f %.3f %.4f" [dict get $params COARSE_HIGH_DB] [dict get $params COARSE_LOW_DB] \
        [dict get $params TAP1_V] [dict get $params TAP5_V] [dict get $params PEAK_OFFSET_V]
} -result {14.02 0.12 0.015 0.184 0.0024}

test parameters-fine "each T keeps its own upper edge" -body {
    set params [model::parameters {*}[block_figures]]
    format "%.3g %.3g" [dict get $params FINE0_FH_HZ] [dict get $params FINE7_FH_HZ]
} -result {5.7e+07 1.5e+07}

test parameters-wide "the widened hold taps are above VM, low tap first" -body {
    set params [model::parameters {*}[block_figures]]
    format "%.3f %.3f" [dict get $params TAP3_WIDE_V] [dict get $params TAP4_WIDE_V]
} -result {0.076 0.107}

test parameters-wide-missing "a detector run without its widened taps fails" -body {
    lassign [block_figures] coarse fine peak
    model::parameters $coarse $fine [dict remove $peak peak_wide_taps]
} -returnCodes error -result {no figure peak_wide_taps}

test parameters-missing "a missing detector run fails" -body {
    lassign [block_figures] coarse fine peak
    model::parameters $coarse $fine [dict remove $peak peak_0.05]
} -returnCodes error -result {no figure peak_0.05}

cleanupTests
