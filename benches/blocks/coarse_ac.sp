coarse stage: gain at 2 MHz for both codes and -3 dB bandwidth, loaded by a second stage

Vdd vdd 0 {vdd}
Vpd pd_in 0 0
Vfast fast_in 0 0
Vs s_in 0 {vdd}
Xbpd pd pd_in vdd 0 sg13g2_buf_1
Xbfast fast fast_in vdd 0 sg13g2_buf_1
Xbs s s_in vdd 0 sg13g2_buf_1

Xbias pd fast pdb fastb vrepl ib1 ib2 ibc3 ibc4 ibcm ibota ibfb ibpk ibcmp1 ibcmp2 ibcmp3 ibcmp4 ibcmp5 vdd 0 gieva_bias
Xcm vrepl vcm vcm ibcm pd pdb vdd 0 gieva_cmbuf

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

* source at the IF input, 500 ohm per side
Vinp srcp 0 dc {vdd/2} ac 0.5
Vinn srcn 0 dc {vdd/2} ac -0.5
Rsp srcp inp 500
Rsn srcn inn 500

Xdut inp inn o1p o1n vcm s fastb ib1 pd pdb vdd 0 gieva_coarse
Xload o1p o1n o2p o2n vcm s fastb ib2 pd pdb vdd 0 gieva_coarse

* Rf and RL alone, for gm Rf at the corner
Xrf rf_top 0 0 rppd w=1e-6 l=3.7e-6 m=1 b=0
Xrl rl_top 0 0 rppd w=1e-6 l=71.5e-6 m=1 b=0
Vrf rf_top 0 1
Vrl rl_top 0 1

.control
op
let gm = @n.xdut.xm3.nsg13_lv_nmos[gm]
let gds_pair = @n.xdut.xm3.nsg13_lv_nmos[gds]
let gds_load = @n.xdut.xm13.nsg13_lv_pmos[gds]
let id_pair = @n.xdut.xm3.nsg13_lv_nmos[ids]
let rf = -1 / i(vrf)
let rl = -1 / i(vrl)
let gm_rf = gm * rf
let gm_id = gm / id_pair
let ro_share = (gds_pair + gds_load) / (gds_pair + gds_load + 1 / rl)
echo "gm_rf = $&gm_rf"
echo "gm_id = $&gm_id"
echo "ro_share = $&ro_share"
echo "rl_ohm = $&rl"
save o1p o1n
ac dec 40 10k 1g
let g = vdb(o1p, o1n)
meas ac g1 find g at=2e6
let lvl = g1 - 3
meas ac bw1 when g=lvl fall=last
let bw1_mhz = bw1 / 1e6
echo "gain_s1_db = $&g1"
echo "bw_s1_mhz = $&bw1_mhz"

* bypass open
alter vs dc=0
ac dec 40 10k 1g
let g = vdb(o1p, o1n)
meas ac g0 find g at=2e6
let lvl = g0 - 3
meas ac bw0 when g=lvl fall=last
let bw0_mhz = bw0 / 1e6
echo "gain_s0_db = $&g0"
echo "bw_s0_mhz = $&bw0_mhz"
.endc
.end
