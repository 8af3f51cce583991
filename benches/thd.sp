thd: distortion at 400 mVpp differential output for every code, 1 MHz tone
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.include $ROOT/spice/gieva_core.spice
.param pd_level=0 fast_level=0 fast_until=0.25u rst_level={vdd}
.include $ROOT/benches/include/channel.inc

* Tone through 500 ohm per side, its amplitude set per code on vamp. It is off for the operating
* point and starts at its peak as FAST falls (a 1 ns ramp from 2 ns), so every coupling cap starts
* at rest and a sine switched into a high-pass at its peak leaves no slow transient (the cap's
* steady voltage, -A cos(wt) / (w tau), is zero there); a start at a zero crossing leaves
* A / (w tau) decaying with tau, which read up to 1.6 dB of false THD.
vamp amp 0 0.01
btonep tone_p 0 v = 0.6 + v(amp) * cos(2 * pi * 1e6 * (time - 3n)) * min(max((time - 2n) / 1n, 0), 1)
btonen tone_n 0 v = 0.6 - v(amp) * cos(2 * pi * 1e6 * (time - 3n)) * min(max((time - 2n) / 1n, 0), 1)
vinp inp_src tone_p dc 0 ac 0.5
vinn inn_src tone_n dc 0 ac -0.5
rinp inp_src inp 500
rinn inn_src inn 500
vadc adcg 0 1.9

* The hold capacitors of the detector have no DC path but the reset switch, so PKRST is
* high for the operating point. Newton needs the hints to find the point from zero.
.include $ROOT/benches/include/channel_nodeset.inc
* The 16 ns limit and the breakpoints hold the step, so trtol = 20 and chgtol = 1 pC keep the
* truncation and charge tests from cutting it further (285 to 197 timepoints a code at tt in a
* 2.5 us run, the worst code within 0.02 dB). A comparator whose hold crosses its tap slowly can
* stop the step ('timestep too small' at tt, mismatch sample 3, code 8), so every node gets
* 1 Tohm to ground, as in the agc deck.
.option method=gear reltol=1e-3 trtol=20 chgtol=1e-12 rshunt=1e12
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
    set half_v = "$&half"
    destroy
    alter vamp dc = $half_v

    * The operating point is found with FAST high and the tone off, each coupling cap at rest.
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
