coarse stage: operating point, saturation margins and THD at 400 mVpp differential output

Vdd vdd 0 {vdd}
Vddut vdut 0 {vdd}
Vddb vdb 0 {vdd}
Vpd pd_in 0 0
Vfast fast_in 0 0
Vs s_in 0 {vdd}
Xbpd pd pd_in vdd 0 sg13g2_buf_1
Xbfast fast fast_in vdd 0 sg13g2_buf_1
Xbs s s_in vdd 0 sg13g2_buf_1

Xbias pd fast pdb fastb vrepl ib1 ib2 ibc3 ibc4 ibcm ibota ibfb ibpk ibcmp1 ibcmp2 ibcmp3 ibcmp4 ibcmp5 vdb 0 gieva_bias
Xcm vrepl vcm vcm ibcm pd pdb vdb 0 gieva_cmbuf

* unused bias outputs into diode loads
Xd3 ibc3 ibc3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd4 ibc4 ibc4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd5 ibota ibota 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd6 ibfb ibfb 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd7 ibpk ibpk 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd8 ibcmp1 ibcmp1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd9 ibcmp2 ibcmp2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd10 ibcmp3 ibcmp3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd11 ibcmp4 ibcmp4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd12 ibcmp5 ibcmp5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* 1 MHz tone through 500 ohm per side, sized for 400 mVpp out at 14 dB
Vinp srcp 0 dc 0.6 sin(0.6 19.8m 1meg)
Vinn srcn 0 dc 0.6 sin(0.6 -19.8m 1meg)
Rsp srcp inp 500
Rsn srcn inn 500

Vib ib1 ibdut 0
Xdut inp inn o1p o1n vcm s fastb ibdut pd pdb vdut 0 gieva_coarse
Xload o1p o1n o2p o2n vcm s fastb ib2 pd pdb vdd 0 gieva_coarse

.control
op
let i_stage_ua = (-i(vddut) + i(vib)) * 1e6
let i_bias_ua = -i(vddb) * 1e6
let pair_vdsat = @n.xdut.xm3.nsg13_lv_nmos[vdss]
let tail_vdsat = @n.xdut.xm6.nsg13_lv_nmos[vdss]
let pair_margin = v(o1p) - v(xdut.sp) - pair_vdsat
let tail_margin = v(xdut.sp) - v(xdut.tp) - tail_vdsat
let vout = v(o1p)
let vsrc = v(xdut.sp)
let vrepl_v = v(vrepl)
let vcm_v = v(vcm)
let ib_ua = i(vib) * 1e6
echo "i_stage_ua = $&i_stage_ua"
echo "i_bias_cmbuf_ua = $&i_bias_ua"
echo "ib_ua = $&ib_ua"
echo "vrepl = $&vrepl_v"
echo "vcm = $&vcm_v"
echo "vout_dc = $&vout"
echo "vsource_dc = $&vsrc"
echo "pair_margin_dc = $&pair_margin"
echo "tail_margin_dc = $&tail_margin"
set pair_vdsat = "$&pair_vdsat"
set tail_vdsat = "$&tail_vdsat"

* 14 dB: two periods after the coupling network has settled
save o1p o1n xdut.sp xdut.tp
tran 2n 6u 4u
linearize
let vd = v(o1p) - v(o1n)
let pair_vds = v(o1p) - v(xdut.sp)
let tail_vds = v(xdut.sp) - v(xdut.tp)
let pair_trough = vecmin(pair_vds) - $pair_vdsat
let tail_trough = vecmin(tail_vds) - $tail_vdsat
let vpp = vecmax(vd) - vecmin(vd)
let w = 2 * pi * 1e6 * time
let h1 = sqrt(mean(vd * cos(w))^2 + mean(vd * sin(w))^2)
let hh = mean(vd * cos(2 * w))^2 + mean(vd * sin(2 * w))^2 + mean(vd * cos(3 * w))^2 + mean(vd * sin(3 * w))^2
let hh = hh + mean(vd * cos(4 * w))^2 + mean(vd * sin(4 * w))^2 + mean(vd * cos(5 * w))^2 + mean(vd * sin(5 * w))^2
let thd1 = 10 * log10(hh / h1^2)
echo "vpp_s1 = $&vpp"
echo "thd_s1_dbc = $&thd1"
echo "pair_margin_trough = $&pair_trough"
echo "tail_margin_trough = $&tail_trough"

* 0 dB at the same output swing
alter vs dc=0
alter @vinp[sin] = [ 0.6 99m 1meg ]
alter @vinn[sin] = [ 0.6 -99m 1meg ]
tran 2n 6u 4u
linearize
let vd = v(o1p) - v(o1n)
let vpp = vecmax(vd) - vecmin(vd)
let w = 2 * pi * 1e6 * time
let h1 = sqrt(mean(vd * cos(w))^2 + mean(vd * sin(w))^2)
let hh = mean(vd * cos(2 * w))^2 + mean(vd * sin(2 * w))^2 + mean(vd * cos(3 * w))^2 + mean(vd * sin(3 * w))^2
let hh = hh + mean(vd * cos(4 * w))^2 + mean(vd * sin(4 * w))^2 + mean(vd * cos(5 * w))^2 + mean(vd * sin(5 * w))^2
let thd0 = 10 * log10(hh / h1^2)
echo "vpp_s0 = $&vpp"
echo "thd_s0_dbc = $&thd0"
.endc
.end
