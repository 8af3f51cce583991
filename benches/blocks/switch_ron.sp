switch_ron: on-resistance of each switch in the signal path over its signal range
* Each switch is a copy of the device in its leaf, gate at its on level, with 10 mV
* across it at a common level vx that the .dc sweeps.
vdd vdd 0 {vdd}
vx x 0 0.3
vd d x 10m

* coarse bypass NMOS at the source nodes, gate at VDD (gieva_coarse M5)
xbyp d vdd x 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
vd2 d2 x 10m
* coarse FAST PMOS from a coupled gate to VCM, gate at 0 (gieva_coarse M1)
xfast d2 0 x vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=1
vd3 d3 x 10m
* detector FAST NMOS at VM (gieva_peak MNFP)
xpkf d3 vdd x 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.control
dc vx 0.05 0.8 0.05
let r_bypass = 10m / abs(i(vd))
let r_fast = 10m / abs(i(vd2))
let r_peak_fast = 10m / abs(i(vd3))
print v(x) r_bypass r_fast r_peak_fast
meas dc bypass_ohm_at_0v3 find r_bypass at=0.3
meas dc fast_ohm_at_0v6 find r_fast at=0.6
meas dc peak_fast_ohm_at_0v25 find r_peak_fast at=0.25
.endc
.end
