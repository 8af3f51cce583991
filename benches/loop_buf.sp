loop_buf: common-mode buffer loop gain into the four coarse stages, FAST on and off
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice

vdd vdd 0 {vdd}
vpd pd_lvl 0 0
vfast fast_lvl 0 0
xbpd pd pd_lvl vdd 0 sg13g2_buf_1
xbfast fast fast_lvl vdd 0 sg13g2_buf_1

* codes at maximum gain through tie cells
xhi s_hi vdd 0 sg13g2_tiehi

xbias pd fast pdb fastb vrepl ibc1 ibc2 ibc3 ibc4 ibcm ibota ibfb ibpk
+ ibcmp1 ibcmp2 ibcmp3 ibcmp4 ibcmp5 vdd 0 gieva_bias

* loop opened between VOUT and the feedback gate, voltage and current injection
xcmbuf vrepl vcm vfb ibcm pd pdb vdd 0 gieva_cmbuf
vinj vfb vcm dc 0 ac 0
iinj 0 vfb dc 0 ac 0

vinp inp_src 0 dc 0.6
vinn inn_src 0 dc 0.6
rinp inp_src inp 500
rinn inn_src inn 500
xcoarse inp inn c4p c4n vcm s_hi s_hi s_hi s_hi fastb ibc1 ibc2 ibc3 ibc4 pd pdb vdd 0 gieva_coarse4

* the fine stage as the last stage's load
vref vref 0 0.7
xfine c4p c4n outp outn vref s_hi s_hi s_hi fastb ibota ibfb pd pdb vdd 0 gieva_fine

* bias outputs that the bench leaves unused, into diodes
xd3 ibpk ibpk 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd4 ibcmp1 ibcmp1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd5 ibcmp2 ibcmp2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd6 ibcmp3 ibcmp3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd7 ibcmp4 ibcmp4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd8 ibcmp5 ibcmp5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* Newton needs the hints to find the point from zero at the slow corners; without them it
* fell back to gmin stepping and a transient op, 40 us of transient for every op.
.include $ROOT/benches/include/loop_buf_nodeset.inc
.option method=gear reltol=1e-4
.control
save vcm vfb vinj#branch
let vsup = @vdd[dc]
set vsup = "$&vsup"
set worst = 1000
set failed = 0
foreach state 0 1
  if $state = 1
    alter vfast dc = $vsup
  end
  op
  let vcm_v = v(vcm)
  echo "vcm_fast{$state}_v = $&vcm_v"

  * voltage injection
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 1k 1g
  let tv = -v(vcm) / v(vfb)
  set vplot = $curplot

  * current injection
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 1k 1g
  let ia = -i(vinj)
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
    echo "pm_fast{$state}_deg = $&pm"
    echo "fc_fast{$state}_mhz = $&fc_mhz"
    echo "loop_fast{$state}_db = $&t0db"
    if pm < $worst
      set worst = "$&pm"
    end
  end
  alter iinj ac = 0
end
* a state without a crossover leaves the figure out
if $failed = 0
  echo "pm_deg = $worst"
end
.endc
.end
