startup: bias, VCM and coupled nodes of the core after supply ramps and after PD release
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.include $ROOT/spice/gieva_core.spice

* Two runs. The first ramps the supply over 1 us, the second over 100 us, each with PD low,
* and in each PD is then high for 3 us once everything has settled. FAST stays high through the
* ramp, rises with PD and falls 1.5 us after the end of each event, as the search logic drives it.
* The slow ramp gives the start-up flag's capacitor about 2 nA, so it holds the flag at its
* weakest.
.param t_ramp=1u t_pd_on=14u t_pd_off=17u t_end=30u t_fast=1.5u
.csparam ramp_end = {t_ramp}
.csparam pd_on = {t_pd_on}
.csparam pd_off = {t_pd_off}
.csparam run_end = {t_end}
.csparam fast_hold = {t_fast}
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vref vref_src 0 pwl(0 0 {t_ramp} 0.7)
rref vref_src vref 100

* control levels
vpd pd_lvl 0 pwl(0 0 {t_pd_on} 0 {t_pd_on + 1n} {vdd} {t_pd_off} {vdd} {t_pd_off + 1n} 0)
vfast fast_lvl 0 pwl(0 0 {t_ramp} {vdd} {t_ramp + t_fast} {vdd} {t_ramp + t_fast + 1n} 0
+ {t_pd_on} 0 {t_pd_on + 1n} {vdd} {t_pd_off + t_fast} {vdd} {t_pd_off + t_fast + 1n} 0)
xbpd pd pd_lvl vdd 0 sg13g2_buf_1
xbfast fast fast_lvl vdd 0 sg13g2_buf_1
xlo pkrst vdd 0 sg13g2_tielo
xlw wide vdd 0 sg13g2_tielo

* maximum gain, the search logic's start code
xhi s_hi vdd 0 sg13g2_tiehi

xcore inp inn outp outn vref pd fast pkrst s_hi s_hi s_hi s_hi s_hi s_hi s_hi wide
+ cmp1 cmp2 cmp3 cmp4 cmp5 vdd 0 gieva_core

* comparator outputs load a standard cell each
xbc1 cmp1_b cmp1 vdd 0 sg13g2_buf_1
xbc2 cmp2_b cmp2 vdd 0 sg13g2_buf_1
xbc3 cmp3_b cmp3 vdd 0 sg13g2_buf_1
xbc4 cmp4_b cmp4 vdd 0 sg13g2_buf_1
xbc5 cmp5_b cmp5 vdd 0 sg13g2_buf_1

* mixer output at its common mode, no tone
vinp inp_src 0 dc 0.6
vinn inn_src 0 dc 0.6
rinp inp_src inp 500
rinn inn_src inn 500

* ADC sampling load in track
vadc adcg 0 pwl(0 0 {t_ramp} 1.9)
xswp outp adcg adcp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswn outn adcg adcn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcsp adcp 0 cap_cmim w=18.26u l=18.26u m=1
xcsn adcn 0 cap_cmim w=18.26u l=18.26u m=1

* A 1 Tohm shunt at every node (1 pA) gives the nodes between off devices in power-down a
* defined level.
.option method=gear rshunt=1e12
.control
set bias = ( ib_c1 ib_c2 ib_c3 ib_c4 ib_cm ib_ota ib_fb ib_pk ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4
+ ib_cmp5 )
set others = ( vrepl c1_gp c1_gn c2_gp c2_gn c3_gp c3_gn c4_gp c4_gn fine_gp fine_gn
+ peak_dp peak_dn )
let worst = 0
let worst_bias = 0
let worst_vcm = 0

foreach run 1 2
* slow ramp
  if $run = 2
    alterparam t_ramp = 100u
    alterparam t_pd_on = 113u
    alterparam t_pd_off = 116u
    alterparam t_end = 129u
    reset
  end

* The list is given again in every run, because reset drops the saved device currents.
save xcore.vcm xcore.vrepl
+ xcore.xcoarse.x1.gp xcore.xcoarse.x1.gn xcore.xcoarse.x2.gp xcore.xcoarse.x2.gn
+ xcore.xcoarse.x3.gp xcore.xcoarse.x3.gn xcore.xcoarse.x4.gp xcore.xcoarse.x4.gn
+ xcore.xfine.xfbnet.gp xcore.xfine.xfbnet.gn xcore.xpeak.dp xcore.xpeak.dn
+ xcore.xbias.x xcore.xbias.vbn xcore.xbias.vbp
+ @n.xcore.xbias.xm22.nsg13_lv_pmos[ids] @n.xcore.xbias.xm24.nsg13_lv_pmos[ids]
+ @n.xcore.xbias.xm26.nsg13_lv_pmos[ids] @n.xcore.xbias.xm28.nsg13_lv_pmos[ids]
+ @n.xcore.xbias.xm30.nsg13_lv_pmos[ids] @n.xcore.xbias.xm32.nsg13_lv_pmos[ids]
+ @n.xcore.xbias.xm34.nsg13_lv_pmos[ids] @n.xcore.xbias.xm36.nsg13_lv_pmos[ids]
+ @n.xcore.xbias.xm38.nsg13_lv_pmos[ids] @n.xcore.xbias.xm40.nsg13_lv_pmos[ids]
+ @n.xcore.xbias.xm42.nsg13_lv_pmos[ids] @n.xcore.xbias.xm44.nsg13_lv_pmos[ids]
+ @n.xcore.xbias.xm46.nsg13_lv_pmos[ids]
  tran 10n $&run_end 0 20n

* short names, then a 10 ns grid so that a time is an index
  let vcm = xcore.vcm
  let vrepl = xcore.vrepl
  let c1_gp = xcore.xcoarse.x1.gp
  let c1_gn = xcore.xcoarse.x1.gn
  let c2_gp = xcore.xcoarse.x2.gp
  let c2_gn = xcore.xcoarse.x2.gn
  let c3_gp = xcore.xcoarse.x3.gp
  let c3_gn = xcore.xcoarse.x3.gn
  let c4_gp = xcore.xcoarse.x4.gp
  let c4_gn = xcore.xcoarse.x4.gn
  let fine_gp = xcore.xfine.xfbnet.gp
  let fine_gn = xcore.xfine.xfbnet.gn
  let peak_dp = xcore.xpeak.dp
  let peak_dn = xcore.xpeak.dn
  let flag = xcore.xbias.x
  let vbn = xcore.xbias.vbn
  let vbp = xcore.xbias.vbp
  let ib_c1 = @n.xcore.xbias.xm22.nsg13_lv_pmos[ids]
  let ib_c2 = @n.xcore.xbias.xm24.nsg13_lv_pmos[ids]
  let ib_c3 = @n.xcore.xbias.xm26.nsg13_lv_pmos[ids]
  let ib_c4 = @n.xcore.xbias.xm28.nsg13_lv_pmos[ids]
  let ib_cm = @n.xcore.xbias.xm30.nsg13_lv_pmos[ids]
  let ib_ota = @n.xcore.xbias.xm32.nsg13_lv_pmos[ids]
  let ib_fb = @n.xcore.xbias.xm34.nsg13_lv_pmos[ids]
  let ib_pk = @n.xcore.xbias.xm36.nsg13_lv_pmos[ids]
  let ib_cmp1 = @n.xcore.xbias.xm38.nsg13_lv_pmos[ids]
  let ib_cmp2 = @n.xcore.xbias.xm40.nsg13_lv_pmos[ids]
  let ib_cmp3 = @n.xcore.xbias.xm42.nsg13_lv_pmos[ids]
  let ib_cmp4 = @n.xcore.xbias.xm44.nsg13_lv_pmos[ids]
  let ib_cmp5 = @n.xcore.xbias.xm46.nsg13_lv_pmos[ids]
  linearize $bias vcm $others flag vbn vbp
  if $run = 1
    set refplot = $curplot
    let ib_c1_ua = abs(ib_c1[length(ib_c1) - 1]) * 1e6
    let vbn_v = vbn[length(vbn) - 1]
    let vbp_v = vbp[length(vbp) - 1]
    echo "ib_c1_ua = $&ib_c1_ua"
    echo "vbn_v = $&vbn_v"
    echo "vbp_v = $&vbp_v"
  end

* Each event is judged from its start (end of the ramp, PD falling) to the end of its window
* (PD rising, end of the run). The final value is the mean of the window's last 0.5 us, and
* drift is how far it moved over the 2 us before that.
  foreach event 1 2
    if $event = 1
      set name = ramp
      let trigger = 0
      let first = floor(ramp_end / 10n + 0.5)
      let last = floor(pd_on / 10n + 0.5)
    else
      set name = pd
      let trigger = floor(pd_on / 10n + 0.5)
      let first = floor(pd_off / 10n + 0.5)
      let last = floor(run_end / 10n + 0.5) + 1
    end
    if $run = 2
      set name = slow_$name
    end
    let settle_idx = 0
    let bias_idx = 0
    let vcm_idx = 0
    let drift = 0
    let shift = 0
    set slowest = none

* A bias that never starts reads as settled at zero, so every output must carry 1 uA (a fifth
* of its 5 uA) and every node must end within 2% of where it ended after the first ramp.
* A node that misses either counts as unsettled over its whole window.
    foreach group 1 2 3
      if $group = 1
        set members = ( $bias )
      end
      if $group = 2
        set members = ( vcm )
      end
      if $group = 3
        set members = ( $others )
      end
      foreach node $members
        let x = {$node}
        let final = mean(x[last - 50, last - 1])
        let before = mean(x[last - 250, last - 201])
        let outside = abs(x[first, last - 1] / final - 1) gt 0.02
        let idx = vecmax(outside * (vector(last - first) + 1))
        if $run = 1
          if $event = 1
            let ref_$node = final
          end
        end
        let away = abs(final / {$refplot}.ref_$node - 1)
        if away > shift
          let shift = away
        end
        if away > 0.02
          let idx = last - first
        end
        if $group = 1
          if abs(final) < 1u
            let idx = last - first
          end
          if idx > bias_idx
            let bias_idx = idx
          end
        end
        if $group = 2
          let vcm_idx = idx
          let release = first + floor(fast_hold / 10n + 0.5)
          let held = abs(x[first, release - 1] / final - 1) gt 0.02
          let vcm_hold_idx = vecmax(held * (vector(release - first) + 1))
          let vcm_kick = vecmax(abs(x[release, last - 1] - final))
        end
        if idx > settle_idx
          let settle_idx = idx
          set slowest = $node
        end
        let moved = abs(before / final - 1)
        if moved > drift
          let drift = moved
        end
      end
    end

    let t_settle_us = settle_idx * 10n * 1e6
    let bias_settle_us = bias_idx * 10n * 1e6
    let vcm_settle_us = vcm_idx * 10n * 1e6
    let drift_pct = drift * 100
    let shift_pct = shift * 100
    echo "t_{$name}_us = $&t_settle_us"
    echo "bias_{$name}_us = $&bias_settle_us"
    echo "vcm_{$name}_us = $&vcm_settle_us"
    echo "drift_{$name}_pct = $&drift_pct"
    echo "shift_{$name}_pct = $&shift_pct"
    echo "last to settle after $name: $slowest"

* VCM up to the FAST release and its largest step after it
    let vcm_hold_us = vcm_hold_idx * 10n * 1e6
    let vcm_release_mv = vcm_kick * 1e3
    echo "vcm_hold_{$name}_us = $&vcm_hold_us"
    echo "vcm_release_{$name}_mv = $&vcm_release_mv"

* start-up flag: its peak before the core is enabled, its level at the end of the window
    let flag_set = vecmax(flag[trigger, first])
    let flag_end_mv = flag[last - 1] * 1e3
    echo "flag_set_{$name}_v = $&flag_set"
    echo "flag_end_{$name}_mv = $&flag_end_mv"

    if t_settle_us > worst
      let worst = t_settle_us
    end
    if bias_settle_us > worst_bias
      let worst_bias = bias_settle_us
    end
    if vcm_settle_us > worst_vcm
      let worst_vcm = vcm_settle_us
    end
  end
end
echo "bias_us = $&worst_bias"
echo "vcm_us = $&worst_vcm"
echo "t_us = $&worst"
.endc
.end
