tap_sampled: where each comparator reads high at the instant the search logic samples it
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.param start_db=-1.65
* wide_taps=1 widens the hold taps as a locked loop does, from 10 ns, after the operating point
.param wide_taps=0
vdd vdd 0 {vdd}
vref vref_src 0 0.7
rref vref_src vref 100

* Control levels through standard cells. FAST for 8 clocks, then one window of 16 clocks a level:
* PKRST two to three clocks into each window (from the start in the first, so the holds have a DC
* path), and the comparators read 14 clocks in, where the logic's first flop samples them.
vpd pd_lvl 0 0
vwide wide_lvl 0 dc 0 pwl(0 0 10n 0 11n {wide_taps * vdd})
vfast fast_lvl 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vrst_first rst_first 0 dc {vdd} pwl(0 {vdd} 0.6875u {vdd} 0.6885u 0)
vrst_rest rst_rest 0 dc 0 pulse(0 {vdd} 1.625u 1n 1n 61.5n 1u)
brst rst_lvl 0 v = v(rst_first) + v(rst_rest)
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

* Tone at the drive stage's input through 500 ohm a side, off while FAST is high and started at its
* peak as FAST falls. Its level steps by step_db at the start of each window from start_db, counted
* against the output's 100 mV a side at 0 dB for the nominal 20 dB of the drive stage and T = 3.
.param step_db=0.1
bstep level 0 v = {start_db} + {step_db} * floor(max(time - 0.5u, 0) / 1u)
btonep inp_src 0 v = 0.6 + 0.01 * pow(10, v(level) / 20) * cos(2 * pi * 2e6 * (time - 0.501u)) * min(max((time - 0.5u) / 1n, 0), 1)
btonen inn_src 0 v = 0.6 - 0.01 * pow(10, v(level) / 20) * cos(2 * pi * 2e6 * (time - 0.501u)) * min(max((time - 0.5u) / 1n, 0), 1)
rinp inp_src inp 500
rinn inn_src inn 500

.option method=gear reltol=1e-4
.control
save v(outp) v(outn) v(cmp1_b) v(cmp2_b) v(cmp3_b) v(cmp4_b) v(cmp5_b) v(vdd)

* One run a tap, in 0.1 dB windows from 0.6 or 0.8 dB under its level for the hold and overload
* taps, and in coarser windows for the -6 and -14 dB taps, whose static error is larger (up to
* 0.7 and 2.4 dB at ss_cold). A window's level is the output's fundamental over its second half
* against 100 mV a side. The drive stage's gain moves about 1 dB over corners, so a first run of
* one window at 0 dB finds the level actually reached, and every start is corrected by it. The trip is the mean of the last window
* read low and the first read high, in dB above the tap's level; positive trips late, so the loop
* locks high at CMP4 and low at CMP3's other side of the band. trip_db is the worse of the two
* hold taps, trip_all_db of all five.
set levels = ( -14 -6 -1.25 1.25 6 )
set holds = ( 0 0 1 1 0 )
set windows = ( 13 13 15 15 15 )
set starts = ( -2 -0.8 -0.6 -0.6 -0.8 )
set steps = ( 0.5 0.2 0.1 0.1 0.1 )
alterparam start_db = 0
alterparam step_db = 0
reset
tran 1n 1.5u 0 2n
let vd = v(outp) - v(outn)
let fc = vd * cos(2 * pi * 2e6 * time)
let fs = vd * sin(2 * pi * 2e6 * time)
meas tran ic integ fc from=1u to=1.5u
meas tran is integ fs from=1u to=1.5u
let drive_db = 20 * log10(sqrt(ic^2 + is^2) * 4e6 / 2 / 0.1)
echo "level reached at 0 dB: $&drive_db dB"
set drive = "$&drive_db"
destroy

set worst = 0
set worst_all = 0
let k = 1
foreach level $levels
  set index = "$&k"
  set count = $windows[$index]
  let first = $level + $starts[$index] - $drive
  alterparam start_db = $&first
  alterparam step_db = $steps[$index]
  reset
  let stop = (0.5 + $count) * 1e-6
  tran 1n $&stop 0 2n
  let vd = v(outp) - v(outn)
  let fc = vd * cos(2 * pi * 2e6 * time)
  let fs = vd * sin(2 * pi * 2e6 * time)
  let half = v(vdd)[0] / 2
  let below_db = 0
  let above_db = 0
  let found = 0
  let w = 0
  while w < $count
    let read_at = (0.5 + w + 0.875) * 1e-6 + 3e-9
    let from = (0.5 + w + 0.5) * 1e-6
    let to = (0.5 + w + 1) * 1e-6
    meas tran bit find v(cmp{$index}_b) at=$&read_at
    meas tran ic integ fc from=$&from to=$&to
    meas tran is integ fs from=$&from to=$&to
    let fund_db = 20 * log10(sqrt(ic^2 + is^2) * 4e6 / 2 / 0.1)
    if found = 0
      if bit > half
        let above_db = fund_db
        let found = 1
      else
        let below_db = fund_db
      end
    end
    let w = w + 1
  end
  if found = 0
    echo "tap $level dB: no window read high up to $&fund_db dB"
    let trip = 99
  else
    if below_db = 0
      echo "tap $level dB: the first window already read high at $&above_db dB"
      let trip = 99
    else
      let trip = (below_db + above_db) / 2 - $level
      echo "tap $level dB: low at $&below_db dB, high at $&above_db dB, trips $&trip dB above its level"
    end
  end
  let size = abs(trip)
  if size > $worst_all
    set worst_all = "$&size"
  end
  if $holds[$index] > 0
    if size > $worst
      set worst = "$&size"
    end
  end
  destroy
  let k = $index + 1
end
echo "trip_db = $worst"
echo "trip_all_db = $worst_all"
.endc
.end
