Design failures
===============

Each failure met while building the first schematics, with its cause and the fix. The runs are
``signoff sim`` of the named bench unless the entry says otherwise.

Coarse stage and bias
---------------------

Bias current 27 uA instead of 5 uA
   The beta multiplier's resistor was too short, and the replica's resistor had been sized in kohm
   where squares were meant. Both were lengthened (50 squares and 212 squares of rppd).

THD of -41 dBc at S low, ss_cold (coarse_op)
   At 0 dB the source nodes follow the gates by ±90 mV and squeezed the tails. The replica's margin
   resistor was raised to 212 squares and the PMOS loads moved to L = 0.5 um, which gave about
   60 mV more headroom at ss_hot.

FAST snap too slow at ss_cold
   The PMOS switches were 12.5 kohm on at ss_cold (125 ns with 10 pF). They were widened to 24 um,
   2.4 kohm at the VCM of that corner (switch_ron), later to 120 um, and are now 20/0.5 um
   (2.9 kohm at ss_cold) to keep their release charge off the gates (start-up entry below).

Coarse gain 13.0 dB at ss_hot, open (coarse_ac at four corners)
   The stage gives 13.96, 14.03, 13.00 and 13.54 dB with S high at tt, ss_cold, ss_hot and ff_hot.
   The pair's gm times Rf stays between 0.88 and 0.96 at every corner, so the constant-gm bias does
   its job. The spread comes from the pair's low intrinsic gain (gm/gds of 16 at ss_hot against 25
   at ss_cold) and the PMOS loads' gds, which load RL by an amount that no resistor ratio sets.
   Three changes were simulated. A pair of 80/1 um with 16 fingers and PMOS loads at L = 1 um gave
   14.51, 14.47, 13.48 and 14.21 dB and halved the bandwidth to 18 to 23 MHz. An NMOS cascode on
   the pair, biased 0.25 V above VCM, gave 15.64, 15.71, 15.15 and 15.79 dB (0.64 dB of spread) but
   left no headroom at ss_hot at 0 dB, where the source node sits at 0.27 V and swings 90 mV while
   the output trough reaches 0.53 V. PMOS loads of 128/1 um gave 13.93, 14.27, 13.18 and 14.03 dB.
   The stage stays as drawn. The range is 66.08 dB at ss_hot, which meets the 66 dB row, and the
   70 dB stretch row is met at ss_cold alone (70.19 dB; 69.23 at tt, 69.85 at ff_hot) in the
   clean-clone CI runs of f87a0c2 and eb4a692.

Fine stage
----------

Gain depended on the source impedance by 0.18 dB (fine_ac)
   A 1 Mohm Rp loaded the coupled input. Rp became 5 Mohm and the coupling cap 2 pF, leaving
   0.05 dB between 5 and 30 kohm of source.

Fine-stage coupled gates slow after FAST (startup, 4.7 us at ss_cold)
   The 8/1 um NMOS snap switch left about 10 mV of channel charge on GP at release, which drains
   through the 1 Mohm return in about 3.6 us. The switch is now 2/0.5 um.

Operating point wrong at most corners (fine_op)
   Newton failed and ngspice fell back to a 10 us transient operating point, too short for the
   input's RC, and one code showed -42 dB. The block benches set node hints and ``optran``.

Steps of 1.90 dB at the top codes (fine_ac)
   The follower's output resistance, about 2.7 kohm, was larger than assumed. The first segment of
   each string was trimmed for it.

Phase margin 54.5 degrees at T = 0, ss_cold (fine_loop)
   The nulling resistor was raised from 2 to 3.7 kohm, giving 60.9 degrees.

Power-down current 0.13 uA at ff_hot for the fine stage
   Subthreshold leakage of the wide second stage. Stacked minimum-length headers brought it to
   0.10 uA.

Detector
--------

Locked 2.7 dB low at -44.75 dBm, tt (agc)
   The first window after a change of S read above +1.25 dB at a level of -0.74 dB, so the search
   stepped down one code, and the reversal rule then kept it there. Three causes stacked. The
   re-zero released every coupled gate while the signal still reached it through the 24 um FAST
   switches (about a quarter of the amplitude at each stage), so each coupling kept a share of the
   signal as offset. The fine stage's 5 Mohm return held that offset for 10 us. The first detector
   held one peak for both sides, which reads an offset as amplitude. The FAST switches are now
   five times wider in the coarse stages and four times in the fine stage, the fine stage's Rp is
   1 Mohm (2 us with its 2 pF), and the detector holds each side's peak on its own capacitor, with
   the comparators tripping on their mean. The same run then locked at -0.78 dB.

Detector read 9% low after the split into two hold capacitors (detector)
   Each hold node now sees one peak a period, and the charger's Cgs pulls it down by a share of the
   OTA output swing after every peak. A narrower charger with 1 pF made it worse, because it
   could no longer recharge within a window. We kept the 4/1 um charger and 0.5 pF and placed the
   ladder taps at the detector's reading of each level, 0.946 of the peak less 4.4 mV at tt.

Detector read 12% low (detector)
   The first chargers were minimum-length NMOS, whose threshold put the OTA output within a few
   tens of mV of the tail node, so the OTA's output device was in triode and its gain collapsed.
   Long-channel chargers turn on well below the tail node, and the reading came within 2 mV of the
   peak between 80 and 220 mV at tt.

Locked 2.08 dB low at ff_hot between the grid levels (agc, detector_level)
   At ff_hot the holds read the whole peak while the taps assumed 0.946 of it less 4.4 mV, so a
   window read inside the band about 1 dB early. A block bench with the fine stage driving the ADC
   load and the detector, the tone muted during FAST as in the channel, showed the reading against
   the output's fundamental at each tap. At the hold taps the error was +0.3 dB at tt, +0.1 at
   ss_cold, +0.5 at ss_hot and +1.0 dB at ff_hot. Two causes: the ADC switch pulls a spike of up to
   20 mV out of the output at each clock edge, which the fast detector at ff_hot held, and the
   short OTA settled the hold where its output met the charger's threshold, a few mV below the
   peak at ss_cold and about 4 mV above it at ff_hot, where the 4/1 um charger still conducted
   below the peak. A 10 kohm and 1 pF filter ahead of the coupling alone took only 0.2 dB off at
   ff_hot. A 8/1 um pair and 2/2 um mirror brought tt, ss_cold and ss_hot within 0.1 dB, and a
   1/2 um charger brought ff_hot to the same spread. Longer devices still (16/2 and 2/4 um) made
   the OTA too slow and read up to 0.85 dB off, and 1 pF holds left ff_hot at +0.9 dB. The taps
   were then moved 0.37 dB down to the middle of the spread: 0.19 dB worst at the hold taps. After
   the mute was removed and the bench's tone started as FAST falls, the worst is 0.36 dB (ss_cold),
   and 0.30 dB with the comparator's 2/8 um mirror.

Settled at 18.5 us at tt, -88.4 dBm (make sweep)
   The loop locked at code 27 (-0.67 dB) with its reading at 73.8 to 74.2 mV, on the 74.0 mV trip
   of the -1.25 dB tap, and the reading drifted down by 0.4 mV over 10 us as the output's
   differential offset decayed. Two windows below the tap at 17.5 us moved it to code 28, a
   coarse step and so a re-zero. The first window after it read 125.9 mV, where code 28 reads
   93.4 mV once settled: the re-zero left each coupling capacitor at the tone's value as FAST fell,
   and the decaying step reads high on the mean of the two holds (review row N1). The window read
   above the +1.25 dB tap, the loop stepped back to 27 and the reversal guard held it there. On
   the tree with the 2/8 um comparator mirror (trip 74.24 mV) the same level locks at code 28 at
   2.5 us, so the sweep has no settle miss. The misread after a re-zero came back at ff, -40 C
   (below), and a high first window after a re-zero is now read again.

Codes 13 and 14 alternated for ever at ss_cold, -59.5 dBm (agc, settle_gap)
   The output swapped between +1.57 and -0.8 dB every 6 us and settled at 16.5 us in a 21 us run.
   At code 14 the first two windows after each re-zero read 95.7 and 103.4 mV against the 100.3 mV
   of CMP4, the next two 105 mV, and code 13 read 74.4 mV against 74.2 mV. Three causes stacked.
   The two settling windows read in the band, raised LOCK and, being two in a row, cleared the
   reversal history, so the rise back from 13 counted as a first retry every time. The holds
   sagged by about 10 mV between crests, through the gate-to-well capacitance of the OTA's
   hold-side device, whose well sat on the tail node, so a window's reading depended on where in
   the tone the logic sampled it. And every comparator tripped late at the sampling instant: after
   each PKRST the second stage's 2/8 um gate had to be recharged on a few mV of overdrive, 206 ns
   at 3 mV at ss_cold (comp_delay). The logic now lets only settled
   windows end a history and arms the guard on a settled fall (the logic bench fails on the old
   rule, 4 moves in 12 windows); the OTA wells sit on VDD; the second stage's device is 0.5/2 um
   (77 ns); and the hold taps moved 0.05 dB down to the middle of the sampled spread. The run
   settles at 5.5 us at -0.65 dB. ``make sweep-fine`` (``doc/sweep_fine.rst``, 164 runs) finds no
   hunt. Where the band lies between the two codes (-59.9 to -59.7 dBm at ss_cold) the reading at
   code 14 still sits up to 0.55 dB low for a few windows after the re-zero, while the output's
   differential offset decays, so a locked code moves once and those runs settle at up to 13.5 us.

Codes 27 and 28 alternated every 8 us at ff, -40 C, 1.32 V, -91.5 dBm (make sweep)
   After the settling-window rule above, the first window after each coarse step up to code 28
   read 121 mV where code 28 reads about 97 mV settled: the re-zero left every coupling at the
   tone's value, and the decaying step read as 2.3 dB of extra level (review row N1). Code 28
   read high, fell to 27, and at 27, whose reading sat on CMP3's trip, a blocked low window and
   then a window in the band ended the reversal history, so 28 was tried again. The run settled
   at 16.0 us only because the last visit to 27 came early enough. A high reading in the first
   window after a move that raised the gain now moves nothing, and the next window decides, and
   a blocked low window no longer counts toward ending the history. The run locks at code 28 at
   +1.16 dB and settles at 6.5 us (``make sweep`` on e9c1ee6).

A locked code moved at 19 us at ss_hot, -58.10 dBm (make sweep-fine)
   Code 14 read 101.0 to 101.5 mV from 8 us on, within 0.5 mV of CMP4's trip, so the comparator
   was still undecided where the logic samples it and read high in some windows and not in
   others. Two high reads in a row at 18 and 19 us moved the locked code to 13 (1 dB lower, the
   13 dB coarse stage of ss_hot), and the run settled at 18.5 us. No rule that moves a locked
   code on two windows outside a fixed band can stop this. The hold comparators now have 0.2 dB
   of hysteresis, switched in the ladder by the logic's WIDE output. Driven by LOCK, it let a code
   locked on settling windows move late at the widened trip (review row X1), so WIDE waits for a
   settled window in the band. The level now holds code 14 at +1.05 dB and settles at 4.0 us, and
   the whole fine sweep (``make sweep-fine`` on 78b9fd9) has no miss.

The detector bench's operating point failed (detector_level)
   With FAST high at time 0 no DC method converged, the transient fallback left the fine stage in
   a wrong state, and the .ac through it gave a gain of 0.08. FAST and PKRST now have DC values of
   their own for the operating point, the tap sweep drives its comparators through controlled
   sources, and the source level takes the nominal gain, since the error is a ratio at the level
   reached.

Locked 1.70 dB low under mismatch at tt (agc)
   In the CI's six mismatch samples at -97 dBm, sample 4 held code 31 at -1.70 dB, where the
   other five held code 32 (-0.20 to +0.36 dB): its windows read 72.5 to 74.2 mV, below the
   74.0 mV trip of the -1.25 dB tap, and CMP3 still read the band. Worked from the kit's
   mismatch parameters (2.2 mV um for the PMOS threshold, 3.9 mV um for the NMOS), the comparator's
   2/1 um NMOS mirror gave about 2.7 mV of offset at its input, more than its 4/1 um PMOS pairs
   (1.1 mV) or the detector's OTAs (about 1.3 mV on the mean of the holds). The mirror and the
   second stage's device are now 2/8 um, which works out to about 0.6 mV. The trip points stay
   within 0.1 mV of the taps (``detector_level`` at tt and ss_cold), and the same six samples all
   hold code 32, -0.20 to +0.35 dB (``signoff sim signoff/gieva.toml agc --corner tt --at
   pin_dbm=-97 --samples 6``, schematic). At ff_hot six samples at -29.6 dBm hold code 15 at
   +0.005 to +0.33 dB.

VCM outside 2% after the FAST release (startup, ss_hot and ss_cold)
   The bias outputs settle within 0.29 us of every event at every corner, but VCM, judged on its
   own, takes 1.52 us at ss_hot and 1.07 us after the 1 us ramp at ss_cold against 1 us. At
   ss_hot the FAST switches' channel charge lifts VCM by 14.2 to 14.4 mV when FAST falls, against
   a 2% band of 12.0 mV, and the buffer pulls it back within 20 ns. At ss_cold VCM sags while the
   buffer charges the coarse stages' 80 pF of coupling capacitance through the FAST switches.
   The start-up row's 2 us is met. More decoupling on VCM, or a larger buffer tail while FAST is
   high, would meet 1 us; neither is simulated (``startup_vcm`` in ``signoff/pending``).

Wire loads 2 to 8 times low (H10)
   Measured against the drawn stage's extraction, the bias lines, the detector holds' route to
   the comparators and the OTA outputs were 2 to 8 times low, and wells tied to a source had not
   been counted. With the values raised the fine stage's common-mode margin fell from 70.6 to
   67.8 degrees at ff_hot, and the other rows checked moved by 0.4 degrees or less, but in the CI
   run of 50b4c86 the agc run at ss_cold, -26.5 dBm, stopped on 'timestep too small' at 5.87 us.
   The values are back at the signed-off ones, with the estimates beside them, until the stop is
   understood.

Benches
-------

Every code change took 5 s of operating point (gain)
   Dynamic and true gmin stepping always fail on this circuit before source stepping converges.
   The static benches first skipped gmin stepping and put a 1 Tohm shunt at every node, and later
   took a transient operating point after a supply ramp. Both are gone (next three entries).

Outputs latched near VSS at ss_cold (channel operating point)
   Stepping rshunt from 1e8 to 3e9 showed a second DC state with OUTP and OUTN at 0.02 to 0.04 V.
   The fine stage's input common mode follows its output common mode through the followers and
   taps, so with the outputs low the OTA's tail starved and the common-mode feedback could only
   switch the loads off. Two 0.6 uA sinks from the first-stage drains, gated by the bias, remove
   that state.

No DC operating point for the detector (channel operating point)
   PKP and PKN are charged only by their followers, and the reset switch is off, so the hold
   nodes have no DC solution. The static benches hold PKRST high at time 0 and release it 1 ns
   later, so .op, .ac and .noise see the holds at VM as at the start of a window.

Newton did not start from zero (channel operating point, fine_op)
   gmin stepping folds where its shunts pull the PMOS tap tree below its switches' threshold,
   and started from the transient solution plain Newton converges at once. The static benches
   carry node hints from the ss_cold point (``benches/include/channel_nodeset.inc``, written by
   ``make nodeset``), which give a plain op at all four corners and all 40 codes. The hints must
   be written again after a schematic change, because ngspice only warns about a hint on a node
   that is gone.

THD runs took 5.5 CPU-minutes at ss_cold
   The transient operating point and a two-period window were the cost. A true operating point,
   one period from 1.5 us and a 16 ns step limit brought it to 79 to 89 s, and the worst code moved
   by 0.05 dB. Codes 12 dB or more below the worst move by up to 2 dB with the longer step.

Operating point of the agc bench failed at ss_cold
   In power-down at -40 C nodes between off devices have no DC path. The 1 Tohm shunt (1 pA a node)
   gives the operating point a solution.

THD bench read 0 dBc at every code
   Two faults in the deck. The amplitude vector was read after its plot was destroyed, and the
   first ac ran with FAST high, so the channel's gain was near zero and the requested amplitude
   absurd. Both fixed in ``benches/thd.sp``, which now holds FAST only in the transient.

A comparison in a control ``let`` wrote a file
   ngspice takes ``>`` in a control line as output redirection. The decks use ``gt``.

agc ran 7.5 minutes at tt
   The 16 MHz clock through an analog buffer into the bridge cost about 12 timepoints an edge. The
   logic clock is made in the digital domain (it reaches only the logic), the ADC clock has 2 ns
   edges, and the transient runs at reltol 1e-3 with a 10 ns step limit.

Locked 1.7 to 3.7 dB low after a coarse step (agc, ss_cold and ff_hot, -44.75 dBm)
   Reading each window's code, comparator word and holds showed the cause. While FAST holds the
   coupled gates at VCM, the input side of every 10 pF coupling cap still follows the tone through
   the previous stage's RL (220 ns). At release each cap keeps about a third of the tone's
   instantaneous value as a differential offset, which then decays with Rp·C (1.6 us) through the
   next window. The detector's mean of the two holds cancels a constant offset, not a decaying one,
   so the window read HIGH, the search stepped down, and the reversal rule held the lower code. A
   transmission gate (gieva_mute) now shorts the channel input while FAST is high, so every coupled
   node settles to its DC level. The first window at ss_cold then reads the settled code and the
   offset falls from -10 mV to 0.1 mV (agc, ss_cold, -44.75 dBm).

agc took 4 to 5 CPU-minutes a run
   Two thirds of its 37,500 timepoints were cut by the charge test after each clock edge. With
   trtol 20 and chgtol 1 pC the step is held by the 10 ns limit and the breakpoints, 9,100
   timepoints and 68 s at tt, -44.75 dBm, with the same code and out_db 0.012 dB apart. The
   trtol had no part in it: ngspice cuts trtol to 1 wherever XSPICE devices sit. The 1 pC later
   proved too loose (runs that stop on 'timestep too small', below).

Start-up at ff_hot 2.53 us (startup)
   The coarse FAST switches (120/0.5 um) put about 27 mV of channel charge on the first stage's
   10 pF gates when they open, and it drains through Rp. A slower FASTB edge only reached 2.25 us,
   because VCM is kicked with the gates. Switches of 20/0.5 um give 1.55 us at tt and ff_hot with
   the extracted stage, but 4.04 us at ss_cold after the supply ramp (see below).

Loop-gain benches took 92 s at tt (loop_fine)
   Newton failed at some corners and each of the 32 operating points spent 4 to 5 s in gmin and
   source stepping. Each is now a 40 us transient operating point, within 12 uV of the Newton
   solution.

Common-mode loop reading void (loop_fine)
   The deck read a vector that it never saved, so every run was void. It is saved now, and the
   common-mode excitations share the differential runs.

Start-up at ss_cold 4.04 us with the drawn stage (startup)
   The schematic settled in 1.52 us. The detector's coupled node wandered by 11 mV for 4 us after
   FAST fell, following a differential output transient that started as a 12 uV step at the first
   stage's output. Making the extracted capacitances of GP and GN equal removed it, and of those
   only the one to VDD mattered: GN_T ran beside VDD_T for about 100 um, so GN had 10.95 fF to VDD
   and GP 0.74 fF. GP_T and GN_T now run the same length, each between two supply tracks, and every
   corner gives 1.52 us. A slower FASTB edge (116 and 435 ns) had not helped.

agc and thd runs over 3 minutes at some corners (agc, thd)
   A pulse's corners are breakpoints, and after each one ngspice cuts the step to a tenth. The
   agc clocks had four a period, two thirds of the run's timepoints, and are now a smooth square
   wave (9,048 to 3,070 timepoints at tt, -44.75 dBm, same code). thd spent 200 to 247 s a run on
   its 40 codes with the truncation test cutting the step after FAST; with trtol 20 and chgtol
   1 pC it takes 155 s at ss_hot, the worst code within 0.02 dB. KLU there made every operating
   point need gmin stepping and was left out.

THD read the coupling networks settling (thd)
   FAST and the input mute held every coupled node until the tone's first zero crossing. With the
   input muted, each coupling capacitor was at rest when FAST fell, and a sine switched into a
   high-pass at its zero crossing leaves an offset of A / (w tau) that decays with tau (1.6 us in a
   coarse stage, 0.9 us in the fine stage). The output carried 24 mV of it in the first period
   after release and still 3 mV at 1.5 us, which read as up to 1.6 dB of extra THD at the worst
   code (-47.5 against -49.1 dBc at tt) and 10 dB or more at the quiet codes. Releasing 20 ns
   earlier or later changed nothing, which pointed at the release point and not at its timing.
   The tone now starts at its peak, where the switched-in sine leaves no slow transient, with FAST
   falling at 2 ns, and the harmonics are fitted with a cubic background on the simulator's own
   timepoints, so no interpolation error enters. One period from 0.3 us reads within 0.5 dB of a
   4 us run with 4 ns steps at three corners, and a run of 40 codes takes 123 to 138 s of CPU in
   place of 155 to 180 s.

Loop-gain benches spent 40 us of transient on every operating point (loop_fine, loop_buf)
   Node hints from ``make nodeset``, renamed for the benches' own instance names, give a true
   operating point at every corner in about a second, with the same phase margins within 0.1 deg.

No lock at -97 dBm with a mixer offset of 2 mV (agc)
   With 2, 5 and 10 mV of differential DC offset at the IF port, the loop never locked at
   -97 dBm at tt and ss_cold. The input mute shorted INP to INN while FAST was high, offset
   included, so every release stepped the first stage's input by the whole offset. At codes 19 to
   29 (38 to 58 dB) that step overloaded the chain for several microseconds, the next window read
   +6 dB or more, and the search stepped a coarse stage down, read low, climbed, re-zeroed and met
   the step again. At -44.75 dBm (code 14) the step was small enough and the loop locked. With the
   mute removed from gieva_core and nothing else changed, all twelve runs locked at the levels of
   the runs without offset, and the six grid levels at four corners still locked within ±2 dB and
   16 us. The mute is gone; the thd bench now starts its tone at its peak as FAST falls, which the
   mute used to do for it.

Start-up 2.37 us at ss_cold after the mute was removed (startup)
   The coupled gates of the coarse stages were still 13 to 15 mV below VCM when FAST fell 1.5 us
   after the supply ramp, against a 2% band of 11.3 mV, and then crept up with Rp·C. During the
   ramp VCM must charge every coupled gate through the FAST switches, which have little overdrive
   at ss_cold, and the buffer's 30 uA tail let VCM sag 33 mV under that load. With the mute the
   gates ended 11.3 mV short, inside the band by a hair, which is why the row had passed at
   1.52 us. The common-mode buffer's tail is now 60 uA (36 uW more): the gates settle 1.23 us
   after the ramp at ss_cold, the buffer's loop keeps 84.7 degrees and the supply power at tt is
   0.92 mW.

Runs that stop on 'timestep too small' (agc, open)
   Of the 64 runs of an earlier ``make sweep``, 3 stopped with the step at 1.25e-20 s (tt at
   -26.4 dBm, ss_cold at -45.0 and -4.7 dBm), and at ff, -40 C, 1.32 V 5 of 32 levels stopped. The
   reported step is the simulator's smallest step (1e-19 s, from the 10 ns maximum) cut once more
   after Newton failed there, and 'cause unrecorded' means no node failed the convergence test.
   The runs stop at the same points when they are repeated, so each can be studied alone. The
   stops at ff, -40 C on the first tree lay in the 10 ns before a zero crossing of the tone, early
   in the search, at maximum gain, with every comparator high. There the overloaded chain swings
   its output from one rail to the other within a few ns, and the detector's coupled nodes go from
   0.37 V below ground to 0.9 V. One run at -69.8 dBm stopped while locked, as a comparator's
   output crossed mid-supply.

   Attempts, each on the stopped runs and then on whole sweeps where it got that far: (1) the
   solver and tolerances: Sparse, reltol 5e-4, abstol 10 fA, a 5 ns maximum step and KLU's pivot
   threshold at 0.01 each let a stopped run complete, but a whole sweep at ff, -40 C then stopped
   4 other levels of 32, as a 12 ns logic delay, KLU and gmin had done before. (2) 100 Newton
   iterations, a gmin of 100 pS and ideal resistors in place of the detector's rhigh stopped at
   the same point. trtol 7, 10 and 20 stopped there too, but ngspice cuts trtol to 1 wherever
   XSPICE devices sit ("Reducing trtol to 1" in every log), so those three runs were one run. The
   logic's outputs played back from sources, without d_cosim or the bridges, completed one run,
   but the sources' own breakpoints change the steps as well, so that does not place the fault.
   (3) XSPICE limits each step of a code model's analog input between Newton iterations to 0.1 V
   and counts it as non-convergence without naming a node; lifting that limit (convabsstep 100)
   completed three of the four stopped runs of the last sweep and moved the fourth from 3.128 to
   3.391 us. (4) In every stopped run the steps before the stop are 10 ns, the maximum, though
   the output is then crossing between the rails: at chgtol = 1 pC the charge test never cut the
   step. chgtol 0.1 pC with trtol 1 completed all four stopped runs at 2.3 times the CPU, and with
   xtrtol 7 at the old CPU (80 against 85 s at tt, -45 dBm), within 0.04 dB of trtol 1 on the
   same codes. The deck now runs that way, but ``make sweep`` with it and the 2/8 um comparator
   mirror stopped 3 other runs of 160 (ss_cold at -29.5, -14.0 and -4.7 dBm), again after 10 ns
   steps in overload. With ``set ngdebug`` the run at -29.5 dBm printed an rppd of the fine stage's
   feedback network beyond the model's vmax just before the stop, so a Newton iterate there lay
   far outside the rails; ngdebug's reports of NaN nodes run out on the operating point, so
   whether the solution turned NaN at the stop is not known. A rerun inside the deck cannot
   serve, because signoff voids every run whose log holds the stop. The cause is still open
   (``agc_timestep`` in ``signoff/pending``).

A thd mismatch sample stopped on 'timestep too small' (thd, CI of 28fdfe5)
   The ladder's new switches and inverter changed the order of the mismatch draws, so the tt
   samples became other samples. Sample 3 stopped at code 8, 0.255 us into the run, with 'trouble
   with node vref', as CMP2's output crossed mid-supply: the hold's mean crossed TH2 by under a
   millivolt for 60 ns, and that comparator's edge, fed back through its input pair to the
   ladder, stopped the step. The run stops at the same point alone and from time 0. With 1 Tohm
   from every node to ground (rshunt, as the agc deck has it) it completes all 40 codes in 96 s,
   and the nominal and six tt samples read -49.16 and -49.43 to -48.50 dBc.

The ladder's wire loads cost an agc run (CI of 4593367)
   With 10 fF on each of the ladder's five taps (80 um of route to the comparator bank) and 5 fF
   on its switch drive, the sign-off's agc run at ss_hot, -79.5 dBm, locked at code 25 and read
   95.4 mV in every window, then stopped on 'timestep too small' at 15.7 us with no node named.
   Runs at ss_hot and ss_cold near the gap levels gave the same codes and levels within 0.01 dB
   with the loads. They were taken out again, as the raised wire loads of H10 were, and stand in
   ``wireload_values`` until the cause of ``agc_timestep`` is found.

Strong-then-weak relock 13.07 us against the bench's 12 us (search)
   From R = 0 and k = 0 the search climbed k by 7 five times, then R twice, and overloaded once.
   Below -14 dB the RF gain now rises first: R, R and k + 7 four times, 11.65 us.

Netlists cut off or missing in a parallel build (make)
   Two xschem runs started in the same moment can draw the same name for their folder in /tmp,
   and the second then aborts ("create_tmpdir() failed"). The kit's xschemrc also took its model
   and symbol paths from the machine's PDK variable, which names another kit, and printed
   "Tcl_AppInit() error" while the netlist still came out. The Makefile now sets PDK, runs xschem
   one at a time under flock and fails on any error in its log; three clean parallel builds made
   all nine netlists.

Layout
------

The cap_cmim generator stops at 30 um a side
   Each 10 pF capacitor is a 3 by 3 array of 27.2 um units. The array joins units only within a
   column, so LVS first saw six capacitors. The units are joined by a TopMetal1 bar and a Metal5
   bar, the TopMetal1 bar 0.6 um below the array, which cleared MIM.e and TM1.b.

Guard ring 0.04 um from the gate end (pSD.i, pSD.j)
   The MOS generator with gate contacts on one side only. Contact rows are placed on both sides.

Thin metal around small vias (V1.c, M2.c1, V2.c1)
   Magic's 0.2 um via areas leave 5 nm of metal around the cut. Metal1 and Metal2 are painted
   separately with end margins.

EXTBlock over the guard-ring contacts (Rppd.c, Rhi.d)
   EXTBlock copied from pSD covered the ring's contacts. It is grown 0.18 um from the resistor
   poly, heads included.

Extracted stage doubled the agc run time
   Magic extracts one device per finger, 110 MOS devices a stage against about 20 in the
   schematic, and an agc run took 162 s of CPU against 70 s on the schematic with the same 9,080
   timepoints.

Logic
-----

vlnggen took the Verilator options as its own
   They follow ``--`` on the command line.

Outputs unknown until the first clock in Icarus
   A declaration initializer ``pd = 1`` makes no edge. The testbench drives pd from X to 1.

``$isunknown`` of a concatenation returned 1 in Icarus 13 with every bit known
   The reset test uses the reduction ``^{...} === 1'bx`` instead.

Model
-----

The model locked 1 to 2.6 dB high at every corner (dynamic-range sweep)
   Its first detector charged the hold toward the instantaneous tone only while the tone stood
   above the hold, with the time constant taken from the detector's 90% rise (86 ns at tt). On a
   2 MHz tone that leaves the crest above the hold for only part of each period, so the model's
   hold reached 90% in about 1 us where the transistors' took 197 ns, and every window read low.
   The hold now charges toward the crest seen since reset, which droops with the measured droop,
   and at the six levels of the function rows at tt the model picks the transistors' code at four
   (-79.5, -62.25, -44.75 and -3 dBm) and locks within 0.1 dB of them at the first three and
   0.37 dB at -3 dBm, where the front end compresses; at -97 and -26.5 dBm it settles one code
   lower (``make dynamic-range`` tb at tt against the clean-clone sign-off of 208ba4b).
