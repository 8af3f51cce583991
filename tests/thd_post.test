# Tests of scripts/thd_post.tcl: the worst THD over the channel's 36 codes
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root scripts thd_post.tcl]

# A folder of records as benches/thd.sp writes them: one thd_N_T.txt for each n and T, time and
# value from 0.25 to 1.35 us, a 1 MHz tone of 0.2 V; harmonics is a dict of "n t" -> {order ratio}.
proc records {name harmonics {skip {}}} {
    set folder [file join $::root build tests thd_post $name]
    file delete -force $folder
    file mkdir $folder
    set pi [expr {acos(-1)}]
    for {set index 0} {$index < 40} {incr index} {
        set n [expr {$index / 8}]
        set t [expr {$index % 8}]
        if {"$n $t" in $skip} continue
        set extra [expr {[dict exists $harmonics "$n $t"] ? [dict get $harmonics "$n $t"] : {}}]
        set f [open [file join $folder thd_${n}_${t}.txt] w]
        for {set i 0} {$i <= 275} {incr i} {
            set time [expr {0.25e-6 + $i * 4e-9}]
            set value [expr {0.2 * cos(2 * $pi * 1e6 * $time)}]
            foreach {order ratio} $extra {
                set value [expr {$value + 0.2 * $ratio * cos(2 * $pi * $order * 1e6 * $time)}]
            }
            puts $f [format " %.9e  %.9e" $time $value]
        }
        close $f
    }
    return $folder
}

proc post {folder} {
    exec [info nameofexecutable] $::post $folder
}

test known "a 1% third harmonic at n = 1, T = 5 reads -40 dBc at code 12" -body {
    post [records known {{1 5} {3 0.01}}]
} -match regexp -result {thd_dbc = -40\.0\d\d\nworst_code = 12}

test worst-first-order "-40 dBc at code 3 beats -60 dBc at code 30" -body {
    post [records order1 {{0 3} {3 0.01} {4 2} {2 0.001}}]
} -match regexp -result {thd_dbc = -40\.0\d\d\nworst_code = 3}

test worst-other-order "-40 dBc at code 30 beats -60 dBc at code 3" -body {
    post [records order2 {{0 3} {2 0.001} {4 2} {3 0.01}}]
} -match regexp -result {thd_dbc = -40\.0\d\d\nworst_code = 30}

test top-code "n = 4, T = 7 is code 35" -body {
    post [records top {{4 7} {3 0.01}}]
} -match regexp -result {worst_code = 35}

test seven-code "n = 1, T = 7 is code 14, as n = 2, T = 0" -body {
    post [records seven {{1 7} {3 0.01}}]
} -match regexp -result {worst_code = 14}

test missing-code "a missing record fails and names its setting" -body {
    post [records missing {} {{3 7}}]
} -returnCodes error -match glob -result {*no THD record for n = 3, T = 7*}

test garbled "a record that is not numbers fails" -body {
    set folder [records garbled {}]
    set f [open [file join $folder thd_2_3.txt] w]
    puts $f "time value\nnot a number"
    close $f
    post $folder
} -returnCodes error -match glob -result {*thd_2_3.txt:1: not a number*}

cleanupTests
