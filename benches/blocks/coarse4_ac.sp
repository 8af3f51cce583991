four coarse stages: gain at 2 MHz for n = 0 to 4 stages at 14 dB, S4 first

Vdd vdd 0 {vdd}
Vpd pd_in 0 0
Vfast fast_in 0 0
Vs1 s1_in 0 0
Vs2 s2_in 0 0
Vs3 s3_in 0 0
Vs4 s4_in 0 0
Xbpd pd pd_in vdd 0 sg13g2_buf_1
Xbfast fast fast_in vdd 0 sg13g2_buf_1
Xbs1 s1 s1_in vdd 0 sg13g2_buf_1
Xbs2 s2 s2_in vdd 0 sg13g2_buf_1
Xbs3 s3 s3_in vdd 0 sg13g2_buf_1
Xbs4 s4 s4_in vdd 0 sg13g2_buf_1

Xbias pd fast pdb fastb vrepl ib1 ib2 ib3 ib4 ibcm ibota ibfb ibpk ibcmp1 ibcmp2 ibcmp3 ibcmp4 ibcmp5 vdd 0 gieva_bias
Xcm vrepl vcm vcm ibcm pd pdb vdd 0 gieva_cmbuf

* unused bias outputs into diode loads
Xd5 ibota ibota 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd6 ibfb ibfb 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd7 ibpk ibpk 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd8 ibcmp1 ibcmp1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd9 ibcmp2 ibcmp2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd10 ibcmp3 ibcmp3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd11 ibcmp4 ibcmp4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
Xd12 ibcmp5 ibcmp5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

Vinp srcp 0 dc {vdd/2} ac 0.5
Vinn srcn 0 dc {vdd/2} ac -0.5
Rsp srcp inp 500
Rsn srcn inn 500

.include $ROOT/spice/gieva_coarse4.spice
Xdut inp inn outp outn vcm s1 s2 s3 s4 fastb ib1 ib2 ib3 ib4 pd pdb vdd 0 gieva_coarse4

* fine stage input: 10 pF coupling into its gate return, plus 100 fF of wiring
Xclp outp lp cap_cmim w=81.6u l=81.6u m=1
Xcln outn ln cap_cmim w=81.6u l=81.6u m=1
Xrlp lp vcm 0 rhigh w=0.5e-6 l=60e-6 m=1 b=0
Xrln ln vcm 0 rhigh w=0.5e-6 l=60e-6 m=1 b=0
Xcwp outp 0 cap_cmim w=8.2u l=8.2u m=1
Xcwn outn 0 cap_cmim w=8.2u l=8.2u m=1

.control
op
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"

save outp outn
ac lin 1 2e6 2e6
let g = vdb(outp, outn)
let ph = 180 / pi * cph(v(outp) - v(outn))
echo "gain_n0_db = $&g"
echo "phase_n0_deg = $&ph"

alter vs4 dc=$vdd_v
ac lin 1 2e6 2e6
let g = vdb(outp, outn)
echo "gain_n1_db = $&g"

alter vs3 dc=$vdd_v
ac lin 1 2e6 2e6
let g = vdb(outp, outn)
echo "gain_n2_db = $&g"

alter vs2 dc=$vdd_v
ac lin 1 2e6 2e6
let g = vdb(outp, outn)
echo "gain_n3_db = $&g"

alter vs1 dc=$vdd_v
ac lin 1 2e6 2e6
let g = vdb(outp, outn)
let ph = 180 / pi * cph(v(outp) - v(outn))
echo "gain_n4_db = $&g"
echo "phase_n4_deg = $&ph"
.endc
.end
