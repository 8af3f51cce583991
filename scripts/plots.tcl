# Datasheet plots from the runs of a sign-off and of the model's dynamic-range sweep, drawn by
# gnuplot into small PNGs: tclsh scripts/plots.tcl SPEC_FOLDER RANGE_FOLDER OUT_FOLDER
source [file join [file dirname [info script]] measure.tcl]

lassign $argv spec range out
foreach {name value} [list SPEC_FOLDER $spec RANGE_FOLDER $range OUT_FOLDER $out] {
    if {$value eq ""} {
        puts stderr "usage: tclsh scripts/plots.tcl SPEC_FOLDER RANGE_FOLDER OUT_FOLDER"
        exit 1
    }
}
set corners {tt ss_cold ss_hot ff_hot}
set work [file normalize build/plots]
file mkdir $work

proc write_data {name rows} {
    set path [file join $::work $name.dat]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc draw {name script} {
    set path [file join $::work $name.gp]
    set handle [open $path w]
    puts $handle "set terminal pngcairo size 640,400 font 'sans,10' noenhanced"
    puts $handle "set output '[file join $::out $name.png]'"
    puts $handle "set grid"
    puts $handle $script
    close $handle
    exec gnuplot $path
}

proc required {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

# gain against code at every corner
set lines {}
foreach corner $corners {
    set rows {}
    foreach row [measure::read_table [required [file join $spec gain $corner gain_codes.txt]] 3] {
        lassign $row n t gain
        lappend rows [list [expr {7 * int($n) + int($t)}] $gain]
    }
    set data [write_data gain_$corner [lsort -real -index 0 $rows]]
    lappend lines "'$data' using 1:2 with linespoints pt 7 ps 0.5 title '$corner'"
}
draw plot_gain "set xlabel 'code k = 7n + T'\nset ylabel 'gain at 2 MHz (dB)'\nset key top left\nplot [join $lines {, }]"

# THD against code at every corner
set lines {}
foreach corner $corners {
    set rows {}
    for {set n 0} {$n <= 4} {incr n} {
        for {set t 0} {$t <= 7} {incr t} {
            set samples [measure::read_table [required [file join $spec thd $corner thd_${n}_${t}.txt]] 2]
            lappend rows [list [expr {7 * $n + $t}] [measure::thd $samples 1e6 0.3e-6 1]]
        }
    }
    set data [write_data thd_$corner [lsort -real -index 0 $rows]]
    lappend lines "'$data' using 1:2 with linespoints pt 7 ps 0.5 title '$corner'"
}
draw plot_thd "set xlabel 'code k = 7n + T'\nset ylabel 'THD at 400 mVpp out (dBc)'\nset yrange \[-90:-35\]\nset key bottom right\nplot [join $lines {, }], -40 with lines dt 2 lc rgb 'black' title 'row'"

# frequency response at maximum gain
set lines {}
foreach corner $corners {
    set rows [measure::read_table [required [file join $spec bw $corner bw_response.txt]] 2]
    set data [write_data bw_$corner $rows]
    lappend lines "'$data' using (\$1 / 1e6):2 with lines title '$corner'"
}
draw plot_response "set logscale x\nset xlabel 'frequency (MHz)'\nset ylabel 'gain at code 35 (dB)'\nset key bottom center\nplot [join $lines {, }]"

# a lock transient: output and code at tt, -44.75 dBm
set folder [file join $spec agc tt_pin_dbm_-44.75]
set rows {}
foreach row [measure::read_table [required [file join $folder agc_out.txt]] 2] {
    lassign $row time value
    lappend rows [list [expr {$time * 1e6}] $value]
}
set output [write_data lock_out $rows]
set rows {}
foreach row [measure::read_table [required [file join $folder agc_loop.txt]] 42] {
    set bits {}
    foreach column {1 3 5 7 9 11 13} {
        lappend bits [expr {[lindex $row $column] > 0.6 ? 1 : 0}]
    }
    lassign $bits s1 s2 s3 s4 t0 t1 t2
    lappend rows [list [expr {[lindex $row 0] * 1e6}] [expr {7 * ($s1 + $s2 + $s3 + $s4) + $t0 + 2 * $t1 + 4 * $t2}]]
}
set code [write_data lock_code $rows]
draw plot_lock "set xlabel 'time (us)'\nset ylabel 'output, differential (V)'\nset y2label 'code k'\nset ytics nomirror\nset y2tics\nset key top right\nplot '$output' using 1:2 with lines lw 0.5 title 'output', '$code' using 1:2 axes x1y2 with steps lw 2 title 'code'"

# dynamic-range sweep of the model: locked level, and code with R, against input
set lines {}
set codes {}
foreach corner $corners {
    set rows [measure::read_table [required [file join $range $corner dynamic_range.txt]] 6]
    set data [write_data range_$corner $rows]
    lappend lines "'$data' using 1:5 with points pt 7 ps 0.3 title '$corner'"
    lappend codes "'$data' using 1:(\$2 + 36 * \$3) with steps title '$corner'"
}
draw plot_dynamic_range "set terminal pngcairo size 640,560 font 'sans,10' noenhanced\nset output '[file join $out plot_dynamic_range.png]'\nset multiplot layout 2,1\nset ylabel 'locked level (dB)'\nset yrange \[-4:4\]\nset key bottom left\nplot [join $lines {, }]\nset xlabel 'input at the antenna (dBm)'\nset ylabel 'code + 36 R'\nset yrange \[0:110\]\nset key top right\nplot [join $codes {, }]\nunset multiplot"

puts "plots in $out"
