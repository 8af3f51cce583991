# Figures from the reports of the stock OpenROAD flow

namespace eval flow_reports {
    # Global density and coverage rules of the kit's minimal deck. They are judged on a whole
    # die after fill, and no block of this size meets them on its own, so they are not counted.
    variable density_rules {
        AFil.g/g1 AFil.g2/g3 GFil.g LBE.i
        M1.j/k M2.j/k M3.j/k M4.j/k M5.j/k
        M1Fil.h/k M2Fil.h/k M3Fil.h/k M4Fil.h/k M5Fil.h/k
        TM1.c/d TM2.c/d
    }
}

proc flow_reports::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Last value of a key in an ORFS metrics file, which holds one "key": value a line. A key can
# appear more than once (check_antennas runs in the repair loop and again at the end), and the
# last one is the final state.
proc flow_reports::metric {path key} {
    set found 0
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*"([^"]+)"\s*:\s*([^,]*?)\s*,?\s*$} $line -> name value] && $name eq $key} {
            set found 1
            set last $value
        }
    }
    if {!$found} {
        error "$path has no $key"
    }
    if {![string is entier -strict $last] || $last < 0} {
        error "$path: $key is not a count: '$last'"
    }
    return $last
}

# Violations left by the detailed router, from its metrics, checked against its own DRC report
proc flow_reports::route_violations {metrics drc_report} {
    set count [metric $metrics detailedroute__route__drc_errors]
    set listed [regexp -all -line {^violation type:} [read_file $drc_report]]
    if {$listed != $count} {
        error "$metrics counts $count routing violations, $drc_report lists $listed"
    }
    return $count
}

proc flow_reports::antenna_violations {metrics} {
    return [metric $metrics detailedroute__antenna__violating__nets]
}

# Markers in KLayout's report database, less the density rules
proc flow_reports::drc_violations {lyrdb} {
    variable density_rules
    set text [read_file $lyrdb]
    if {![regexp {<report-database>.*<items>.*</items>\s*</report-database>} $text]} {
        error "$lyrdb is not a complete report database"
    }
    set count 0
    foreach item [regexp -all -inline {<item>.*?</item>} $text] {
        if {![regexp {<category>'?([^<']+)'?</category>} $item -> rule]} {
            error "$lyrdb has a marker without a rule"
        }
        if {$rule ni $density_rules} {
            incr count
        }
    }
    return $count
}

# The derate must be in the constraints that the final timing was run with
proc flow_reports::check_derate {sdc {early 0.95} {late 1.05}} {
    set derates {}
    foreach line [split [read_file $sdc] \n] {
        if {[regexp {^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$} $line -> side value]} {
            if {![string is double -strict $value]} {
                error "$sdc: derate is not a number: '$value'"
            }
            dict set derates $side $value
        }
    }
    foreach side {early late} {
        if {![dict exists $derates $side]} {
            error "$sdc has no $side derate on cells and nets"
        }
        if {abs([dict get $derates $side] - [set $side]) > 1e-6} {
            error "$sdc: $side derate is [dict get $derates $side], not [set $side]"
        }
    }
}

# Worst slack of each corner and type (max for setup, min for hold) in an OpenSTA path report
# of report_checks runs with one corner each: a dict of corner, then type, to slack.
proc flow_reports::corner_slacks {path} {
    set worst {}
    set type ""
    set corner ""
    set line_number 0
    foreach line [split [read_file $path] \n] {
        incr line_number
        if {[regexp {^Startpoint:} $line]} {
            set type ""
            set corner ""
        } elseif {[regexp {^Path Type:\s*(\S+)} $line -> type]} {
            if {$type ni {max min}} {
                error "$path:$line_number: unknown path type '$type'"
            }
        } elseif {[regexp {^(?:Corner|Scene):\s*(\S+)} $line -> name]} {
            set corner $name
        } elseif {[regexp {^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)} $line -> value]} {
            if {![string is double -strict $value]} {
                error "$path:$line_number: slack is not a number: '$value'"
            }
            if {$type eq "" || $corner eq ""} {
                error "$path:$line_number: slack outside a path with a type and a corner"
            }
            if {![dict exists $worst $corner $type] || $value < [dict get $worst $corner $type]} {
                dict set worst $corner $type $value
            }
            set type ""
            set corner ""
        } elseif {[regexp {slack} $line]} {
            error "$path:$line_number: unread slack line '[string trim $line]'"
        }
    }
    if {[dict size $worst] == 0} {
        error "$path holds no path"
    }
    return $worst
}

# Worst slack of one type (max for setup, min for hold) over the corners, each of which must be there
proc flow_reports::worst_slack {slacks type corners} {
    set worst ""
    foreach corner $corners {
        if {![dict exists $slacks $corner $type]} {
            error "no $type path at corner $corner"
        }
        set value [dict get $slacks $corner $type]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}
