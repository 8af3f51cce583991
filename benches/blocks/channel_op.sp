channel_op: operating point of the channel at a held code, the source of the static benches' node hints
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

* Newton does not find this point from zero, so it is taken once from a supply ramp. The
* 1 Tohm shunt only keeps the ramp's first nanoseconds solvable.
.option method=gear reltol=1e-4 rshunt=1e12
.control
optran 0 0 0 20n 8u 1u
op
print all > channel_op.txt
echo "vcm_v = $&v(xcore.vcm)"
.endc
.end
