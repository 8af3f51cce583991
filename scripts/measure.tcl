# Measurements on ngspice results: gain line fit, AGC envelope and settling, THD

namespace eval measure {}

# Read a whitespace-separated numeric table, one row a line. Blank lines are
# skipped; anything that is not a number is an error, never a silent zero.
proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set rows {}
    set line_number 0
    while {[gets $handle line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $columns} {
            close $handle
            error "$path:$line_number: expected $columns columns, got '$line'"
        }
        set row {}
        foreach field [lrange $fields 0 [expr {$columns - 1}]] {
            if {![string is double -strict $field]} {
                close $handle
                error "$path:$line_number: not a number: '$field'"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# Least-squares line y = a + b x
proc measure::linefit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "line fit needs two or more points in pairs"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "line fit needs two distinct x values"
    }
    set b [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set a [expr {($sy - $b * $sx) / $count}]
    return [list $a $b]
}

# Gain table rows {n t gain_db}: code index k = 7n + t. Returns a dict with the
# range over all codes, the largest deviation from the fitted line, the mean
# deviation of the n = 0 block and the line's slope per code.
proc measure::gain_report {rows} {
    set xs {}; set ys {}
    foreach row $rows {
        lassign $row n t gain
        lappend xs [expr {7 * $n + $t}]
        lappend ys $gain
    }
    lassign [linefit $xs $ys] a b
    set worst 0.0
    set n0_sum 0.0; set n0_count 0
    foreach row $rows x $xs y $ys {
        set deviation [expr {$y - ($a + $b * $x)}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
        if {[lindex $row 0] == 0} {
            set n0_sum [expr {$n0_sum + $deviation}]
            incr n0_count
        }
    }
    set sorted [lsort -real $ys]
    set result [dict create \
        range_db [expr {[lindex $sorted end] - [lindex $sorted 0]}] \
        fit_err_db [expr {abs($worst)}] \
        step_db $b]
    if {$n0_count > 0} {
        dict set result n0_offset_db [expr {$n0_sum / $n0_count}]
    }
    return $result
}

# Per-period envelope of a sampled waveform from start on: a list of
# {period_end half_peak_to_peak}, whole periods only.
proc measure::envelope {samples start period} {
    set envelope {}
    set window_end [expr {$start + $period}]
    set high -1e99; set low 1e99; set seen 0
    foreach sample $samples {
        lassign $sample time value
        if {$time < $start} continue
        while {$time >= $window_end} {
            if {$seen} {
                lappend envelope [list $window_end [expr {($high - $low) / 2.0}]]
            }
            set high -1e99; set low 1e99; set seen 0
            set window_end [expr {$window_end + $period}]
        }
        if {$value > $high} { set high $value }
        if {$value < $low} { set low $value }
        set seen 1
    }
    return $envelope
}

# Settling of the AGC output. The final amplitude is the mean envelope over the
# last tail seconds; settle is the last period end, from enable, whose envelope
# lies outside final +-window_db. Also the output level against target (peak)
# and the mean output (offset) over the tail.
proc measure::settle_report {samples enable period tail window_db target} {
    set envelope [envelope $samples $enable $period]
    if {[llength $envelope] < 4} {
        error "too few periods after enable"
    }
    set stop [lindex $envelope end 0]
    set sum 0.0; set count 0
    foreach entry $envelope {
        lassign $entry time amplitude
        if {$time - $period >= $stop - $tail - 1e-12} {
            set sum [expr {$sum + $amplitude}]
            incr count
        }
    }
    if {$count == 0} {
        error "no whole period in the last $tail s"
    }
    set final [expr {$sum / $count}]
    if {$final <= 0} {
        error "output has no amplitude"
    }
    set settle 0.0
    foreach entry $envelope {
        lassign $entry time amplitude
        set level [expr {$amplitude > 0 ? 20.0 * log10($amplitude / $final) : -1e9}]
        if {abs($level) > $window_db} {
            set settle [expr {$time - $enable}]
        }
    }

    # offset: time average over the tail, segments clipped to its ends
    set from [expr {$stop - $tail}]
    set area 0.0; set span 0.0; set previous {}
    foreach sample $samples {
        if {$previous ne ""} {
            lassign $previous t0 v0
            lassign $sample t1 v1
            set a [expr {max($t0, $from)}]
            set b [expr {min($t1, $stop)}]
            if {$b > $a && $t1 > $t0} {
                set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
                set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
                set span [expr {$span + $b - $a}]
            }
        }
        set previous $sample
    }
    if {$span <= 0} {
        error "no samples in the tail"
    }
    return [dict create settle_us [expr {$settle * 1e6}] \
        out_db [expr {20.0 * log10($final / $target)}] \
        offset_mv [expr {1000.0 * $area / $span}] \
        final_amplitude $final]
}

# Linear interpolation of a sorted sample list at time
proc measure::interpolate {samples time} {
    set previous {}
    foreach sample $samples {
        if {[lindex $sample 0] >= $time} {
            if {$previous eq ""} {
                return [lindex $sample 1]
            }
            lassign $previous t0 v0
            lassign $sample t1 v1
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $sample
    }
    error "time $time lies past the last sample"
}

# THD in dBc of a tone at frequency over periods whole periods from start, harmonics 2 to 9.
# A least-squares fit on the simulator's own timepoints of the nine harmonics and a cubic
# background: no resampling, so no interpolation error between timepoints, and a coupling
# network still settling (a slow offset under the tone) is taken out, not read as distortion.
proc measure::thd {samples frequency start periods} {
    set length [expr {$periods / double($frequency)}]
    set stop [expr {$start + $length}]
    set edge [expr {1e-6 * $length}]
    if {$start < [lindex $samples 0 0] - $edge || $stop > [lindex $samples end 0] + $edge} {
        error "samples do not cover $start to $stop s"
    }
    set pi [expr {acos(-1)}]
    # unknowns: background 1, u, u^2, u^3 (u from -1 to 1 over the window), then cos and sin
    # of harmonics 1 to 9
    set size [expr {4 + 2 * 9}]
    for {set i 0} {$i < $size} {incr i} {
        set vector($i) 0.0
        for {set j 0} {$j < $size} {incr j} { set matrix($i,$j) 0.0 }
    }
    set count 0
    foreach sample $samples {
        lassign $sample time value
        if {$time < $start - $edge || $time > $stop + $edge} continue
        incr count
        set x [expr {($time - $start) / $length}]
        set u [expr {2.0 * $x - 1.0}]
        set row [list 1.0 $u [expr {$u * $u}] [expr {$u * $u * $u}]]
        for {set h 1} {$h <= 9} {incr h} {
            set phase [expr {2.0 * $pi * $h * $frequency * ($time - $start)}]
            lappend row [expr {cos($phase)}] [expr {sin($phase)}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set ri [lindex $row $i]
            set vector($i) [expr {$vector($i) + $ri * $value}]
            for {set j $i} {$j < $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + $ri * [lindex $row $j]}]
            }
        }
    }
    # nine harmonics need at least two points a period of the ninth, and then some
    if {$count < 2 * $size} {
        error "$count timepoints from $start to $stop s, too few for the fit"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $i} {incr j} { set matrix($i,$j) $matrix($j,$i) }
    }
    set coefficients [solve_linear matrix vector $size]
    set fundamental 0.0
    set harmonic_power 0.0
    for {set h 1} {$h <= 9} {incr h} {
        set a [lindex $coefficients [expr {4 + 2 * ($h - 1)}]]
        set b [lindex $coefficients [expr {5 + 2 * ($h - 1)}]]
        set power [expr {$a * $a + $b * $b}]
        if {$h == 1} {
            set fundamental $power
        } else {
            set harmonic_power [expr {$harmonic_power + $power}]
        }
    }
    if {$fundamental <= 0} {
        error "no fundamental"
    }
    if {$harmonic_power <= 0} {
        return -400.0
    }
    return [expr {10.0 * log10($harmonic_power / $fundamental)}]
}

# Solve the size x size system in the arrays named by matrix_name (i,j) and vector_name (i) by
# Gaussian elimination with partial pivoting; a singular system is an error.
proc measure::solve_linear {matrix_name vector_name size} {
    upvar 1 $matrix_name m $vector_name v
    set scale 0.0
    for {set i 0} {$i < $size} {incr i} {
        set scale [expr {max($scale, abs($m($i,$i)))}]
    }
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set i [expr {$col + 1}]} {$i < $size} {incr i} {
            if {abs($m($i,$col)) > abs($m($pivot,$col))} { set pivot $i }
        }
        if {abs($m($pivot,$col)) <= 1e-12 * $scale} {
            error "singular fit: the timepoints do not separate the harmonics"
        }
        if {$pivot != $col} {
            for {set j 0} {$j < $size} {incr j} {
                set keep $m($col,$j); set m($col,$j) $m($pivot,$j); set m($pivot,$j) $keep
            }
            set keep $v($col); set v($col) $v($pivot); set v($pivot) $keep
        }
        for {set i [expr {$col + 1}]} {$i < $size} {incr i} {
            set factor [expr {$m($i,$col) / $m($col,$col)}]
            if {$factor == 0.0} continue
            for {set j $col} {$j < $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($col,$j)}]
            }
            set v($i) [expr {$v($i) - $factor * $v($col)}]
        }
    }
    set x [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $v($i)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $m($i,$j) * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / $m($i,$i)}]
    }
    return $x
}
