loop_fine: fine stage differential and common-mode loop gain at every code, with its loads
.include $ROOT/spice/gieva_coarse4.spice

vdd vdd 0 {vdd}
vref vref_src 0 0.7
rref vref_src vref 100
vpd pd_lvl 0 0
vfast fast_lvl 0 0
xbpd pd pd_lvl vdd 0 sg13g2_buf_1
xbfast fast fast_lvl vdd 0 sg13g2_buf_1
xhi s_hi vdd 0 sg13g2_tiehi
xlo pkrst vdd 0 sg13g2_tielo
xlw wide vdd 0 sg13g2_tielo

* fine code through standard cells, stepped with alter
vt0 t0_lvl 0 0
vt1 t1_lvl 0 0
vt2 t2_lvl 0 0
xbt0 t0 t0_lvl vdd 0 sg13g2_buf_1
xbt1 t1 t1_lvl vdd 0 sg13g2_buf_1
xbt2 t2 t2_lvl vdd 0 sg13g2_buf_1

xbias pd fast pdb fastb vrepl ibc1 ibc2 ibc3 ibc4 ibcm ibota ibfb ibpk
+ ibcmp1 ibcmp2 ibcmp3 ibcmp4 ibcmp5 vdd 0 gieva_bias
xcmbuf vrepl vcm vcm ibcm pd pdb vdd 0 gieva_cmbuf

* the last coarse stage drives the fine stage
vinp inp_src 0 dc 0.6
vinn inn_src 0 dc 0.6
rinp inp_src inp 500
rinn inn_src inn 500
xc4 inp inn c4p c4n vcm s_hi fastb ibc4 pd pdb vdd 0 gieva_coarse

* The differential loop is opened between the tap trees and the OTA gates. The common-mode
* loop closes inside the OTA, so it is driven at the OTA's VREF pin and at the outputs.
xfb c4p c4n xp xn outp outn t0 t1 t2 fastb ibfb pd pdb vdd 0 gieva_fbnet
vinjp yp xp dc 0 ac 0
vinjn yn xn dc 0 ac 0
iinjp 0 yp dc 0 ac 0
iinjn 0 yn dc 0 ac 0
vcmref vref_ota vref dc 0 ac 0
xota yp yn outp outn vref_ota ibota pd pdb vdd 0 gieva_ota
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0

* detector and its ladder, comparator inputs left open
xladder vref vm th1 th2 th3 th4 th5 wide pdb vdd 0 gieva_ladder
xpeak outp outn vm pkp pkn pkrst fast ibpk pd pdb vdd 0 gieva_peak

* ADC sampling load in track
vadc adcg 0 1.9
xswp outp adcg adcp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswn outn adcg adcn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcsp adcp 0 cap_cmim w=18.26u l=18.26u m=1
xcsn adcn 0 cap_cmim w=18.26u l=18.26u m=1

* unused bias outputs into diodes
xd1 ibc1 ibc1 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xd2 ibc2 ibc2 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xd3 ibc3 ibc3 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xd4 ibcmp1 ibcmp1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd5 ibcmp2 ibcmp2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd6 ibcmp3 ibcmp3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd7 ibcmp4 ibcmp4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd8 ibcmp5 ibcmp5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* Newton needs the hints to find the point from zero at the slow corners; without them it
* fell back to gmin stepping and a transient op, 40 us of transient for every op.
.include $ROOT/benches/include/loop_fine_nodeset.inc
.option method=gear reltol=1e-4
.control
save xp xn yp yn outp outn xota.cms xota.cmc vref_ota vinjp#branch vinjn#branch
let vsup = @vdd[dc]
let bit0 = vsup * (vector(8) % 2)
let bit1 = vsup * (floor(vector(8) / 2) % 2)
let bit2 = vsup * (floor(vector(8) / 4) % 2)
set worst = 1000
set cmworst = 1000
set failed = 0

foreach code 0 1 2 3 4 5 6 7
  let level = bit0[$code]
  alter vt0 dc = $&level
  let level = bit1[$code]
  alter vt1 dc = $&level
  let level = bit2[$code]
  alter vt2 dc = $&level

  * Differential and common-mode excitations share a run. The circuit is symmetric, so
  * neither reaches the other's measurement.

  * differential voltage injection, VREF drive
  alter vinjp ac = 0.5
  alter vinjn ac = -0.5
  alter vcmref ac = 1
  ac dec 20 100k 1g
  let tv = -(v(xp) - v(xn)) / (v(yp) - v(yn))
  let hfwd = v(xota.cms) / v(xota.cmc)
  set vplot = $curplot
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter vcmref ac = 0

  * differential current injection, common-mode current into the outputs
  alter iinjp ac = 0.5
  alter iinjn ac = -0.5
  alter icmp ac = 1
  alter icmn ac = 1
  ac dec 20 100k 1g
  alter iinjp ac = 0
  alter iinjn ac = 0
  alter icmp ac = 0
  alter icmn ac = 0

  * differential loop gain (Middlebrook)
  let ia = -(i(vinjp) - i(vinjn))
  let ti = -ia / (ia + 1)
  let tv = {$vplot}.tv
  let tl = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
  let fc = -1
  let phc = 1000
  meas ac fc when tdb=0 fall=last
  meas ac phc find tph at=fc
  if fc < 0 or phc > 999
    set failed = 1
  else
    let pm = 180 + phc
    let fc_mhz = fc / 1e6
    let t0db = tdb[0]
    echo "pm_t{$code}_deg = $&pm"
    echo "fc_t{$code}_mhz = $&fc_mhz"
    echo "loop_t{$code}_db = $&t0db"
    if pm < $worst
      set worst = "$&pm"
    end
  end

  * Common-mode loop gain as the product of the CMFB pair's gain (CMS to CMC, driven from
  * the outputs) and the rest of the loop (CMC to CMS, driven from VREF), both taken with
  * the loop closed.
  let acm = v(xota.cmc) / v(xota.cms)
  let tc = -acm * {$vplot}.hfwd
  let tcdb = db(tc)
  let tcph = 180 / pi * cph(tc)
  let fcc = -1
  let phcc = 1000
  meas ac fcc when tcdb=0 fall=last
  meas ac phcc find tcph at=fcc
  if fcc < 0 or phcc > 999
    set failed = 1
  else
    let cmpm = 180 + phcc
    let fcc_mhz = fcc / 1e6
    let tc0db = tcdb[0]
    echo "cm_pm_t{$code}_deg = $&cmpm"
    echo "cm_fc_t{$code}_mhz = $&fcc_mhz"
    echo "cm_loop_t{$code}_db = $&tc0db"
    if cmpm < $cmworst
      set cmworst = "$&cmpm"
    end
  end
end

* a code without a crossover leaves both figures out
if $failed = 0
  echo "pm_deg = $worst"
  echo "cm_pm_deg = $cmworst"
end
.endc
.end
