# Figures of the block runs turned into the parameters of model/gieva_model.sv

namespace eval model {}

# Every "name = v1 v2 ..." line of a log whose name starts with prefix, as a dict of lists.
# A value that is not a number is an error.
proc model::figures {path prefix} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set found [dict create]
    while {[gets $handle line] >= 0} {
        if {![regexp {^(\S+)\s*=\s*(.+)$} [string trim $line] -> name values]} continue
        if {[string first $prefix $name] != 0} continue
        foreach value $values {
            if {![string is double -strict $value]} {
                close $handle
                error "$path: $name has '$value', not a number"
            }
        }
        dict set found $name $values
    }
    close $handle
    return $found
}

# one figure with count values, or an error naming what is missing
proc model::take {found name count} {
    if {![dict exists $found $name]} {
        error "no figure $name"
    }
    set values [dict get $found $name]
    if {[llength $values] != $count} {
        error "$name has [llength $values] values, not $count"
    }
    return $values
}

# Midband gain of a one-pole band-pass that has gain_db at frequency between its edges
proc model::midband_db {gain_db frequency low_hz high_hz} {
    return [expr {$gain_db + 10.0 * log10(1.0 + ($low_hz / $frequency) ** 2)
                  + 10.0 * log10(1.0 + ($frequency / $high_hz) ** 2)}]
}

# The edges of one stage of a chain of count equal one-pole stages, from the chain's edges
proc model::stage_edges {low_hz high_hz count} {
    set shrink [expr {sqrt(2.0 ** (1.0 / $count) - 1.0)}]
    return [list [expr {$low_hz * $shrink}] [expr {$high_hz / $shrink}]]
}

# Detector reading held = gain * amplitude - offset, from two amplitudes in either order
proc model::reading {amplitude_a held_a amplitude_b held_b} {
    if {$amplitude_a == $amplitude_b} {
        error "the two amplitudes are equal"
    }
    set gain [expr {($held_a - $held_b) / ($amplitude_a - $amplitude_b)}]
    set offset [expr {$gain * $amplitude_a - $held_a}]
    return [list $gain $offset]
}

# Time constant of a first-order approach that reaches 90% rise_s after start_s
proc model::attack_ns {start_s rise_s} {
    if {$rise_s <= $start_s} {
        error "the detector reached 90% before it was released"
    }
    return [expr {($rise_s - $start_s) / log(10.0) * 1e9}]
}

# Droop time constant from a hold that fell from first to last over span_s; none is 1 s
proc model::droop_us {first last span_s} {
    if {$first <= 0 || $last <= 0} {
        error "the hold is not above VM"
    }
    if {$last >= $first} {
        return 1e6
    }
    return [expr {$span_s / log($first / $last) * 1e6}]
}

# Parameters of gieva_model from the figures of the coarse, fine and detector runs, as a dict
proc model::parameters {coarse fine peak} {
    set frequency 2e6
    set params [dict create]

    # coarse: four equal stages, edges from the chain with every stage high
    lassign [take $coarse coarse_0 3] low_chain_db
    lassign [take $coarse coarse_4 3] high_chain_db low_edge high_edge
    lassign [stage_edges $low_edge $high_edge 4] stage_low stage_high
    dict set params COARSE_LOW_DB  [midband_db [expr {$low_chain_db / 4.0}] $frequency $stage_low $stage_high]
    dict set params COARSE_HIGH_DB [midband_db [expr {$high_chain_db / 4.0}] $frequency $stage_low $stage_high]
    dict set params COARSE_FL_HZ $stage_low
    dict set params COARSE_FH_HZ $stage_high
    dict set params COARSE_SAT_V [lindex [take $coarse coarse_limit 1] 0]

    # fine: its own edges at every T, the low edge from T = 7
    set fine_low [lindex [take $fine fine_7 3] 1]
    dict set params FINE_FL_HZ $fine_low
    for {set t 0} {$t <= 7} {incr t} {
        lassign [take $fine fine_$t 3] gain_db - high_edge
        dict set params FINE${t}_DB [midband_db $gain_db $frequency $fine_low $high_edge]
        dict set params FINE${t}_FH_HZ $high_edge
    }
    dict set params FINE_SAT_V [lindex [take $fine fine_limit 1] 0]
    dict set params OUT_CM_V [lindex [take $fine fine_cm 1] 0]

    # detector: released at 100 ns, read 750 ns later, droop from 1.6 to 3.6 us
    dict set params PEAK_FL_HZ [lindex [take $peak peak_fl 1] 0]
    lassign [take $peak peak_0.1 5] amplitude_a held_a rise_a first_a last_a
    lassign [take $peak peak_0.05 5] amplitude_b held_b
    lassign [reading $amplitude_a $held_a $amplitude_b $held_b] gain offset
    dict set params PEAK_GAIN $gain
    dict set params PEAK_OFFSET_V $offset
    dict set params PEAK_ATTACK_NS [attack_ns 100e-9 $rise_a]
    dict set params PEAK_DROOP_US [droop_us $first_a $last_a 2e-6]

    # taps above VM
    lassign [take $peak peak_vm 1] vm
    dict set params VM_V $vm
    set taps [take $peak peak_taps 5]
    for {set i 1} {$i <= 5} {incr i} {
        dict set params TAP${i}_V [expr {[lindex $taps [expr {$i - 1}]] - $vm}]
    }
    lassign [take $peak peak_wide_taps 2] wide_low wide_high
    dict set params TAP3_WIDE_V [expr {$wide_low - $vm}]
    dict set params TAP4_WIDE_V [expr {$wide_high - $vm}]
    dict set params VREF_V 0.7
    return $params
}

# The parameter list for the model's instance, as a macro in a file for the testbench
proc model::write_parameters {params path} {
    set items {}
    dict for {name value} $params {
        lappend items [format ".%s(%.6g)" $name $value]
    }
    set handle [open $path w]
    puts $handle "// Generated by scripts/model.tcl from the block runs of one corner; do not edit."
    puts $handle "`define GIEVA_MODEL_PARAMETERS [join $items {, }]"
    close $handle
}
