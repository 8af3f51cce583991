# Worst THD over every code, from the files thd_N_T.txt that benches/thd.sp writes
source [file join [file dirname [info script]] measure.tcl]

set folder [lindex $argv 0]
if {$folder eq ""} {
    set folder $env(SIGNOFF_DIR)
}
# one record for each of the 40 settings of n and T
set files {}
for {set n 0} {$n <= 4} {incr n} {
    for {set t 0} {$t <= 7} {incr t} {
        set path [file join $folder thd_${n}_${t}.txt]
        if {![file exists $path]} {
            puts stderr "no THD record for n = $n, T = $t in $folder"
            exit 1
        }
        lappend files $path
    }
}

# tone 1 MHz; the deck writes from 0.25 us, and the measured period starts at 0.3 us
set worst -1e9
foreach path $files {
    set samples [measure::read_table $path 2]
    set value [measure::thd $samples 1e6 0.3e-6 1]
    if {$value > $worst} {
        set worst $value
        set worst_code [string map {thd_ "" .txt ""} [file tail $path]]
    }
}
puts [format "thd_dbc = %.3f" $worst]
lassign [split $worst_code _] n t
puts "worst_code = [expr {7 * $n + $t}]"
