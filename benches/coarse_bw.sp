coarse_bw: one coarse stage at 14 dB, -3 dB bandwidth, loaded by the next stage's input

Vdd vdd 0 {vdd}
Vpd pd_in 0 0
Vfast fast_in 0 0
Vs s_in 0 {vdd}
Xbpd pd pd_in vdd 0 sg13g2_buf_1
Xbfast fast fast_in vdd 0 sg13g2_buf_1
Xbs s s_in vdd 0 sg13g2_buf_1

* Each stage's IB diode is fed through a poly resistor from VDD. It gives 5.0 uA at tt, 3.7 at
* ss_cold and 6.5 at ff_hot, where the channel's bias gives 4.9, 2.9 and 7.2. VCM sits at
* mid-supply, near the replica level that the common-mode buffer copies (0.57 to 0.65 V).
Vibm vdd ibm 0
XRib1 ibm ib1 0 rppd w=0.5e-6 l=370e-6 m=1 b=0
XRib2 ibm ib2 0 rppd w=0.5e-6 l=370e-6 m=1 b=0
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k

* FASTB and PDB as the logic drives them
Xbfastb fastb fast vdd 0 sg13g2_inv_1
Xbpdb pdb pd vdd 0 sg13g2_inv_1

* IF source, 500 ohm per side
Vinp srcp 0 dc {vdd/2} ac 0.5
Vinn srcn 0 dc {vdd/2} ac -0.5
Rsp srcp inp 500
Rsn srcn inn 500

Xdut inp inn o1p o1n vcm s fastb ib1 pd pdb vdd 0 gieva_coarse
Xload o1p o1n o2p o2n vcm s fastb ib2 pd pdb vdd 0 gieva_coarse

.control
save o1p o1n vibm#branch
op
let ib_ua = i(vibm) * 0.5e6
print ib_ua
ac dec 40 10k 1g
let g = vdb(o1p, o1n)
meas ac gain_db find g at=2e6
let edge = gain_db - 3
meas ac f3db when g=edge fall=last
let f3db_mhz = f3db / 1e6
print gain_db f3db_mhz
.endc
.end
