model, coarse block: the four coarse stages, loaded by the fine stage
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice
* The bias and VCM buffer are the channel's own; the fine stage at T = 0 and the ADC
* switch load the last stage as in the channel. The coarse word is n stages high from the output
* end, as the search sets it.
vdd vdd 0 {vdd}
vref vref 0 0.7
vpd pd 0 0
vfast fast 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vt t 0 0
xbias pd fast pdb fastb vrepl ibc1 ibc2 ibc3 ibc4 ibcm ibota ibfb ibpk
+ ibcmp1 ibcmp2 ibcmp3 ibcmp4 ibcmp5 vdd 0 gieva_bias
xcmbuf vrepl vcm vcm ibcm pd pdb vdd 0 gieva_cmbuf
xcoarse inp inn c4p c4n vcm s1 s2 s3 s4 fastb ibc1 ibc2 ibc3 ibc4 pd pdb vdd 0 gieva_coarse4
xfine c4p c4n outp outn vref t t t fastb ibota ibfb pd pdb vdd 0 gieva_fine
xswp outp adcg adcp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswn outn adcg adcn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcsp adcp 0 cap_cmim w=18.26u l=18.26u m=1
xcsn adcn 0 cap_cmim w=18.26u l=18.26u m=1
vadc adcg 0 1.9
* comparator and detector bias lines end in their own mirrors in the channel
rcmp1 ibcmp1 0 1g
rcmp2 ibcmp2 0 1g
rcmp3 ibcmp3 0 1g
rcmp4 ibcmp4 0 1g
rcmp5 ibcmp5 0 1g
rpk ibpk 0 1g

* source, 500 ohm a side
vinp inp_src 0 dc 0.6 ac 0.5 sin(0.6 0 2e6 0 0 90)
vinn inn_src 0 dc 0.6 ac -0.5 sin(0.6 0 2e6 0 0 90)
rinp inp_src inp 500
rinn inn_src inn 500

.option method=gear reltol=1e-4
.control
op
let high = v(vdd)
* gain and band edges with every stage low, then every stage high
foreach n 0 4
  let level = ($n gt 0) * high
  alter vs1 dc = $&level
  alter vs2 dc = $&level
  alter vs3 dc = $&level
  alter vs4 dc = $&level
  ac dec 40 1e3 300e6
  let gain = db(v(c4p) - v(c4n))
  meas ac gain_2m find gain at=2e6
  meas ac peak max gain
  let edge = peak - 3
  meas ac fl_chain when gain=edge cross=1
  meas ac fh_chain when gain=edge cross=last
  echo "coarse_$n = $&gain_2m $&fl_chain $&fh_chain"
  destroy
end

* output limit: every stage high, 0.1 V peak in, last stage's output peak
alter @vinp[sin] = [ 0.6 0.05 2e6 0 0 90 ]
alter @vinn[sin] = [ 0.6 -0.05 2e6 0 0 90 ]
tran 2n 1.2u 0.7u 5n
let vout = v(c4p) - v(c4n)
meas tran swing max vout
echo "coarse_limit = $&swing"
.endc
.end
