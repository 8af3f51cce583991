pd: power-down current of supply and reference, and each block's share
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.include $ROOT/spice/gieva_core.spice
.param pd_level={vdd} fast_level=0 fast_until=1u rst_level=0
.include $ROOT/benches/include/channel.inc

vinp inp_src 0 dc 0.6
vinn inn_src 0 dc 0.6
rinp inp_src inp 500
rinn inn_src inn 500
vadc adcg 0 1.9

* the same blocks once more, each from its own supply, for the breakdown
vpd2 pd2 0 {vdd}
vb vdd_bias 0 {vdd}
vm vdd_cmbuf 0 {vdd}
vc vdd_coarse 0 {vdd}
vf vdd_fine 0 {vdd}
vp vdd_peak 0 {vdd}
vk vdd_cmp 0 {vdd}
vh vdd_ladder 0 {vdd}
vr2 vref2 0 0.7
vl vref2 vref_ladder 0
vo vref2 vref_fine 0
xb2 pd2 0 pdb2 fastb2 vrepl2 i1 i2 i3 i4 icm iota ifb ipk ic1 ic2 ic3 ic4 ic5 vdd_bias 0 gieva_bias
xm2 vrepl2 vcm2 vcm2 icm pd2 pdb2 vdd_cmbuf 0 gieva_cmbuf
xc2 inp2 inn2 c4p2 c4n2 vcm2 s1 s2 s3 s4 fastb2 i1 i2 i3 i4 pd2 pdb2 vdd_coarse 0 gieva_coarse4
xf2 c4p2 c4n2 outp2 outn2 vref_fine t0 t1 t2 fastb2 iota ifb pd2 pdb2 vdd_fine 0 gieva_fine
xl2 vref_ladder vm2 th1 th2 th3 th4 th5 0 pdb2 vdd_ladder 0 gieva_ladder
xp2 outp2 outn2 vm2 pkp2 pkn2 0 0 ipk pd2 pdb2 vdd_peak 0 gieva_peak
xk2 pkp2 pkn2 th1 th2 th3 th4 th5 k1 k2 k3 k4 k5 ic1 ic2 ic3 ic4 ic5 pd2 pdb2 vdd_cmp 0 gieva_cmpbank
rin2p inp2 0 1meg
rin2n inn2 0 1meg

.option method=gear reltol=1e-4
.control
tran 5n 3u
meas tran i_vdd avg i(vdd) from=2u to=3u
meas tran i_vref avg i(vref) from=2u to=3u
let i_ua = -(i_vdd + i_vref) * 1e6
print i_ua
foreach block vb vm vc vf vp vk vh vl vo
  meas tran block_current avg i($block) from=2u to=3u
  let na = -block_current * 1e9
  echo "block $block draws $&na nA"
end
.endc
.end
