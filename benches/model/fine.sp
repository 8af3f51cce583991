model, fine block: the fine stage driven by a coarse stage, loaded by the ADC and the detector
.include $ROOT/spice/gieva_fine.spice
vdd vdd 0 {vdd}
vref vref_src 0 0.7
rref vref_src vref 100
vpd pd 0 0
vfast fast 0 0
vrst pkrst 0 {vdd}
vwide wide 0 0
vs s 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
xbias pd fast pdb fastb vrepl ibc1 ibc2 ibc3 ibc4 ibcm ibota ibfb ibpk
+ ibcmp1 ibcmp2 ibcmp3 ibcmp4 ibcmp5 vdd 0 gieva_bias
xcmbuf vrepl vcm vcm ibcm pd pdb vdd 0 gieva_cmbuf
xdrive inp inn c4p c4n vcm s fastb ibc4 pd pdb vdd 0 gieva_coarse
xfine c4p c4n outp outn vref t0 t1 t2 fastb ibota ibfb pd pdb vdd 0 gieva_fine
xladder vref vm th1 th2 th3 th4 th5 wide pdb vdd 0 gieva_ladder
xpeak outp outn vm pkp pkn pkrst fast ibpk pd pdb vdd 0 gieva_peak
xswp outp adcg adcp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswn outn adcg adcn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcsp adcp 0 cap_cmim w=18.26u l=18.26u m=1
xcsn adcn 0 cap_cmim w=18.26u l=18.26u m=1
vadc adcg 0 1.9
* unused stage and comparator bias lines end in their own mirrors in the channel
rc1 ibc1 0 1g
rc2 ibc2 0 1g
rc3 ibc3 0 1g
rcmp1 ibcmp1 0 1g
rcmp2 ibcmp2 0 1g
rcmp3 ibcmp3 0 1g
rcmp4 ibcmp4 0 1g
rcmp5 ibcmp5 0 1g

vinp inp_src 0 dc 0.6 ac 0.5 sin(0.6 0 2e6 0 0 90)
vinn inn_src 0 dc 0.6 ac -0.5 sin(0.6 0 2e6 0 0 90)
rinp inp_src inp 500
rinn inn_src inn 500

.option method=gear reltol=1e-4
.control
op
let high = v(vdd)
echo "fine_cm = $&v(outp)"
* gain from the fine stage's input at every T, band edges at T = 0 and 7
foreach t 0 1 2 3 4 5 6 7
  let b0 = ($t - 2 * floor($t / 2)) * high
  let b1 = (floor($t / 2) - 2 * floor($t / 4)) * high
  let b2 = floor($t / 4) * high
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  ac dec 40 1e3 300e6
  let gain = db((v(outp) - v(outn)) / (v(c4p) - v(c4n)))
  meas ac gain_2m find gain at=2e6
  meas ac peak max gain
  let edge = peak - 3
  meas ac fl when gain=edge cross=1
  meas ac fh when gain=edge cross=last
  echo "fine_$t = $&gain_2m $&fl $&fh"
  destroy
end

* output limit at T = 7, the driver at 14 dB and 0.2 V peak in
alter vs dc = $&high
alter @vinp[sin] = [ 0.6 0.1 2e6 0 0 90 ]
alter @vinn[sin] = [ 0.6 -0.1 2e6 0 0 90 ]
tran 2n 1.2u 0.7u 5n
let vout = v(outp) - v(outn)
meas tran swing max vout
echo "fine_limit = $&swing"
.endc
.end
