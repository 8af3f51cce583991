# Tests of scripts/thd_post.tcl: the worst THD over the channel's 36 codes
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root scripts thd_post.tcl]

# A folder of records as benches/thd.sp writes them: one thd_N_T.txt a code, time and value from
# 1.4 to 2.5 us, a 1 MHz tone of 0.2 V; harmonics is a dict of code -> {order ratio}.
proc records {name harmonics {skip {}}} {
    set folder [file join $::root build tests thd_post $name]
    file delete -force $folder
    file mkdir $folder
    set pi [expr {acos(-1)}]
    for {set k 0} {$k <= 35} {incr k} {
        if {$k in $skip} continue
        set n [expr {min($k / 7, 4)}]
        set extra [expr {[dict exists $harmonics $k] ? [dict get $harmonics $k] : {}}]
        set f [open [file join $folder thd_${n}_[expr {$k - 7 * $n}].txt] w]
        for {set i 0} {$i <= 275} {incr i} {
            set time [expr {1.4e-6 + $i * 4e-9}]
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

test known "a 1% third harmonic at code 12 reads -40 dBc at code 12" -body {
    post [records known {12 {3 0.01}}]
} -match regexp -result {thd_dbc = -40\.0\d\d\nworst_code = 12}

test worst-first-order "-40 dBc at code 3 beats -60 dBc at code 30" -body {
    post [records order1 {3 {3 0.01} 30 {2 0.001}}]
} -match regexp -result {thd_dbc = -40\.0\d\d\nworst_code = 3}

test worst-other-order "-40 dBc at code 30 beats -60 dBc at code 3" -body {
    post [records order2 {3 {2 0.001} 30 {3 0.01}}]
} -match regexp -result {thd_dbc = -40\.0\d\d\nworst_code = 30}

test top-code "code 35 is n = 4, T = 7" -body {
    post [records top {35 {3 0.01}}]
} -match regexp -result {worst_code = 35}

test missing-code "a missing record fails and names its code" -body {
    post [records missing {} {35}]
} -returnCodes error -match glob -result {*no THD record of code 35*}

test garbled "a record that is not numbers fails" -body {
    set folder [records garbled {}]
    set f [open [file join $folder thd_2_3.txt] w]
    puts $f "time value\nnot a number"
    close $f
    post $folder
} -returnCodes error -match glob -result {*thd_2_3.txt:1: not a number*}

cleanupTests
