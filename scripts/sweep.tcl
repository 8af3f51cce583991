# Reading and summing up agc runs of an input-level sweep

namespace eval sweep {}

# one "name = value" figure from a log; missing or not a number is an error
proc sweep::figure {path name} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
        error "$path has no $name"
    }
    if {![string is double -strict $value]} {
        error "$path: $name is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# One run folder, named CORNER_pin_dbm_LEVEL, holding run.log and post.log
proc sweep::read_run {dir} {
    set name [file tail $dir]
    if {![regexp {^(.+)_pin_dbm_(-?[0-9.]+)$} $name -> corner level]} {
        error "not a sweep run folder: $name"
    }
    set log [file join $dir run.log]
    set post [file join $dir post.log]
    return [dict create corner $corner pin_dbm [expr {double($level)}] \
        code [expr {round([figure $log code])}] \
        r [expr {round([figure $log rf_code])}] \
        locked [expr {round([figure $log locked])}] \
        settle_us [figure $post settle_us] \
        out_db [figure $post out_db]]
}

# A run misses when it is not locked, its level is outside +-2 dB or it settles after 16 us
proc sweep::misses {run} {
    set reasons {}
    if {[dict get $run locked] != 1} {lappend reasons "not locked"}
    if {abs([dict get $run out_db]) > 2.0} {lappend reasons "level"}
    if {[dict get $run settle_us] > 16.0} {lappend reasons "settle"}
    return $reasons
}

# Worst level (largest |out_db|), longest settle and the count of misses, per corner
proc sweep::summary {runs} {
    set result [dict create]
    foreach run $runs {
        set corner [dict get $run corner]
        if {![dict exists $result $corner]} {
            dict set result $corner [dict create runs 0 misses 0 worst_db 0.0 worst_db_at {} \
                worst_settle_us -1.0 worst_settle_at {}]
        }
        set entry [dict get $result $corner]
        dict incr entry runs
        if {[llength [misses $run]] > 0} {dict incr entry misses}
        set level [dict get $run out_db]
        if {[dict get $entry worst_db_at] eq "" || abs($level) > abs([dict get $entry worst_db])} {
            dict set entry worst_db $level
            dict set entry worst_db_at [dict get $run pin_dbm]
        }
        set settle [dict get $run settle_us]
        if {$settle > [dict get $entry worst_settle_us]} {
            dict set entry worst_settle_us $settle
            dict set entry worst_settle_at [dict get $run pin_dbm]
        }
        dict set result $corner $entry
    }
    return $result
}

# The run folders of a sweep: RUNS/spec/agc/*, or RUNS/*/spec/agc/* where each corner ran on its
# own; none is an error
proc sweep::run_folders {runs_dir} {
    set folders [glob -nocomplain -type d -directory [file join $runs_dir spec agc] *_pin_dbm_*]
    foreach part [glob -nocomplain -type d -directory $runs_dir *] {
        lappend folders {*}[glob -nocomplain -type d -directory [file join $part spec agc] *_pin_dbm_*]
    }
    if {[llength $folders] == 0} {
        error "no agc runs under $runs_dir"
    }
    return [lsort $folders]
}
