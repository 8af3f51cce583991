# logic bench: gieva_search around the channel model in Icarus, figures failures and checks

namespace eval icarus {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The folder of a run: SIGNOFF_DIR, or build/NAME outside the sign-off
proc icarus::folder {name} {
    variable root
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build $name]
    }
    file mkdir $folder
    return $folder
}

# Compile and run one bench in the folder, leaving NAME.log there. A compile error, a non-zero
# exit of vvp or a missing log is an error.
proc icarus::run {name top sources folder} {
    variable root
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    file delete $image $log
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$paths 2>@1} message]} {
        error "$name: the bench does not compile: $message"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n $image > $log 2>@1} message]
    cd $here
    if {![file readable $log]} {
        error "$name: vvp left no log: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        set tail [join [lrange [split [string trimright $text] \n] end-9 end] \n]
        error "$name: vvp failed ($message), see $log:\n$tail"
    }
    return $text
}

# Each name printed exactly once as "name = integer"; anything else is an error
proc icarus::figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line -> name value]} continue
        if {$name ni $names} continue
        set value [string trim $value]
        if {![string is integer -strict $value]} {
            error "$name is not an integer: '$line'"
        }
        if {[dict exists $figures $name]} {
            error "$name printed twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no '$name = N' line"
        }
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        set folder [icarus::folder logic_bench]
        set text [icarus::run logic gieva_logic_tb \
            {benches/logic/gieva_logic_tb.sv model/gieva_rf_front_end.sv model/gieva_model.sv rtl/gieva_search.sv} $folder]
        set figures [icarus::figures $text {failures checks}]
    } message]} {
        puts stderr "logic: $message"
        exit 1
    }
    foreach line [split $text \n] {
        if {[string match "failed at *" $line]} {
            puts $line
        }
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
