gain: channel gain at 2 MHz for every code, then the line fit
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.include $ROOT/spice/gieva_core.spice
.param pd_level=0 fast_level=0 fast_until=1u rst_level={vdd}
.include $ROOT/benches/include/channel.inc

* differential source, 1 V ac, 500 ohm per side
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
echo "out_cm_v = $&v(outp)"
shell rm -f gain_codes.txt

foreach n 0 1 2 3 4
  foreach t 0 1 2 3 4 5 6 7
    let s4 = ($n gt 0) * $high
    let s3 = ($n gt 1) * $high
    let s2 = ($n gt 2) * $high
    let s1 = ($n gt 3) * $high
    let t0 = ($t - 2 * floor($t / 2)) * $high
    let t1 = (floor($t / 2) - 2 * floor($t / 4)) * $high
    let t2 = floor($t / 4) * $high
    alter vs1 dc = $&s1
    alter vs2 dc = $&s2
    alter vs3 dc = $&s3
    alter vs4 dc = $&s4
    alter vt0 dc = $&t0
    alter vt1 dc = $&t1
    alter vt2 dc = $&t2
    ac lin 1 2e6 2e6
    let gain = db(v(outp) - v(outn))
    let gain_now = gain
    echo "$n $t $&gain_now" >> gain_codes.txt
    destroy
  end
end
shell cat gain_codes.txt
.endc
.end
