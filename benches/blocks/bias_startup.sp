bias and common mode: settling after a supply ramp and after PD release

Vdd vdd 0 pwl(0 0 1u {vdd} 20u {vdd})
Vpd pd_in 0 pwl(0 0 20u 0)
Vfast fast_in 0 0
Xbpd pd pd_in vdd 0 sg13g2_buf_1
Xbfast fast fast_in vdd 0 sg13g2_buf_1

Xbias pd fast pdb fastb vrepl ibc1 ib2 ib3 ib4 ibcm ibota ibfb ibpk ibcmp1 ibcmp2 ibcmp3 ibcmp4 ibcmp5 vdd 0 gieva_bias
Xcm vrepl vcm vcm ibcm pd pdb vdd 0 gieva_cmbuf

* IBC1 into a bench diode, the other coarse outputs into the stages
Vmeas ibc1 ibd 0
Xd1 ibd ibd 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
Vinp srcp 0 dc 0.6
Vinn srcn 0 dc 0.6
Rsp srcp inp 500
Rsn srcn inn 500
.include $ROOT/spice/gieva_coarse4.spice
Xdut inp inn outp outn vcm 0 0 0 0 fastb ibd2 ib2 ib3 ib4 pd pdb vdd 0 gieva_coarse4
Xd2 ibd2 ibd2 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1

Xd5 ibota ibota 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd6 ibfb ibfb 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd7 ibpk ibpk 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd8 ibcmp1 ibcmp1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd9 ibcmp2 ibcmp2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd10 ibcmp3 ibcmp3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd11 ibcmp4 ibcmp4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd12 ibcmp5 ibcmp5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.option method=gear
.control
save vdd vcm i(vmeas)
* supply ramp, 0 to vdd in 1 us, enabled throughout; times from the start of the ramp
tran 5n 10u 0 20n
let ib = i(vmeas)
meas tran ibf find ib at=9u
meas tran vf find vcm at=9u
let eib = abs(ib / ibf - 1)
let evcm = abs(vcm / vf - 1)
meas tran tib when eib=0.02 cross=last to=9u
meas tran tvcm when evcm=0.02 cross=last to=9u
let t_ramp_ib_us = tib * 1e6
let t_ramp_vcm_us = tvcm * 1e6
let vdd_v = v(vdd)[length(vcm) - 1]
set vdd_v = "$&vdd_v"
echo "t_ramp_ibc1_us = $&t_ramp_ib_us"
echo "t_ramp_vcm_us = $&t_ramp_vcm_us"

* PD released at 3 us on a settled supply
alter @vdd[pwl] = [ 0 $vdd_v 20u $vdd_v ]
alter @vpd[pwl] = [ 0 $vdd_v 3u $vdd_v 3.01u 0 20u 0 ]
tran 5n 10u 0 20n
let ib = i(vmeas)
meas tran ibf find ib at=9u
meas tran vf find vcm at=9u
let eib = abs(ib / ibf - 1)
let evcm = abs(vcm / vf - 1)
meas tran tib when eib=0.02 cross=last to=9u
meas tran tvcm when evcm=0.02 cross=last to=9u
let t_pd_ib_us = (tib - 3u) * 1e6
let t_pd_vcm_us = (tvcm - 3u) * 1e6
let ibc1_ua = ibf * 1e6
echo "t_pd_ibc1_us = $&t_pd_ib_us"
echo "t_pd_vcm_us = $&t_pd_vcm_us"
echo "ibc1_ua = $&ibc1_ua"
.endc
.end
