noise: input-referred noise at maximum gain, 2 MHz, estimated from .noise
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.include $ROOT/spice/gieva_core.spice
.param pd_level=0 fast_level=0 fast_until=1u rst_level={vdd}
.include $ROOT/benches/include/channel.inc

* one floating source drives the pair; the 500 ohm sides are noiseless
vin inp_src inn_src dc 0 ac 1
vcm inn_src 0 0.6
rinp inp_src inp 500 noisy=0
rinn inn_src inn 500 noisy=0
vadc adcg 0 1.9

* The hold capacitors of the detector have no DC path but the reset switch, so PKRST is
* high for the operating point. Newton needs the hints to find the point from zero.
.include $ROOT/benches/include/channel_nodeset.inc
.option method=gear reltol=1e-4
.control
noise v(outp, outn) vin lin 3 1.9e6 2.1e6 1
setplot noise1
let vn_nv = inoise_spectrum[1] * 1e9
print vn_nv
let total = onoise_spectrum[1]
echo "output noise at 2 MHz: $&total V/rtHz"
print onoise_spectrum[1]
.endc
.end
