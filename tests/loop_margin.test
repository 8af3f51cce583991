# Tests of the loop-gain measurement in benches/loop_buf.sp, run in ngspice on a loop with a known answer
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# The bench's own lines, from the current-injection result to the worst-case update
proc margin_lines {} {
    set deck [open [file join $::root benches loop_buf.sp]]
    set lines [split [read $deck] \n]
    close $deck
    set first [lsearch -regexp $lines {^\s*let ia = }]
    set worst [lsearch -regexp $lines {^\s*set worst = "\$&pm"}]
    if {$first < 0 || $worst < $first} { error "margin lines not found in loop_buf.sp" }
    return [join [lrange $lines $first [expr {$worst + 2}]] \n]
}

# A transconductor into R1 || C1, then R2 into C2 || Rb || Cb and back to its input. The
# injection point sees finite impedance on both sides, so voltage injection alone would read
# wrong and only the combination of both injections gives the return ratio.
proc run_loop {gm c1_values} {
    set work [makeDirectory loop_margin]
    set case 0
    set body ""
    foreach c1 $c1_values {
        append body "  if \$state = $case\n    alter c1 $c1\n  end\n"
        incr case
    }
    set states {}
    for {set state 0} {$state < $case} {incr state} { lappend states $state }
    set deck [file join $work loop.sp]
    set out [open $deck w]
    puts $out "loop margin test
g1 out 0 b 0 $gm
r1 out 0 10k
c1 out 0 10p
r2 out r 1k
c2 r 0 1p
vinj b r dc 0 ac 0
iinj 0 b dc 0 ac 0
rb b 0 100k
cb b 0 0.5p
.control
set worst = 1000
set failed = 0
foreach state $states
$body
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 1k 10g
  let tv = -v(r) / v(b)
  set vplot = \$curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 1k 10g
[margin_lines]

  let s = 2 * pi * frequency * j(1)
  let c1_now = @c1\[capacitance\]
  let zb = 1 / (1 / 100k + s * 0.5p)
  let zr = 1 / (s * 1p + 1 / zb)
  let zout = 1 / (1 / 10k + s * c1_now + 1 / (1k + zr))
  let exact = $gm * zout * zr / (1k + zr)
  let edb = db(exact)
  let eph = 180 / pi * cph(exact)
  meas ac efc when edb=0 fall=last
  meas ac ephc find eph at=efc
  let epm = 180 + ephc
  echo \"exact_pm_\$state = \$&epm\"
end
echo \"worst = \$worst\"
echo \"failed = \$failed\"
.endc
.end"
    close $out
    catch {exec ngspice -b $deck 2>@1} log
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

test margin-known "phase margin of a two-pole loop against its formula" -body {
    set result [run_loop 5m {10p}]
    expr {abs([dict get $result pm_fast0_deg] - [dict get $result exact_pm_0]) < 0.5}
} -result 1

test margin-worst-order "worst margin whichever order the cases come in" -body {
    set one [run_loop 5m {10p 40p}]
    set two [run_loop 5m {40p 10p}]
    set low [expr {min([dict get $one exact_pm_0], [dict get $one exact_pm_1])}]
    list [expr {abs([dict get $one worst] - $low) < 0.5}] [expr {abs([dict get $two worst] - $low) < 0.5}] \
        [expr {[dict get $one exact_pm_0] < [dict get $one exact_pm_1] - 10}]
} -result {1 1 1}

test margin-no-crossover "a loop that never reaches 0 dB is flagged" -body {
    set result [run_loop 10u {10p}]
    list [dict get $result failed] [dict exists $result pm_fast0_deg]
} -result {1 0}

cleanupTests
