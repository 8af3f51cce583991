agc: whole channel with the search logic in d_cosim, PD falling at 1 us, 2 MHz tone
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.include $ROOT/spice/gieva_core.spice

vdd vdd 0 {vdd}
vref vref_src 0 0.7
rref vref_src vref 100

* 16 MHz ADC clock at the supply's levels, through a kit buffer to the logic; the ADC's
* bootstrapped gate drive below is the same wave, so the two share their edges. The wave is a
* square made smooth (tanh of a sine, 1.5 ns from 10% to 90%), not a pulse: each corner of a pulse is
* a breakpoint, after which ngspice cuts the step to a tenth and doubles it back, and the four
* corners a period made two thirds of the run's timepoints (3070 in place of 9048 at tt,
* -44.75 dBm, same code, out_db 0.07 dB apart). The logic takes its clock from the buffer's output
* through the bridge, so it steps on the analog edge, not on events of its own that ran ahead of
* the analog time as d_osc's did ('XSPICE time is behind vtime', none in 30 runs at four corners).
bclk clk_src 0 v = {vdd} * 0.5 * (1 + tanh(20 * sin(2 * pi * 16e6 * (time - 3n))))
rclk clk_src clk_in 1k
xbclk clk clk_in vdd 0 sg13g2_buf_1

* power-down through a standard cell
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
rpd pd_src pd_in 1k
xbpd pd pd_in vdd 0 sg13g2_buf_1

* search logic
aindig [cmp5_b cmp4_b cmp3_b cmp2_b cmp1_b pd clk] [dc5 dc4 dc3 dc2 dc1 dpd dclk] to_digital
asearch [dc5 dc4 dc3 dc2 dc1 dpd dclk]
+ [dwide dlock dfast dpkrst dr1 dr0 dt2 dt1 dt0 ds4 ds3 ds2 ds1] search
aoutdig [dwide dlock dfast dpkrst dr1 dr0 dt2 dt1 dt0 ds4 ds3 ds2 ds1]
+ [wide_a lock_a fast_a pkrst_a r1_a r0_a t2_a t1_a t0_a s4_a s3_a s2_a s1_a] to_analog
.model search d_cosim simulation="$ROOT/build/cosim/gieva_search_cosim.so" delay=100p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* logic to analog through standard cells
xbwide wide wide_a vdd 0 sg13g2_buf_1
xblock lock lock_a vdd 0 sg13g2_buf_1
xbfast fast fast_a vdd 0 sg13g2_buf_1
xbrst pkrst pkrst_a vdd 0 sg13g2_buf_1
xbr1 r1 r1_a vdd 0 sg13g2_buf_1
xbr0 r0 r0_a vdd 0 sg13g2_buf_1
xbt2 t2 t2_a vdd 0 sg13g2_buf_1
xbt1 t1 t1_a vdd 0 sg13g2_buf_1
xbt0 t0 t0_a vdd 0 sg13g2_buf_1
xbs4 s4 s4_a vdd 0 sg13g2_buf_1
xbs3 s3 s3_a vdd 0 sg13g2_buf_1
xbs2 s2 s2_a vdd 0 sg13g2_buf_1
xbs1 s1 s1_a vdd 0 sg13g2_buf_1

* RF front end: gain set by R (30, 14, -2 dB), compressed to 1.2 Vpp differential
.param pin_w={10^((pin_dbm - 30) / 10)}
.param peak_0db={sqrt(2 * 50 * pin_w)}
brfgain rfgain 0 v = -2 + 16 * (v(r0) + 2 * v(r1)) / {vdd}
* tone_phase (degrees) moves the tone against the clock; 0 in the sign-off
.param tone_phase=0
bif ifd 0 v = 0.6 * tanh({peak_0db} * pow(10, v(rfgain) / 20) * cos(2 * pi * 2e6 * time + {tone_phase} * pi / 180) / 0.6)
* mixer_offset is the mixer's differential DC offset at the IF port (0 in the sign-off)
.param mixer_offset=0
binp inp_src 0 v = 0.6 + (v(ifd) + {mixer_offset}) / 2
binn inn_src 0 v = 0.6 - (v(ifd) + {mixer_offset}) / 2
rinp inp_src inp 500
rinn inn_src inn 500

xcore inp inn outp outn vref pd fast pkrst s1 s2 s3 s4 t0 t1 t2 wide
+ cmp1 cmp2 cmp3 cmp4 cmp5 vdd 0 gieva_core

xbc1 cmp1_b cmp1 vdd 0 sg13g2_buf_1
xbc2 cmp2_b cmp2 vdd 0 sg13g2_buf_1
xbc3 cmp3_b cmp3 vdd 0 sg13g2_buf_1
xbc4 cmp4_b cmp4 vdd 0 sg13g2_buf_1
xbc5 cmp5_b cmp5 vdd 0 sg13g2_buf_1

* ADC sampling load, clocked at 16 MHz on the clock's edges. The switch is bootstrapped, so in
* track each gate sits one supply above its own side.
badcp adcp_src 0 v = 0.5 * (1 + tanh(20 * sin(2 * pi * 16e6 * (time - 3n)))) * (v(outp) + {vdd})
badcn adcn_src 0 v = 0.5 * (1 + tanh(20 * sin(2 * pi * 16e6 * (time - 3n)))) * (v(outn) + {vdd})
radcp adcp_src adcgp 200
radcn adcn_src adcgn 200
xswp outp adcgp adcp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswn outn adcgn adcn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcsp adcp 0 cap_cmim w=18.26u l=18.26u m=1
xcsn adcn 0 cap_cmim w=18.26u l=18.26u m=1

* In power-down at ss_cold some nodes sit between devices that are all off, so the operating
* point has no solution. A 1 Tohm shunt at every node (1 pA) gives it one.
* The truncation test holds the step, with the 10 ns maximum above it. At chgtol = 1 pC the charge
* test never cut the step, and the run strode at 10 ns even through the overloaded output's
* rail-to-rail edges.
* ngspice cuts trtol to 1 wherever XSPICE devices sit ("Reducing trtol to 1" in the log), so the
* old trtol = 20 never applied. With chgtol = 0.1 pC and xtrtol = 7, SPICE's usual value, a run
* takes the old run's time (80 s of CPU against 85 s at tt, -45 dBm) and agrees with trtol = 1
* within 0.04 dB and on the same code in five runs. A few runs still stop on 'timestep too small'
* (3 of 160 in make sweep, all at ss_cold, each after 10 ns steps in overload); the cause is not
* found (agc_timestep in signoff/pending).
.option method=gear reltol=1e-3 chgtol=1e-13 rshunt=1e12 klu
.control
set xtrtol=7
save v(outp) v(outn) v(s1) v(s2) v(s3) v(s4) v(t0) v(t1) v(t2) v(r0) v(r1) v(lock) v(vdd)
+ v(fast) v(pkrst) v(cmp1_b) v(cmp2_b) v(cmp3_b) v(cmp4_b) v(cmp5_b)
+ v(xcore.pkp) v(xcore.pkn) v(xcore.vm) v(wide)
tran 10n 21u 0 10n
let vout = v(outp) - v(outn)
wrdata agc_out.txt vout

* the loop, one row a timepoint: code bits, R, lock, fast, pkrst, comparators, holds, wide
wrdata agc_loop.txt v(s1) v(s2) v(s3) v(s4) v(t0) v(t1) v(t2) v(r0) v(r1) v(lock) v(fast)
+ v(pkrst) v(cmp1_b) v(cmp2_b) v(cmp3_b) v(cmp4_b) v(cmp5_b) v(xcore.pkp) v(xcore.pkn)
+ v(xcore.vm) v(wide)
let last = length(v(vdd)) - 1
let high = v(vdd)[last] / 2
let n_final = (v(s1)[last] gt high) + (v(s2)[last] gt high) + (v(s3)[last] gt high) + (v(s4)[last] gt high)
let t_final = (v(t0)[last] gt high) + 2 * (v(t1)[last] gt high) + 4 * (v(t2)[last] gt high)
let code = 7 * n_final + t_final
let rf_code = (v(r0)[last] gt high) + 2 * (v(r1)[last] gt high)
let locked = v(lock)[last] gt high
print code rf_code locked
.endc
.end
