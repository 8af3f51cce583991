# Stock OpenROAD flow on gieva_search, with its violations and derated slack

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_reports.tcl]

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "FLOW_HOME does not name the OpenROAD flow"
    exit 1
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set corners {slow fast}

# fresh run
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set log [file join $work flow.log]
set start [clock milliseconds]
set status [catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work finish drc >& $log
}]
puts stderr [format "flow: %.0f s, log in %s" [expr {([clock milliseconds] - $start) / 1000.0}] $log]
if {$status} {
    puts stderr "flow failed:"
    puts stderr [join [lrange [split [flow_reports::read_file $log] \n] end-20 end] \n]
    exit 1
}

# figures
set reports [file join $work reports ihp-sg13g2 gieva_search base]
set results [file join $work results ihp-sg13g2 gieva_search base]
set metrics [file join $work logs ihp-sg13g2 gieva_search base 5_2_route.json]
if {[catch {
    flow_reports::check_derate [file join $results 6_final.sdc]
    set violations [expr {
        [flow_reports::route_violations $metrics [file join $reports 5_route_drc.rpt]]
        + [flow_reports::drc_violations [file join $reports 6_drc.lyrdb]]
        + [flow_reports::antenna_violations $metrics]
    }]
    set slacks [flow_reports::corner_slacks [file join $reports 6_corner_timing.rpt]]
    set setup [flow_reports::worst_slack $slacks max $corners]
    set hold [flow_reports::worst_slack $slacks min $corners]
} message]} {
    puts stderr "flow reports: $message"
    exit 1
}

puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
