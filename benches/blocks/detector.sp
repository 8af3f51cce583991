detector: peak detector, ladder and comparator bank against a tone
* FAST ends at a peak of the tone, so the coupled nodes start with an offset of the full
* amplitude, opposite on the two sides, that decays with 1 us. Each reading is taken 13 clocks
* after PKRST, as the search logic reads it.
.include $ROOT/spice/gieva_cmpbank.spice
.param amp=0.1
vdd vdd 0 {vdd}
vref vrefs 0 0.7
rref vrefs vref 100
* control levels through standard cells
vpd pdi 0 0
vfast fasti 0 pwl(0 1.2 1u 1.2 1.001u 0)
vrst rsti 0 pwl(0 0 1.5u 0 1.501u 1.2 1.56u 1.2 1.561u 0 3.5u 0 3.501u 1.2 3.56u 1.2 3.561u 0)
xb1 pd pdi vdd 0 sg13g2_buf_1
xb2 fast fasti vdd 0 sg13g2_buf_1
xb3 pkrst rsti vdd 0 sg13g2_buf_1
xb4 wide 0 vdd 0 sg13g2_buf_1
xi1 pdb pd vdd 0 sg13g2_inv_1
* output stand-in: a tone at VREF through 2 kohm
vsp sp 0 dc 0.7 sin(0.7 {amp} 2e6 0 0 90)
vsn sn 0 dc 0.7 sin(0.7 {-amp} 2e6 0 0 90)
rsp sp outp 2k
rsn sn outn 2k
ibpk vdd ibpk 5u
ib1 vdd ib1 5u
ib2 vdd ib2 5u
ib3 vdd ib3 5u
ib4 vdd ib4 5u
ib5 vdd ib5 5u
xlad vref vm th1 th2 th3 th4 th5 wide pdb vdd 0 gieva_ladder
xpk outp outn vm pkp pkn pkrst fast ibpk pd pdb vdd 0 gieva_peak
xcmp pkp pkn th1 th2 th3 th4 th5 c1 c2 c3 c4 c5 ib1 ib2 ib3 ib4 ib5 pd pdb vdd 0 gieva_cmpbank
.option method=gear reltol=1e-4
.control
save v(vdd) v(pkp) v(pkn) v(vm) v(th1) v(th2) v(th3) v(th4) v(th5) v(c1) v(c2) v(c3) v(c4) v(c5) v(dp)
foreach a 0.015 0.04 0.08 0.095 0.105 0.13 0.17 0.22
  alterparam amp=$a
  reset
  tran 2n 5.4u
  meas tran pkp1 find v(pkp) at=2.37u
  meas tran pkn1 find v(pkn) at=2.37u
  meas tran pkp2 find v(pkp) at=4.37u
  meas tran pkn2 find v(pkn) at=4.37u
  let pk2 = (pkp2 + pkn2) / 2
  meas tran vmv find v(vm) at=4.37u
  let det = (pk2 - vmv)*1000
  let first = ((pkp1 + pkn1) / 2 - vmv)*1000
  meas tran c1v find v(c1) at=4.37u
  meas tran c2v find v(c2) at=4.37u
  meas tran c3v find v(c3) at=4.37u
  meas tran c4v find v(c4) at=4.37u
  meas tran c5v find v(c5) at=4.37u
  let code = (c1v + 2 * c2v + 4 * c3v + 8 * c4v + 16 * c5v) / v(vdd)[0]
  echo "amp $a detector $&det mV in a window, $&first mV in the first window after FAST, code $&code"
end
meas tran th1v find v(th1) at=5u
meas tran th3v find v(th3) at=5u
meas tran th5v find v(th5) at=5u
print vmv th1v th3v th5v
.endc
.end
