thd: distortion at 400 mVpp differential output for every code, 1 MHz tone
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.include $ROOT/spice/gieva_core.spice
.param pd_level=0 fast_level=0 fast_until=0.25u rst_level={vdd}
.include $ROOT/benches/include/channel.inc

* tone from its peak, 500 ohm per side; the amplitude is set per code
vinp inp_src 0 dc 0.6 ac 0.5 sin(0.6 0.01 1e6 0 0 90)
vinn inn_src 0 dc 0.6 ac -0.5 sin(0.6 -0.01 1e6 0 0 90)
rinp inp_src inp 500
rinn inn_src inn 500
vadc adcg 0 1.9

* The hold capacitors of the detector have no DC path but the reset switch, so PKRST is
* high for the operating point. Newton needs the hints to find the point from zero.
.include $ROOT/benches/include/channel_nodeset.inc
* The 16 ns limit and the breakpoints hold the step, so trtol = 20 and chgtol = 1 pC keep the
* truncation and charge tests from cutting it further (285 to 197 timepoints a code at tt in a
* 2.5 us run, the worst code within 0.02 dB).
.option method=gear reltol=1e-3 trtol=20 chgtol=1e-12
.control
op
let level = v(vdd)
set high = "$&level"
destroy
shell rm -f thd_*_*.txt

foreach n 0 1 2 3 4
  foreach t 0 1 2 3 4 5 6 7
    let s4 = ($n gt 0) * $high
    let s3 = ($n gt 1) * $high
    let s2 = ($n gt 2) * $high
    let s1 = ($n gt 3) * $high
    let t0 = ($t - 2 * floor($t / 2)) * $high
    let t1 = (floor($t / 2) - 2 * floor($t / 4)) * $high
    let t2 = floor($t / 4) * $high
    alter vs1 dc = $&s1
    alter vs2 dc = $&s2
    alter vs3 dc = $&s3
    alter vs4 dc = $&s4
    alter vt0 dc = $&t0
    alter vt1 dc = $&t1
    alter vt2 dc = $&t2

    * input for 0.2 V peak differential out
    ac lin 1 1e6 1e6
    let half = 0.1 / mag(v(outp) - v(outn))
    let minus = -half
    set half_v = "$&half"
    set minus_v = "$&minus"
    destroy
    alter @vinp[sin] = [ 0.6 $half_v 1e6 0 0 90 ]
    alter @vinn[sin] = [ 0.6 $minus_v 1e6 0 0 90 ]

    * The operating point is found with FAST high: the input mute and the FAST switches
    * hold every coupled node at its bias, each coupling cap at rest. FAST falls at 2 ns with
    * the tone at its peak, where a sine switched into a high-pass leaves no slow transient
    * (the cap's steady voltage, -A cos(wt) / (w tau), is zero there); a release at a zero
    * crossing leaves A / (w tau) decaying with tau, which read up to 1.6 dB of false THD.
    alter @vfast[pwl] = [ 0 $high 2n $high 3n 0 ]
    * One period from 0.3 us; scripts/thd_post.tcl fits the harmonics with a cubic background
    * on these timepoints. Against a 4 ns, 4 us run read from 3 us, the codes n = 0 and 4,
    * T = 0 and 7 read within 0.5 dB at ss_cold, ss_hot and ff_hot, higher in 11 of 12.
    tran 4n 1.3u 0.25u 16n
    let vout = v(outp) - v(outn)
    wrdata thd_{$n}_{$t}.txt vout
    destroy
    alter @vfast[pwl] = [ 0 0 1u 0 ]
  end
end
.endc
.end
