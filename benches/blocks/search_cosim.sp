search_cosim: gain search logic in d_cosim around a behavioural channel

* The stand-in puts the level at pin + RF gain + 2k + 4 dB against the 400 mVpp
* target, so at R = 2 a tone needs 2k = -34 - pin (63 dB at -97 dBm).

* supply
Vdd vdd 0 {vdd}

* clock and PD through standard cells
Vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
Rclk clk_src clk_in 1k
Xclk clk_a clk_in vdd 0 sg13g2_buf_1
Vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0
+ 20u 0 20.0002u {vdd} 22u {vdd} 22.0002u 0
+ 40u 0 40.0002u {vdd} 42u {vdd} 42.0002u 0
+ 60u 0 60.0002u {vdd} 62u {vdd} 62.0002u 0
+ 80u 0 80.0002u {vdd} 82u {vdd} 82.0002u 0
+ 100u 0 100.0002u {vdd} 102u {vdd} 102.0002u 0)
Rpd pd_src pd_in 1k
Xpd pd_a pd_in vdd 0 sg13g2_buf_1

* Tone power in dBm as a voltage, changed while PD is high. The strong
* packet at 102 us is followed by a weak one at 118 us without PD.
Vpin pin 0 pwl(0 -97 21u -97 21.01u -79 41u -79 41.01u -59 61u -59 61.01u -35
+ 81u -35 81.01u -3 118u -3 118.01u -90)

* search logic
Ain [c5a c4a c3a c2a c1a pd_a clk_a] [dc5 dc4 dc3 dc2 dc1 dpd dclk] to_digital
Asearch [dc5 dc4 dc3 dc2 dc1 dpd dclk]
+ [dwide dlock dfast dpkrst dr1 dr0 dt2 dt1 dt0 ds4 ds3 ds2 ds1] search
Aout [dwide dlock dfast dpkrst dr1 dr0 dt2 dt1 dt0 ds4 ds3 ds2 ds1]
+ [wide_b lock_b fast_b pkrst_b r1_b r0_b t2_b t1_b t0_b s4_b s3_b s2_b s1_b] to_analog
.model search d_cosim simulation="$ROOT/build/cosim/gieva_search_cosim.so" delay=100p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* control nets through standard cells
Xwide wide wide_b vdd 0 sg13g2_buf_1
Xlock lock lock_b vdd 0 sg13g2_buf_1
Xfast fast fast_b vdd 0 sg13g2_buf_1
Xpkrst pkrst pkrst_b vdd 0 sg13g2_buf_1
Xr1 r1 r1_b vdd 0 sg13g2_buf_1
Xr0 r0 r0_b vdd 0 sg13g2_buf_1
Xt2 t2 t2_b vdd 0 sg13g2_buf_1
Xt1 t1 t1_b vdd 0 sg13g2_buf_1
Xt0 t0 t0_b vdd 0 sg13g2_buf_1
Xs4 s4 s4_b vdd 0 sg13g2_buf_1
Xs3 s3 s3_b vdd 0 sg13g2_buf_1
Xs2 s2 s2_b vdd 0 sg13g2_buf_1
Xs1 s1 s1_b vdd 0 sg13g2_buf_1

* Channel stand-in. The code is read off the control nets linearly, so it
* stays smooth while a bit switches, and the RC stands for the settling.
Bk k 0 V = (7*(v(s1)+v(s2)+v(s3)+v(s4)) + v(t0) + 2*v(t1) + 4*v(t2)) / {vdd}
Brf rf 0 V = (v(r0) + 2*v(r1)) / {vdd}
Blevel level_raw 0 V = v(pin) + 16*v(rf) - 2 + 2*v(k) + 4
Rlevel level_raw level 1k
Clevel level 0 50p

* comparator taps in dB, the hold taps 0.2 dB further out while WIDE is high
Bhold hold 0 V = 1.25 + 0.2 * v(wide) / {vdd}
Bc5 c5a 0 V = {vdd} * (0.5 + 0.5*tanh((v(level) - 6) / 0.05))
Bc4 c4a 0 V = {vdd} * (0.5 + 0.5*tanh((v(level) - v(hold)) / 0.05))
Bc3 c3a 0 V = {vdd} * (0.5 + 0.5*tanh((v(level) + v(hold)) / 0.05))
Bc2 c2a 0 V = {vdd} * (0.5 + 0.5*tanh((v(level) + 6) / 0.05))
Bc1 c1a 0 V = {vdd} * (0.5 + 0.5*tanh((v(level) + 14) / 0.05))

.control
save v(k) v(rf) v(level) v(lock) v(fast)
tran 20n 142u

* start at maximum gain
meas tran start_code find v(k) at=3u
meas tran start_rf find v(rf) at=3u
meas tran start_fast find v(fast) at=3u

* lock time and final code of each scenario
meas tran lock63 when v(lock)=0.6 rise=1 from=2u to=20u
meas tran code63 find v(k) at=19.9u
meas tran rf63 find v(rf) at=19.9u
meas tran level63 find v(level) at=19.9u
meas tran lock45 when v(lock)=0.6 rise=1 from=22u to=40u
meas tran code45 find v(k) at=39.9u
meas tran rf45 find v(rf) at=39.9u
meas tran level45 find v(level) at=39.9u
meas tran lock25 when v(lock)=0.6 rise=1 from=42u to=60u
meas tran code25 find v(k) at=59.9u
meas tran rf25 find v(rf) at=59.9u
meas tran level25 find v(level) at=59.9u
meas tran lock1 when v(lock)=0.6 rise=1 from=62u to=80u
meas tran code1 find v(k) at=79.9u
meas tran rf1 find v(rf) at=79.9u
meas tran level1 find v(level) at=79.9u
meas tran lock_over when v(lock)=0.6 rise=1 from=82u to=100u
meas tran code_over find v(k) at=99.9u
meas tran rf_over find v(rf) at=99.9u
meas tran level_over find v(level) at=99.9u

* strong then weak
meas tran lock_strong when v(lock)=0.6 rise=1 from=102u to=118u
meas tran lock_weak when v(lock)=0.6 rise=1 from=118.1u to=142u
meas tran code_weak find v(k) at=141.9u
meas tran rf_weak find v(rf) at=141.9u
meas tran level_weak find v(level) at=141.9u

let lock63_us = (lock63 - 2u) * 1e6
let lock45_us = (lock45 - 22u) * 1e6
let lock25_us = (lock25 - 42u) * 1e6
let lock1_us = (lock1 - 62u) * 1e6
let lock_over_us = (lock_over - 82u) * 1e6
let lock_strong_us = (lock_strong - 102u) * 1e6
let relock_weak_us = (lock_weak - 118u) * 1e6
echo lock63_us = $&lock63_us
echo lock45_us = $&lock45_us
echo lock25_us = $&lock25_us
echo lock1_us = $&lock1_us
echo lock_over_us = $&lock_over_us
echo lock_strong_us = $&lock_strong_us
echo relock_weak_us = $&relock_weak_us

* every scenario locked inside the hold band within 12 us
let failures = (abs(start_code - 35) gt 0.1) + (abs(start_rf - 2) gt 0.1) + (start_fast lt 0.6)
let failures = failures + (abs(level63) gt 1.25) + (abs(level45) gt 1.25) + (abs(level25) gt 1.25)
let failures = failures + (abs(level1) gt 1.25) + (abs(level_over) gt 1.25) + (abs(level_weak) gt 1.25)
let failures = failures + (lock63_us gt 12) + (lock45_us gt 12) + (lock25_us gt 12) + (lock1_us gt 12)
let failures = failures + (lock_over_us gt 12) + (lock_strong_us gt 12) + (relock_weak_us gt 12)
echo failures = $&failures
.endc

.end
