# model bench: block runs at this corner feed gieva_model, whose gain at every setting of n and T
# is held against the transistors' (benches/gain.sp) at the same corner
source [file join [file dirname [info script]] model_params.tcl]
source [file join [file dirname [info script]] measure.tcl]

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)

# A deck of benches/ with the corner's header and netlist in front, run in the bench's folder
proc simulate {deck name} {
    global root folder env
    set handle [open [file join $root $deck] r]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set run [file join $folder $name.sp]
    set handle [open $run w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle $body
    close $handle
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $run > $log 2>@1} message]} {
        puts stderr "model: ngspice failed on $name: $message (see $log)"
        exit 1
    }
    if {![catch {exec grep -E {Error|error:|Timestep too small|aborted} $log} found]} {
        puts stderr "model: $name: $found"
        exit 1
    }
    return $log
}

cd $folder
set coarse [model::figures [simulate benches/model/coarse.sp coarse] coarse_]
set fine   [model::figures [simulate benches/model/fine.sp fine] fine_]
set peak   [model::figures [simulate benches/model/peak.sp peak] peak_]
simulate benches/gain.sp gain

# the transistors' gain at 2 MHz, one "n t gain" line each
set transistors [dict create]
foreach row [measure::read_table [file join $folder gain_codes.txt] 3] {
    lassign $row n t gain
    dict set transistors "[expr {int($n)}] [expr {int($t)}]" $gain
}

# the model with this corner's parameters, through the same 40 settings
set params [model::parameters $coarse $fine $peak]
model::write_parameters $params [file join $folder parameters.svh]
if {[catch {
    file delete [file join $folder model_gain.txt]
    exec iverilog -g2012 -o [file join $folder model.vvp] [file join $folder parameters.svh] \
        [file join $root model gieva_model.sv] [file join $root model gieva_model_gain_tb.sv]
    exec vvp -n [file join $folder model.vvp] > [file join $folder model_run.log]
} message]} {
    puts stderr "model: the model did not run: $message"
    exit 1
}
set modelled [dict create]
foreach row [measure::read_table [file join $folder model_gain.txt] 3] {
    lassign $row n t gain
    dict set modelled "[expr {int($n)}] [expr {int($t)}]" $gain
}

# worst difference over every setting; a setting missing on either side is an error
set worst -1.0
for {set n 0} {$n <= 4} {incr n} {
    for {set t 0} {$t <= 7} {incr t} {
        foreach side {transistors modelled} {
            if {![dict exists [set $side] "$n $t"]} {
                puts stderr "model: no gain of the $side for n = $n, T = $t"
                exit 1
            }
        }
        set error [expr {abs([dict get $modelled "$n $t"] - [dict get $transistors "$n $t"])}]
        if {$error > $worst} {
            set worst $error
            set worst_code [expr {7 * $n + $t}]
        }
    }
}
dict for {name value} $params {
    puts [format "%s = %.6g" [string tolower $name] $value]
}
puts [format "gain_err_db = %.3f" $worst]
puts "worst_code = $worst_code"
