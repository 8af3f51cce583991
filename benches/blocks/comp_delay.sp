comp_delay: one level comparator, from a hold reset to a high output, against overdrive
.include $ROOT/spice/gieva_cmpbank.spice
.param overdrive=3m
vdd vdd 0 {vdd}
vpd pd_lvl 0 0
xbpd pd pd_lvl vdd 0 sg13g2_buf_1
xipdb pdb pd vdd 0 sg13g2_inv_1
ib vdd ib 5u

* CMP4's tap: 100.3 mV above VM at 0.25 V
vref ref 0 0.3503

* The hold as the detector drives it: settled above the tap, returned to VM by PKRST at 1 us for
* one clock, a first crest at 80 mV and the last at the tap plus the overdrive at 1.3625 us. The
* logic samples 0.6875 us after PKRST, at 1.75 us.
vhold hold_src 0 pwl(0 0.36 1u 0.36 1.005u 0.25 1.0625u 0.25 1.1125u 0.33 1.3625u 0.33
+ 1.3925u {0.3503 + overdrive})
rhold hold_src hold 1k
chold hold 0 10f
xcmp hold hold ref out ib pd pdb vdd 0 gieva_comp

.option method=gear reltol=1e-4
.control
save v(out) v(hold) v(vdd)

* static trip point against the tap
alter vhold dc = 0.3453
dc vhold 0.3453 0.3553 0.01m
let half = v(vdd)[0] / 2
meas dc trip when v(out)=half cross=1
let offset_mv = (trip - 0.3503) * 1000
echo "offset_mv = $&offset_mv"
destroy

* delay from the last crest's midpoint to the output's midpoint
foreach level 1m 2m 3m 5m 10m
  alterparam overdrive = $level
  reset
  tran 1n 2.5u
  let half = v(vdd)[0] / 2
  meas tran rise when v(out)=half rise=1 from=1.1u
  let delay_ns = (rise - 1.3775u) * 1e9
  echo "overdrive $level: delay $&delay_ns ns"
  if $level = 3m
    echo "delay_3mv_ns = $&delay_ns"
  end
  destroy
end
.endc
.end
