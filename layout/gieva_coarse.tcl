# gieva_coarse layout from the kit's Magic device generators, written to build/layout

# sizes in um, as in xschem/gieva_coarse.sch (w is the total width of a device)
set cap_side 81.6
set rp_w 0.5
set rp_l 60
set rf_w 1.0
set rf_l 3.7
set rb_w 1.0
set rb_l 146
set rl_w 1.0
set rl_l 71.5
# name   {w l ng}
# The tail fingers stay 8 um wide, as the IB diode's. With 20 um fingers the kit's model gives
# the tails 1.7 to 1.8 times the current that the 10x mirror is meant to give.
array set mos {
    fast   {20 0.5 2}
    pair   {40 0.5 4}
    bypass {10 0.13 2}
    tail   {80 1 10}
    footer {10 0.13 2}
    diode  {8 1 1}
    dfoot  {1 0.13 1}
    ibpd   {0.5 0.13 1}
    load   {64 0.5 4}
    header {20 0.13 4}
    cmpd   {0.5 0.13 1}
}

# grid
set gap 1.2
set pitch 0.8
set track_w 0.3

# Upper tracks take the top row's pins and lower tracks the bottom row's, so no stub of one row
# can cross a stub of the other. Nets on both rows have a track in each zone, joined in Metal4.
# GP_T and GN_T run the same length, each between two supply tracks (VSS_U is a second VSS
# track with no pins), so the coupled gates see the same capacitance.
set upper {VCM FASTB R1M R2M VSS_T GP_T VDD_T GN_T VSS_U}
set lower {GP GN SP SN OUTP OUTN CM HD DA DB R3M R4M R5M R5A R5B R6M R7M S IB TP TN NF PDB PD VDD VSS}
set joins {GP_T GP GN_T GN VDD_T VDD VSS_T VSS VSS_U VSS}

set root [pwd]
set out $root/build/layout
file mkdir $out
cd $out

load gieva_coarse -silent
units microns
drc off
snap internal

# geometry helpers

proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Reads the rectangles of a generated cell from its .mag, in um about the cell's origin.
proc cellrects {cell} {
    set scale 0.01
    set layer ""
    set rects [dict create]
    set f [open $cell.mag]
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} {
                dict lappend rects $layer [list [expr {$x0*$scale}] [expr {$y0*$scale}] \
                    [expr {$x1*$scale}] [expr {$y1*$scale}]]
            }
        }
    }
    close $f
    return $rects
}

proc bbox {rectlist} {
    set b [lindex $rectlist 0]
    foreach r $rectlist {
        set b [list [expr {min([lindex $b 0],[lindex $r 0])}] [expr {min([lindex $b 1],[lindex $r 1])}] \
                   [expr {max([lindex $b 2],[lindex $r 2])}] [expr {max([lindex $b 3],[lindex $r 3])}]]
    }
    return $b
}

proc layers {rects names} {
    set all {}
    foreach n $names {
        if {[dict exists $rects $n]} {lappend all {*}[dict get $rects $n]}
    }
    return $all
}

# Generates one device, saves its cell, and places it with its left edge at x, on the channel's
# upper edge (top row) or hanging from its lower edge (bottom row). Returns a dict of its
# rectangles moved into place, with the instance's bounding box.
proc place {inst device x row params} {
    global top cap_lift
    box 0 0 0 0
    magic::gencell sg13g2::$device $inst {*}$params
    select cell $inst
    set cell [lindex [what -list] 2 0 1]
    set ib [box values]
    if {$row eq "top"} {set y $top} elseif {$row eq "cap"} {set y [expr {$top + $cap_lift}]} else {set y [expr {-1.0 - ([lindex $ib 3] - [lindex $ib 1])}]}
    move to $x $y
    set ib [box values]
    select clear
    pushbox
    load $cell
    save $cell
    load gieva_coarse
    popbox
    set rects [cellrects $cell]
    set cb [bbox [concat {*}[dict values $rects]]]
    set dx [expr {[lindex $ib 0] - [lindex $cb 0]}]
    set dy [expr {[lindex $ib 1] - [lindex $cb 1]}]
    set moved [dict create]
    dict for {layer list} $rects {
        foreach r $list {
            dict lappend moved $layer [list [expr {[lindex $r 0]+$dx}] [expr {[lindex $r 1]+$dy}] \
                [expr {[lindex $r 2]+$dx}] [expr {[lindex $r 3]+$dy}]]
        }
    }
    dict set moved bbox $ib
    dict set moved cell $cell
    return $moved
}

proc width {geo} {
    set b [dict get $geo bbox]
    return [expr {[lindex $b 2] - [lindex $b 0]}]
}

# Pins: each is a Metal2 stub from a device to its track, or a Metal4 drop for the caps.
set stubs {}
proc pin {track x ytip w {layer metal2}} {
    global stubs span
    lappend stubs [list $track $x $ytip $w $layer]
    if {[info exists span($track)]} {
        set span($track) [list [expr {min([lindex $span($track) 0],$x)}] [expr {max([lindex $span($track) 1],$x)}]]
    } else {
        set span($track) [list $x $x]
    }
}

# A track name ends in _T in the upper zone, where the top row's pins go.
proc zone_track {net row} {
    global upper
    if {$row eq "top" && [lsearch $upper ${net}_T] >= 0} {return ${net}_T}
    return $net
}

# MOS: gate contacts on both sides, the far row taken out, drains on the odd diffusion strips.
# nets: gate, odd strips, even strips, bulk
proc mos_draw {inst device size row x nets} {
    lassign $size w l ng
    set params [list w [expr {$w / double($ng)}] l $l nf $ng guard 1 conn_gates 1 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 0 viagr 100 viagl 0 viagt 0 viagb 0 doports 0]
    set geo [place $inst $device $x $row $params]
    mos_wire $geo $row $nets
    return $geo
}

# A via cut sits 5 nm inside its Magic area, so the metals get their endcaps painted apart.
proc strip_via {x ya yb} {
    set yc [expr {($ya + $yb) / 2.0}]
    set h [expr {max(0.1, ($yb - $ya) / 2.0 - 0.06)}]
    set m [expr {$h + 0.06}]
    rect metal1 [expr {$x - 0.11}] [expr {$yc - $m}] [expr {$x + 0.11}] [expr {$yc + $m}]
    rect metal2 [expr {$x - 0.1}] [expr {$yc - $m}] [expr {$x + 0.1}] [expr {$yc + $m}]
    rect via1 [expr {$x - 0.1}] [expr {$yc - $h}] [expr {$x + 0.1}] [expr {$yc + $h}]
}

proc mos_wire {geo row nets} {
    lassign $nets gate odd even bulk
    set strips [lsort -real -index 0 [layers $geo {ndiffc pdiffc}]]
    set ring [bbox [layers $geo {psubdiffcont nsubdiffcont}]]
    set polyc [lsort -real -index 1 [layers $geo {polycont}]]

    # source and drain strips, cut back from the far gate contacts
    set i 0
    foreach s $strips {
        lassign $s x0 y0 x1 y1
        set xc [expr {($x0 + $x1) / 2.0}]
        if {$row eq "top"} {set ya $y0; set yb [expr {$y1 - 0.1}]; set tip $ya} \
        else {set ya [expr {$y0 + 0.1}]; set yb $y1; set tip $yb}
        strip_via $xc $ya $yb
        set net [expr {$i % 2 ? $odd : $even}]
        pin [zone_track $net $row] $xc $tip 0.2
        incr i
    }

    # A short gate contact row of a narrow device is below the Metal1 area rule.
    foreach pc $polyc {
        lassign $pc x0 y0 x1 y1
        if {($x1 - $x0) * ($y1 - $y0) < 0.09} {
            set xc [expr {($x0 + $x1) / 2.0}]
            rect metal1 [expr {$xc - 0.3}] $y0 [expr {$xc + 0.3}] $y1
        }
    }

    # gate: from the far contact row out to the left of the guard ring, then to the channel
    if {$row eq "top"} {set pc [lindex $polyc end]} else {set pc [lindex $polyc 0]}
    lassign $pc x0 y0 x1 y1
    set xg [expr {($x0 + $x1) / 2.0}]
    set yg [expr {($y0 + $y1) / 2.0}]
    set xs [expr {[lindex $ring 0] - 0.6}]
    rect metal1 [expr {$xg - 0.2}] [expr {$yg - 0.11}] [expr {$xg + 0.2}] [expr {$yg + 0.11}]
    square via1 $xg $yg 0.2
    rect metal2 [expr {$xs - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.16}] [expr {$yg + 0.1}]
    if {$row eq "top"} {set tip [expr {$yg + 0.1}]} else {set tip [expr {$yg - 0.1}]}
    pin [zone_track $gate $row] $xs $tip 0.2

    bulk_pin $geo $row $bulk
}

# bulk: the generator's via strip on the right side of the guard ring
proc bulk_pin {geo row net} {
    set ring [bbox [layers $geo {psubdiffcont nsubdiffcont}]]
    set side {}
    foreach v [layers $geo {via1}] {
        if {[lindex $v 0] > [lindex $ring 2] - 0.6} {lappend side $v}
    }
    lassign [bbox $side] x0 y0 x1 y1
    if {$row eq "top"} {set tip $y1} else {set tip $y0}
    pin [zone_track $net $row] [expr {($x0 + $x1) / 2.0}] $tip [expr {$x1 - $x0}]
}

# Resistor segment: the head near the channel goes straight down or up, the far head out to the
# left of the guard ring first.
proc res_draw {inst device w l row x near far} {
    set params [list w $w l $l bar 0 guard 1 viagr 100 viagl 0 viagt 0 viagb 0 doports 0]
    set geo [place $inst $device $x $row $params]
    set heads [lsort -real -index 1 [layers $geo {polycont}]]
    set ring [bbox [layers $geo {psubdiffcont}]]
    set bottom [lindex $heads 0]
    set top [lindex $heads end]
    if {$row eq "top"} {set nh $bottom; set fh $top} else {set nh $top; set fh $bottom}

    lassign $nh x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    if {$row eq "top"} {set tip [expr {$y1 + 0.1}]} else {set tip [expr {$y0 - 0.1}]}
    pin [zone_track $near $row] $xc $tip 0.3

    lassign $fh x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    set xs [expr {[lindex $ring 0] - 0.6}]
    rect metal2 [expr {$xs - 0.15}] [expr {$yc - 0.15}] $xc [expr {$yc + 0.15}]
    if {$row eq "top"} {set tip [expr {$yc + 0.15}]} else {set tip [expr {$yc - 0.15}]}
    pin [zone_track $far $row] $xs $tip 0.3

    bulk_pin $geo $row VSS
    return $geo
}

# A row of MOS units in a pattern such as {D A B B A D}: each letter's units share its size.
# A dummy is one finger of the same width, with every terminal on the bulk.
proc mos_row {name device size row x pattern nets} {
    lassign $size w l ng
    set count [llength [lsearch -all $pattern A]]
    set unit [list [expr {double($w) / $count}] $l [expr {$ng / $count}]]
    set dummy [list [expr {double($w) / $ng}] $l 1]
    set bulk [lindex [dict get $nets A] 3]
    set i 0
    foreach letter $pattern {
        if {$letter eq "D"} {
            set geo [mos_draw ${name}_$i $device $dummy $row $x [lrepeat 4 $bulk]]
        } else {
            set geo [mos_draw ${name}_$i $device $unit $row $x [dict get $nets $letter]]
        }
        set x [expr {$x + [width $geo] + $::gap}]
        incr i
    }
    return $x
}

proc mos_one {name device size row x nets} {
    set geo [mos_draw $name $device $size $row $x $nets]
    return [expr {$x + [width $geo] + $::gap}]
}

# Resistor segments left to right, each {near far l}. Dummies carry both ends on VSS.
proc res_segments {name device w row x segs} {
    set i 0
    foreach s $segs {
        lassign $s near far l
        set geo [res_draw ${name}_$i $device $w $l $row $x $near $far]
        set x [expr {$x + [width $geo] + $::gap}]
        incr i
    }
    return $x
}

# Coupling capacitor, as a 3 x 3 array because the generator stops at 30 um a side. Its columns
# are joined by a TopMetal1 bar on the channel side (top plate) and a Metal5 bar on the far side
# (bottom plate). The top plate goes through TopVia1 onto a Metal5 island and drops in Metal4.
proc cap_draw {inst x top_net bottom_net} {
    global cap_side
    set unit [expr {$cap_side / 3.0}]
    set geo [place $inst cap_cmim $x cap [list w $unit l $unit nx 3 ny 3 doports 0]]
    lassign [dict get $geo bbox] x0 y0 x1 y1
    set tabs [lsort -real [lmap r [layers $geo {metal6}] {
        if {[lindex $r 1] > $y0 + 0.01} continue
        expr {([lindex $r 0] + [lindex $r 2]) / 2.0}
    }]]
    set xl [lindex $tabs 0]
    set xc [lindex $tabs 1]
    set xr [lindex $tabs end]

    rect metal6 [expr {$xl - 0.82}] [expr {$y0 - 3.4}] [expr {$xr + 0.82}] [expr {$y0 - 0.6}]
    foreach xt $tabs {rect metal6 [expr {$xt - 0.82}] [expr {$y0 - 0.6}] [expr {$xt + 0.82}] $y0}
    square via5 $xc [expr {$y0 - 2.4}] 0.62
    rect metal5 [expr {$xc - 0.5}] [expr {$y0 - 3.2}] [expr {$xc + 0.5}] [expr {$y0 - 1.6}]
    square via4 $xc [expr {$y0 - 2.9}] 0.2
    pin ${top_net}_T $xc [expr {$y0 - 2.75}] 0.3 metal4

    rect metal5 [expr {$xl - 0.5}] [expr {$y1 - 0.3}] [expr {$xr + 0.5}] [expr {$y1 + 1.0}]
    box [expr {$xl - 0.5}] [expr {$y1 + 0.2}] [expr {$xl + 0.5}] [expr {$y1 + 1.0}]
    label $bottom_net c metal5
    return [expr {$x1 + $::gap}]
}

# ---- placement ----------------------------------------------------------------------------

set track_y [dict create]
set k 0
foreach t $lower {dict set track_y $t [expr {0.5 + $k * $pitch}]; incr k}
incr k
foreach t $upper {dict set track_y $t [expr {0.5 + $k * $pitch}]; incr k}
set top [expr {0.5 + $k * $pitch + 1.0}]
set cap_lift 4.0

# top row: coupling network and FAST switches
set x 0
set x [cap_draw C1 $x GP INP]
set seg [expr {$rp_l / 2.0}]
set x [res_segments R1 rhigh $rp_w top $x [list \
    [list VSS VSS $seg] [list GP R1M $seg] [list GN R2M $seg] \
    [list VCM R2M $seg] [list VCM R1M $seg] [list VSS VSS $seg]]]
set x [mos_one M1 sg13_lv_pmos $mos(fast) top $x {FASTB GP VCM VDD}]
set x [mos_one M2 sg13_lv_pmos $mos(fast) top $x {FASTB GN VCM VDD}]
set x [cap_draw C2 $x GN INN]

# bottom row: loads, pair, degeneration, tails, bias
set x 0
set seg [expr {$rl_l / 2.0}]
set x [res_segments R6 rppd $rl_w bottom $x [list \
    [list VSS VSS $seg] [list OUTP R6M $seg] [list OUTN R7M $seg] \
    [list CM R7M $seg] [list CM R6M $seg] [list VSS VSS $seg]]]
set x [mos_row M13 sg13_lv_pmos $mos(load) bottom $x {A B B A} \
    {A {CM OUTP HD VDD} B {CM OUTN HD VDD}}]
set x [mos_one M15 sg13_lv_pmos $mos(header) bottom $x {PD HD VDD VDD}]
set x [mos_one M16 sg13_lv_nmos $mos(cmpd) bottom $x {PD CM VSS VSS}]
set x [mos_row M3 sg13_lv_nmos $mos(pair) bottom $x {D A B B A D} \
    {A {GP OUTP SP VSS} B {GN OUTN SN VSS}}]
set quarter [expr {$rb_l / 4.0}]
set seg [expr {$rf_l / 2.0}]
set x [res_segments R5a rppd $rb_w bottom $x [list [list DA R5A $quarter] [list R5M R5A $quarter]]]
set x [res_segments R3 rppd $rf_w bottom $x [list \
    [list VSS VSS $seg] [list SP R3M $seg] [list SN R4M $seg] \
    [list DB R4M $seg] [list DA R3M $seg] [list VSS VSS $seg]]]
set x [res_segments R5b rppd $rb_w bottom $x [list [list R5M R5B $quarter] [list DB R5B $quarter]]]
set x [mos_one M5 sg13_lv_nmos $mos(bypass) bottom $x {S DB DA VSS}]
set x [mos_row M6 sg13_lv_nmos $mos(tail) bottom $x {A B B A} \
    {A {IB SP TP VSS} B {IB SN TN VSS}}]
set x [mos_one M8 sg13_lv_nmos $mos(footer) bottom $x {PDB TP VSS VSS}]
set x [mos_one M9 sg13_lv_nmos $mos(footer) bottom $x {PDB TN VSS VSS}]
set x [mos_one M10 sg13_lv_nmos $mos(diode) bottom $x {IB IB NF VSS}]
set x [mos_one M11 sg13_lv_nmos $mos(dfoot) bottom $x {PDB NF VSS VSS}]
set x [mos_one M12 sg13_lv_nmos $mos(ibpd) bottom $x {PD IB VSS VSS}]

# ---- channel ------------------------------------------------------------------------------

# The coupled gates' upper tracks and the supply tracks beside them span the same run. With GN_T
# beside VDD_T over 100 um and GP_T beside neither supply, GN had 10 fF more to VDD than GP, and at
# ss_cold each FAST release left a differential step that the channel's gain made a 4 us wander.
set gate_run [list [expr {min([lindex $span(GP_T) 0], [lindex $span(GN_T) 0])}] \
                   [expr {max([lindex $span(GP_T) 1], [lindex $span(GN_T) 1])}]]
foreach t {GP_T GN_T VSS_T VDD_T VSS_U} {
    if {[info exists span($t)]} {
        set span($t) [list [expr {min([lindex $span($t) 0], [lindex $gate_run 0])}] \
                           [expr {max([lindex $span($t) 1], [lindex $gate_run 1])}]]
    } else {
        set span($t) $gate_run
    }
}

# Nets with a track in both zones are joined by Metal4 risers left of the rows.
set xj -2.0
foreach {upper_track lower_track} $joins {
    set ya [dict get $track_y $lower_track]
    set yb [dict get $track_y $upper_track]
    rect metal4 [expr {$xj - 0.15}] [expr {$ya - 0.15}] [expr {$xj + 0.15}] [expr {$yb + 0.15}]
    foreach t [list $lower_track $upper_track] {
        square via3 $xj [dict get $track_y $t] 0.2
        lset span($t) 0 [expr {min([lindex $span($t) 0], $xj)}]
    }
    set xj [expr {$xj - 1.0}]
}

foreach s $stubs {
    lassign $s track x tip w layer
    set y [dict get $track_y $track]
    set h [expr {$w / 2.0}]
    if {$tip > $y} {set end [expr {$y - 0.15}]} else {set end [expr {$y + 0.15}]}
    rect $layer [expr {$x - $h}] $tip [expr {$x + $h}] $end
    square [expr {$layer eq "metal4" ? "via3" : "via2"}] $x $y 0.2
}

foreach track [array names span] {
    set y [dict get $track_y $track]
    lassign $span($track) x0 x1
    rect metal3 [expr {$x0 - 0.4}] [expr {$y - $track_w / 2}] [expr {$x1 + 0.4}] [expr {$y + $track_w / 2}]
}

# ---- ports --------------------------------------------------------------------------------

foreach net {OUTP OUTN VCM S FASTB IB PD PDB VDD VSS} {
    set y [dict get $track_y $net]
    set x0 [expr {[lindex $span($net) 0] - 0.4}]
    box $x0 [expr {$y - $track_w / 2}] [expr {$x0 + 0.3}] [expr {$y + $track_w / 2}]
    label $net c metal3
}
set order {INP INN OUTP OUTN VCM S FASTB IB PD PDB VDD VSS}
foreach net $order {
    select clear
    findlabel $net
    port make [expr {[lsearch $order $net] + 1}]
}

select top cell
save gieva_coarse
gds write gieva_coarse.gds

quit -noprompt
