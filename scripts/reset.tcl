# reset test: tests/logic/search_reset_tb.sv in Icarus, figure unknowns
source [file join [file dirname [file normalize [info script]]] logic.tcl]

if {[catch {
    set folder [icarus::folder reset_bench]
    set text [icarus::run reset search_reset_tb \
        {tests/logic/search_reset_tb.sv rtl/gieva_search.sv} $folder]
    set figures [icarus::figures $text unknowns]
} message]} {
    puts stderr "reset: $message"
    exit 1
}
puts "unknowns = [dict get $figures unknowns]"
