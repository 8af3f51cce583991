# Tests of scripts/logic.tcl, the runner of the logic bench and the reset test
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts logic.tcl]

test figures "each figure once, as an integer" -body {
    set figures [icarus::figures "failed at 12 us: code 13\nfailures = 1\nchecks = 3427\nother = x\n" {failures checks}]
    list [dict get $figures failures] [dict get $figures checks]
} -result {1 3427}

test figures-order "the order of the lines does not matter" -body {
    set figures [icarus::figures "checks = 3427\nfailures = 0\n" {failures checks}]
    list [dict get $figures failures] [dict get $figures checks]
} -result {0 3427}

test figures-missing "a missing figure fails" -body {
    icarus::figures "checks = 3427\n" {failures checks}
} -returnCodes error -result {no 'failures = N' line}

test figures-garbled "a figure that is not an integer fails" -body {
    icarus::figures "failures = 1.5\nchecks = 3\n" {failures checks}
} -returnCodes error -match glob -result {failures is not an integer*}

test figures-twice "a figure printed twice fails" -body {
    icarus::figures "failures = 0\nfailures = 1\nchecks = 3\n" {failures checks}
} -returnCodes error -result {failures printed twice}

cleanupTests
