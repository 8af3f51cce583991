# Tests of scripts/dynamic_range.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts dynamic_range.tcl]
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests dynamic_range]
file mkdir $scratch

proc runs_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test worst-first "the largest magnitude wins, negative first" -body {
    set summary [range::summary {{-90 30 2 1 -1.9 6.0} {-50 17 1 1 0.5 9.0} {-10 5 0 1 1.2 12.5}}]
    list [dict get $summary worst_level] [dict get $summary worst_level_pin] \
        [dict get $summary latest] [dict get $summary latest_pin]
} -result {-1.9 -90 12.5 -10}

test worst-last "the same levels in the other order" -body {
    set summary [range::summary {{-10 5 0 1 1.2 12.5} {-50 17 1 1 0.5 9.0} {-90 30 2 1 -1.9 6.0}}]
    list [dict get $summary worst_level] [dict get $summary worst_level_pin] \
        [dict get $summary latest] [dict get $summary latest_pin]
} -result {-1.9 -90 12.5 -10}

test misses "unlocked, outside +-2 dB and late each count" -body {
    set summary [range::summary {{-60 14 2 0 0.1 3.0} {-40 12 1 1 2.5 8.0} {-20 10 0 1 -0.3 17.0} {0 0 0 1 0.2 9.0}}]
    dict get $summary missed
} -result {{-60 {not locked}} {-40 {level +2.50 dB}} {-20 {locked at 17.0 us}}}

test beyond "levels still high at the lowest gain or low at the highest are counted apart" -body {
    set summary [range::summary {{-105 35 2 0 -3.2 0.0} {-60 14 2 1 -0.4 6.0} {3 0 0 0 2.6 0.0} {-1 0 0 1 0.1 10.0}}]
    list [dict get $summary beyond] [dict get $summary missed] [dict get $summary worst_level]
} -result {{{-105 {highest gain}} {3 {lowest gain}}} {} -0.4}

test garbled "a line that is not six numbers fails" -body {
    range::read_runs [runs_file garbled.txt "-90 30 2 1 -1.9 6.0\n-89 x 2 1 0.1 5.0\n"]
} -returnCodes error -match glob -result {*:2: not a number: 'x'*}

test short "a line with five fields fails" -body {
    range::read_runs [runs_file short.txt "-90 30 2 1 -1.9\n"]
} -returnCodes error -match glob -result {*expected 6 columns*}

test missing "a missing corner's file fails" -body {
    range::read_runs [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {cannot read*}

test empty "a file with no levels fails" -body {
    range::read_runs [runs_file empty.txt "\n"]
} -returnCodes error -match glob -result {*holds no data}

cleanupTests
