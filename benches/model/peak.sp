model, detector block: peak detector and tap ladder, driven as the fine stage drives them
vdd vdd 0 {vdd}
vref vref_src 0 0.7
rref vref_src vref 100
vpd pd 0 0
vwide wide 0 0
vfast fast 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vrst pkrst 0 pwl(0 {vdd} 100n {vdd} 101n 0)
xbias pd fast pdb fastb vrepl ibc1 ibc2 ibc3 ibc4 ibcm ibota ibfb ibpk
+ ibcmp1 ibcmp2 ibcmp3 ibcmp4 ibcmp5 vdd 0 gieva_bias
xladder vref vm th1 th2 th3 th4 th5 wide pdb vdd 0 gieva_ladder
xpeak outp outn vm pkp pkn pkrst fast ibpk pd pdb vdd 0 gieva_peak
rc1 ibc1 0 1g
rc2 ibc2 0 1g
rc3 ibc3 0 1g
rc4 ibc4 0 1g
rcm ibcm 0 1g
rota ibota 0 1g
rfb ibfb 0 1g
rcmp1 ibcmp1 0 1g
rcmp2 ibcmp2 0 1g
rcmp3 ibcmp3 0 1g
rcmp4 ibcmp4 0 1g
rcmp5 ibcmp5 0 1g

* The fine stage's output, 200 ohm a side for its closed-loop output, at the common mode of
* the channel. As there, it is quiet while FAST is high: the tone starts at its peak as FAST
* falls at 100 ns, and stops at 1.6 us.
.param side=0.1
bsp sp 0 v = 0.71 + {side} * cos(2 * pi * 2e6 * (time - 100n)) * (time > 100n) * (time < 1.6u)
bsn sn 0 v = 0.71 - {side} * cos(2 * pi * 2e6 * (time - 100n)) * (time > 100n) * (time < 1.6u)
vacp sp_ac sp dc 0 ac 0.5
vacn sn_ac sn dc 0 ac -0.5
rsp sp_ac outp 200
rsn sn_ac outn 200

.option method=gear reltol=1e-4
.control
op
let high = v(vdd)
echo "peak_vm = $&v(vm)"
echo "peak_taps = $&v(th1) $&v(th2) $&v(th3) $&v(th4) $&v(th5)"

* hold taps widened, as a locked loop sets them
alter vwide dc = $&high
op
echo "peak_wide_taps = $&v(th3) $&v(th4)"
alter vwide dc = 0
let high = v(vdd)

* coupling corner with FAST low
alter @vfast[pwl] = [ 0 0 1u 0 ]
ac dec 40 1e3 100e6
let coupling = db(v(xpeak.dp) - v(vm))
meas ac flat find coupling at=10e6
let edge = flat - 3
meas ac fl when coupling=edge cross=1
echo "peak_fl = $&fl"
destroy
alter @vfast[pwl] = [ 0 $&high 100n $&high 101n 0 ]

* reading 750 ns after release at two amplitudes, rise to 90%, hold from 1.6 to 3.6 us
foreach amplitude 0.1 0.05
  alterparam side = $amplitude
  reset
  tran 1n 3.6u 0 5n
  let mean = (v(pkp) + v(pkn)) / 2 - v(vm)
  meas tran held find mean at=850n
  let target = 0.9 * held
  meas tran rise when mean=target cross=1
  meas tran first find mean at=1.6u
  meas tran last find mean at=3.6u
  echo "peak_$amplitude = $amplitude $&held $&rise $&first $&last"
  destroy
end
.endc
.end
