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
* truncation and charge tests from cutting it further: 197 timepoints a code in place of 285
* at tt, the worst code within 0.02 dB.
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

    * FAST holds the coupled nodes until the tone's first zero crossing, so every
    * coupling cap starts at the tone's mean and no slow transient reaches the window.
    * It rises only after time 0, so the operating point is found with FAST low, as for the ac.
    alter @vfast[pwl] = [ 0 0 2n 0 3n $high 0.25u $high 0.251u 0 ]
    * One period from 1.5 us reads the worst code within 0.05 dB of two periods with 8 ns
    * steps at ss_cold. The 16 ns limit moves codes 12 dB below the worst by up to 2 dB.
    tran 4n 2.5u 1.4u 16n
    let vout = v(outp) - v(outn)
    wrdata thd_{$n}_{$t}.txt vout
    destroy
    alter @vfast[pwl] = [ 0 0 1u 0 ]
  end
end
.endc
.end
