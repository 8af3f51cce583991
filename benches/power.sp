power: supply power at maximum gain, from a transient average
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.include $ROOT/spice/gieva_core.spice
.param pd_level=0 fast_level=0 fast_until=1u rst_level={vdd}
.include $ROOT/benches/include/channel.inc

vinp inp_src 0 dc 0.6
vinn inn_src 0 dc 0.6
rinp inp_src inp 500
rinn inn_src inn 500
vadc adcg 0 1.9

* The hold capacitors of the detector have no DC path but the reset switch, so PKRST is
* high for the operating point. Newton needs the hints to find the point from zero.
.include $ROOT/benches/include/channel_nodeset.inc
.option method=gear reltol=1e-4
.control
tran 5n 4u
meas tran i_avg avg i(vdd) from=2u to=4u
meas tran v_avg avg v(vdd) from=2u to=4u
let i_ua = -i_avg * 1e6
let p_mw = -i_avg * v_avg * 1e3
print i_ua p_mw
.endc
.end
