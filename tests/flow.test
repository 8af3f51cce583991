# Tests of scripts/flow_reports.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts flow_reports.tcl]
set cases [file join [file dirname [info script]] cases flow]

# timing
test slack-known "worst setup and hold of each corner" -body {
    set slacks [flow_reports::corner_slacks [file join $cases corner_timing.rpt]]
    format "%.3f %.3f %.3f %.3f" [dict get $slacks slow max] [dict get $slacks slow min] \
        [dict get $slacks fast max] [dict get $slacks fast min]
} -result "4.720 0.250 9.440 -0.042"

test slack-worst-slow-first "slow corner first: setup worst first, hold worst last" -body {
    set slacks [flow_reports::corner_slacks [file join $cases corner_timing.rpt]]
    format "%.3f %.3f" [flow_reports::worst_slack $slacks max {slow fast}] \
        [flow_reports::worst_slack $slacks min {slow fast}]
} -result "4.720 -0.042"

test slack-worst-fast-first "fast corner first: setup worst last, hold worst first" -body {
    set slacks [flow_reports::corner_slacks [file join $cases corner_timing_fast_first.rpt]]
    format "%.3f %.3f" [flow_reports::worst_slack $slacks max {slow fast}] \
        [flow_reports::worst_slack $slacks min {slow fast}]
} -result "4.720 -0.042"

test slack-missing-corner "a corner without paths fails" -body {
    set slacks [flow_reports::corner_slacks [file join $cases corner_timing_slow_only.rpt]]
    flow_reports::worst_slack $slacks max {slow fast}
} -returnCodes error -match glob -result "no max path at corner fast"

test slack-garbled "a garbled slack fails" -body {
    flow_reports::corner_slacks [file join $cases corner_timing_garbled.rpt]
} -returnCodes error -match glob -result "*slack is not a number: '4.7.2'"

test slack-no-corner "a path without its corner fails" -body {
    flow_reports::corner_slacks [file join $cases corner_timing_no_corner.rpt]
} -returnCodes error -match glob -result "*outside a path*"

test slack-missing-file "a missing report fails" -body {
    flow_reports::corner_slacks [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result "cannot read*"

# violations
test route-known "routing violations from the metrics, as listed" -body {
    flow_reports::route_violations [file join $cases route.json] [file join $cases route_drc.rpt]
} -result 3

test route-disagree "metrics and report that disagree fail" -body {
    flow_reports::route_violations [file join $cases route.json] [file join $cases route_drc_two.rpt]
} -returnCodes error -match glob -result "*counts 3 routing violations*lists 2"

test route-garbled "a garbled count fails" -body {
    flow_reports::route_violations [file join $cases route_garbled.json] [file join $cases route_drc.rpt]
} -returnCodes error -match glob -result "*is not a count: '3.5e'"

test route-no-count "metrics without the count fail" -body {
    flow_reports::route_violations [file join $cases route_no_count.json] [file join $cases route_drc.rpt]
} -returnCodes error -match glob -result "*has no detailedroute__route__drc_errors"

test antenna-last "the last antenna check counts" -body {
    flow_reports::antenna_violations [file join $cases route.json]
} -result 2

test drc-known "DRC markers less the density rules" -body {
    flow_reports::drc_violations [file join $cases drc.lyrdb]
} -result 2

test drc-truncated "a cut-off report database fails" -body {
    flow_reports::drc_violations [file join $cases drc_truncated.lyrdb]
} -returnCodes error -match glob -result "*not a complete report database"

test drc-no-rule "a marker without its rule fails" -body {
    flow_reports::drc_violations [file join $cases drc_no_rule.lyrdb]
} -returnCodes error -match glob -result "*marker without a rule"

test drc-missing "a missing report database fails" -body {
    flow_reports::drc_violations [file join $cases no_such.lyrdb]
} -returnCodes error -match glob -result "cannot read*"

# derate
test derate-present "5% early and late derate passes" -body {
    flow_reports::check_derate [file join $cases final.sdc]
} -result ""

test derate-missing "no late derate fails" -body {
    flow_reports::check_derate [file join $cases derate_missing.sdc]
} -returnCodes error -match glob -result "*has no late derate*"

test derate-wrong "a 10% late derate fails" -body {
    flow_reports::check_derate [file join $cases derate_wrong.sdc]
} -returnCodes error -match glob -result "*late derate is 1.1000, not 1.05"

cleanupTests
