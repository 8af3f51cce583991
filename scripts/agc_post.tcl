# Settling time, locked level and offset of the AGC output, from benches/agc.sp
source [file join [file dirname [info script]] measure.tcl]

set path [lindex $argv 0]
if {$path eq ""} {
    set path [file join $env(SIGNOFF_DIR) agc_out.txt]
}

# enable at 1 us, 2 MHz tone, final level over the last 4 us, 400 mVpp target
set samples [measure::read_table $path 2]
set report [measure::settle_report $samples 1e-6 0.5e-6 4e-6 1.0 0.2]
foreach name {settle_us out_db offset_mv} {
    puts [format "%s = %.4f" $name [dict get $report $name]]
}
