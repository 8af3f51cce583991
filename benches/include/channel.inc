* gieva_core with its supplies, control levels and ADC load, for decks that hold a code
* The deck sets pd_level, fast_level and fast_until (FAST from time 0 and its end), and
* rst_level, the PKRST level at time 0, which is released 1 ns in.
* The code reaches the core through sg13g2_buf_1 cells whose input levels the deck
* sets with alter, so one run can step through every code.

vdd vdd 0 {vdd}
vref vref_src 0 0.7
rref vref_src vref 100

* control levels
vpd pd_lvl 0 {pd_level}
vfast fast_lvl 0 pwl(0 {fast_level} {fast_until} {fast_level} {fast_until + 1n} 0)
vrst rst_lvl 0 pwl(0 {rst_level} 1n {rst_level} 2n 0)
vs1 s1_lvl 0 {vdd}
vs2 s2_lvl 0 {vdd}
vs3 s3_lvl 0 {vdd}
vs4 s4_lvl 0 {vdd}
vt0 t0_lvl 0 {vdd}
vt1 t1_lvl 0 {vdd}
vt2 t2_lvl 0 {vdd}
xbpd pd pd_lvl vdd 0 sg13g2_buf_1
xbfast fast fast_lvl vdd 0 sg13g2_buf_1
xbrst pkrst rst_lvl vdd 0 sg13g2_buf_1
xbs1 s1 s1_lvl vdd 0 sg13g2_buf_1
xbs2 s2 s2_lvl vdd 0 sg13g2_buf_1
xbs3 s3 s3_lvl vdd 0 sg13g2_buf_1
xbs4 s4 s4_lvl vdd 0 sg13g2_buf_1
xbt0 t0 t0_lvl vdd 0 sg13g2_buf_1
xbt1 t1 t1_lvl vdd 0 sg13g2_buf_1
xbt2 t2 t2_lvl vdd 0 sg13g2_buf_1

xlo wide vdd 0 sg13g2_tielo

xcore inp inn outp outn vref pd fast pkrst s1 s2 s3 s4 t0 t1 t2 wide
+ cmp1 cmp2 cmp3 cmp4 cmp5 vdd 0 gieva_core

* comparator outputs load a standard cell each
xbc1 cmp1_b cmp1 vdd 0 sg13g2_buf_1
xbc2 cmp2_b cmp2 vdd 0 sg13g2_buf_1
xbc3 cmp3_b cmp3 vdd 0 sg13g2_buf_1
xbc4 cmp4_b cmp4 vdd 0 sg13g2_buf_1
xbc5 cmp5_b cmp5 vdd 0 sg13g2_buf_1

* ADC sampling load: switch and 0.5 pF per side, held in track while the deck sets adcg to 1.9 V.
* The switch is bootstrapped, so in track each gate sits one supply above its own side.
badcp adcgp 0 v = min(v(adcg) / 1.9, 1) * (v(outp) + {vdd})
badcn adcgn 0 v = min(v(adcg) / 1.9, 1) * (v(outn) + {vdd})
xswp outp adcgp adcp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswn outn adcgn adcn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcsp adcp 0 cap_cmim w=18.26u l=18.26u m=1
xcsn adcn 0 cap_cmim w=18.26u l=18.26u m=1

