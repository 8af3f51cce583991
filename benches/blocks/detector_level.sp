detector_level: detector and taps read against the output's fundamental, fine stage driving the ADC load
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.param side=0.05
vdd vdd 0 {vdd}
vref vref_src 0 0.7
rref vref_src vref 100

* control levels through standard cells: FAST for 8 clocks, then the window that follows a move,
* PKRST until three clocks in and the read 13 clocks after it, as the search logic reads. PKRST
* is high from the start so the holds have a DC path.
vpd pd_lvl 0 0
vwide wide_lvl 0 0
vfast fast_lvl 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vrst rst_lvl 0 dc {vdd} pwl(0 {vdd} 0.6875u {vdd} 0.6885u 0)
xbpd pd pd_lvl vdd 0 sg13g2_buf_1
xbfast fast fast_lvl vdd 0 sg13g2_buf_1
xbrst pkrst rst_lvl vdd 0 sg13g2_buf_1
xbwide wide wide_lvl vdd 0 sg13g2_buf_1
vs s 0 {vdd}
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 0

xbias pd fast pdb fastb vrepl ibc1 ibc2 ibc3 ibc4 ibcm ibota ibfb ibpk
+ ibcmp1 ibcmp2 ibcmp3 ibcmp4 ibcmp5 vdd 0 gieva_bias
xcmbuf vrepl vcm vcm ibcm pd pdb vdd 0 gieva_cmbuf
xdrive inp inn c4p c4n vcm s fastb ibc4 pd pdb vdd 0 gieva_coarse
xfine c4p c4n outp outn vref t0 t1 t2 fastb ibota ibfb pd pdb vdd 0 gieva_fine
xladder vref vm th1 th2 th3 th4 th5 wide pdb vdd 0 gieva_ladder
xpeak outp outn vm pkp pkn pkrst fast ibpk pd pdb vdd 0 gieva_peak
xcmp pkp pkn th1 th2 th3 th4 th5 cmp1 cmp2 cmp3 cmp4 cmp5 ibcmp1 ibcmp2 ibcmp3 ibcmp4 ibcmp5
+ pd pdb vdd 0 gieva_cmpbank
xbc1 cmp1_b cmp1 vdd 0 sg13g2_buf_1
xbc2 cmp2_b cmp2 vdd 0 sg13g2_buf_1
xbc3 cmp3_b cmp3 vdd 0 sg13g2_buf_1
xbc4 cmp4_b cmp4 vdd 0 sg13g2_buf_1
xbc5 cmp5_b cmp5 vdd 0 sg13g2_buf_1
* A second bank on the same taps finds each comparator's trip point: both inputs of each sit at
* its tap plus a common sweep.
vsweep sweep 0 0
etrip1 in1 th1 sweep 0 1
etrip2 in2 th2 sweep 0 1
etrip3 in3 th3 sweep 0 1
etrip4 in4 th4 sweep 0 1
etrip5 in5 th5 sweep 0 1
xtrip1 in1 in1 th1 trip1 ibt1 pd pdb vdd 0 gieva_comp
xtrip2 in2 in2 th2 trip2 ibt2 pd pdb vdd 0 gieva_comp
xtrip3 in3 in3 th3 trip3 ibt3 pd pdb vdd 0 gieva_comp
xtrip4 in4 in4 th4 trip4 ibt4 pd pdb vdd 0 gieva_comp
xtrip5 in5 in5 th5 trip5 ibt5 pd pdb vdd 0 gieva_comp
ibt1 vdd ibt1 5u
ibt2 vdd ibt2 5u
ibt3 vdd ibt3 5u
ibt4 vdd ibt4 5u
ibt5 vdd ibt5 5u

* unused stage bias lines end in their own mirrors in the channel
rc1 ibc1 0 1g
rc2 ibc2 0 1g
rc3 ibc3 0 1g

* ADC sampling load, bootstrapped: in track each gate sits one supply above its own side
.param clk_on=1
bclk clk_w 0 v = {clk_on} * 0.5 * (1 + tanh(20 * sin(2 * pi * 16e6 * (time - 3n))))
badcp adcgp_src 0 v = v(clk_w) * (v(outp) + {vdd})
badcn adcgn_src 0 v = v(clk_w) * (v(outn) + {vdd})
radcp adcgp_src adcgp 200
radcn adcgn_src adcgn 200
xswp outp adcgp adcp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswn outn adcgn adcn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcsp adcp 0 cap_cmim w=18.26u l=18.26u m=1
xcsn adcn 0 cap_cmim w=18.26u l=18.26u m=1

* Tone at the drive stage's input through 500 ohm a side. It is off while FAST is high and starts
* at its peak as FAST falls, so the coupling networks start at rest and the windows read the
* detector on a settled tone; what a re-zero with the tone present leaves is the agc bench's.
btonep inp_src 0 v = 0.6 + {side} * cos(2 * pi * 2e6 * (time - 0.501u)) * min(max((time - 0.5u) / 1n, 0), 1)
btonen inn_src 0 v = 0.6 - {side} * cos(2 * pi * 2e6 * (time - 0.501u)) * min(max((time - 0.5u) / 1n, 0), 1)
rinp inp_src inp 500
rinn inn_src inn 500

.option method=gear reltol=1e-4
.control
save v(outp) v(outn) v(pkp) v(pkn) v(vm) v(th1) v(th2) v(th3) v(th4) v(th5) v(vdd)
+ v(cmp1_b) v(cmp2_b) v(cmp3_b) v(cmp4_b) v(cmp5_b) v(trip1) v(trip2) v(trip3) v(trip4) v(trip5)
+ v(sweep)

* each comparator's offset from its tap
dc vsweep -3m 3m 0.05m
let half = v(vdd)[0] / 2
meas dc off1 when v(trip1)=half cross=1
meas dc off2 when v(trip2)=half cross=1
meas dc off3 when v(trip3)=half cross=1
meas dc off4 when v(trip4)=half cross=1
meas dc off5 when v(trip5)=half cross=1
let trip_mv = vector(5)
let trip_mv[0] = 1000 * (v(th1)[0] - v(vm)[0] + off1)
let trip_mv[1] = 1000 * (v(th2)[0] - v(vm)[0] + off2)
let trip_mv[2] = 1000 * (v(th3)[0] - v(vm)[0] + off3)
let trip_mv[3] = 1000 * (v(th4)[0] - v(vm)[0] + off4)
let trip_mv[4] = 1000 * (v(th5)[0] - v(vm)[0] + off5)
print off1 off2 off3 off4 off5
print trip_mv
set trips = ( $&trip_mv )
destroy

* The source level assumes the nominal 20 dB of the drive stage and T = 3. The error below is a
* ratio at the level reached, so the level need not be exact, and an .ac would need an operating
* point, which this deck finds only through a transient.
set gain = 10

* One run a tap, with the output's fundamental at that tap's level (100 mV a side at 0 dB).
* The error is the reading's ratio to the fundamental against the trip point's ratio to the
* tap's nominal level, in dB; positive reads high, so the tap fires early. error_db is the worse
* of the two hold taps, which set the locked level; error_all_db takes all five.
set levels = ( -14 -6 -1.25 1.25 6 )
set holds = ( 0 0 1 1 0 )
set worst = 0
set worst_all = 0
let k = 1
foreach level $levels
  let want = 0.1 * 10^($level / 20)
  let amp = want / $gain
  alterparam side = $&amp
  reset
  tran 1n 1.5u 0 2n
  let vd = v(outp) - v(outn)
  let fc = vd * cos(2 * pi * 2e6 * time)
  let fs = vd * sin(2 * pi * 2e6 * time)
  meas tran ic integ fc from=1u to=1.5u
  meas tran is integ fs from=1u to=1.5u
  let fund_mv = 1000 * sqrt(ic^2 + is^2) * 4e6 / 2
  let mean = 1000 * ((v(pkp) + v(pkn)) / 2 - v(vm))
  meas tran held_mv find mean at=1.5u
  set index = "$&k"
  set trip = $trips[$index]
  set hold = $holds[$index]
  let error_db = 20 * log10((held_mv / fund_mv) / ($trip / (1000 * want)))
  echo "level $level dB: fundamental $&fund_mv mV a side, reading $&held_mv mV, trip $trip mV, error $&error_db dB"
  let size = abs(error_db)
  if size > $worst_all
    set worst_all = "$&size"
  end
  if $hold > 0
    if size > $worst
      set worst = "$&size"
    end
  end
  destroy
  let k = $index + 1
end
echo "error_db = $worst"
echo "error_all_db = $worst_all"
.endc
.end
