bw: channel -3 dB bandwidth at maximum gain
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.include $ROOT/spice/gieva_core.spice
.param pd_level=0 fast_level=0 fast_until=1u rst_level={vdd}
.include $ROOT/benches/include/channel.inc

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
ac dec 40 1e4 1e8
let gain = db(v(outp) - v(outn))
wrdata bw_response.txt gain
meas ac gain_db find gain at=2e6
let edge = gain_db - 3
meas ac f3db when gain=edge fall=last
meas ac fhp when gain=edge rise=1
let f3db_mhz = f3db / 1e6
let fhp_khz = fhp / 1e3
print gain_db f3db_mhz fhp_khz
.endc
.end
