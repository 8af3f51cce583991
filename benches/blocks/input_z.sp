input_z: differential input impedance at INP and INN, 2 MHz, as a parallel R and C in each state
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.include $ROOT/spice/gieva_core.spice
.param pd_level=0 fast_level=0 fast_until=1 rst_level={vdd}
.include $ROOT/benches/include/channel.inc

* mixer: differential source, 500 ohm a side at a 0.6 V common mode
vinp inp_src 0 dc 0.6 ac 0.5
vinn inn_src 0 dc 0.6 ac -0.5
rinp inp_src inp 500
rinn inn_src inn 500
vadc adcg 0 1.9

* The hold capacitors of the detector have no DC path but the reset switch, so PKRST is
* high for the operating point. Newton needs the hints to find the point from zero.
.include $ROOT/benches/include/channel_nodeset.inc
.option method=gear reltol=1e-4
.control
op
let level = v(vdd)
set high = "$&level"
echo "vcm_v = $&v(xcore.vcm)"

* Each state reads the side currents off the source resistors, so the source's own 500 ohm
* stays out of the figure. A reset restores the deck's code (maximum gain) and keeps the
* altered parameters, so power-down holds FAST high at the maximum code, as the search logic does.
foreach state 1 2 3 4 5
  if $state = 1
    set rname = r_max_kohm
    set cname = c_max_ff
  end
  if $state = 2
    set rname = r_code0_kohm
    set cname = c_code0_ff
  end
  if $state = 3
    set rname = r_max_fast_kohm
    set cname = c_max_fast_ff
    alterparam fast_level = $high
    reset
  end
  if $state = 4
    set rname = r_code0_fast_kohm
    set cname = c_code0_fast_ff
  end
  if $state = 5
    set rname = r_pd_kohm
    set cname = c_pd_ff
    alterparam pd_level = $high
    reset
  end
  if $state = 2 | $state = 4
    alter vs1 dc = 0
    alter vs2 dc = 0
    alter vs3 dc = 0
    alter vs4 dc = 0
    alter vt0 dc = 0
    alter vt1 dc = 0
    alter vt2 dc = 0
  end
  op
  echo "state $rname: PD $&v(pd) V, FAST $&v(fast) V, S1 $&v(s1) V, T0 $&v(t0) V, VCM $&v(xcore.vcm) V"
  destroy
  ac lin 1 2e6 2e6
  let side_p = (v(inp_src) - v(inp)) / 500
  let side_n = (v(inn_src) - v(inn)) / 500
  let admittance = 0.5 * (side_p - side_n) / (v(inp) - v(inn))
  let r_kohm = 1 / real(admittance) / 1e3
  let c_ff = imag(admittance) / (2 * pi * 2e6) * 1e15
  echo "$rname = $&r_kohm"
  echo "$cname = $&c_ff"
  destroy
end
.endc
.end
