Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand.
Each row gives the failing case, how serious it was, what the design does about it and the run that
shows it. A second reading of the plan added C1 and C2. Rows whose covering run is not built yet
name it and are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At -98 dBm the code toggles between 66 and 62 dB forever, because a measured excess rounded
       to 2 dB overshoots, and a coarse boundary step of up to 3.2 dB leaves levels with no code
       inside the hold window.
     - serious
     - An explicit move table with one-code moves in the inner bins, taps at ±1.25 dB, a reversal
       rule that keeps the lower-gain code, two windows outside the band before a move after lock,
       coarse 14.0 ± 0.25 dB and fine 2.00 ± 0.1 dB.
     - ``agc.settle_us`` at every pin_dbm; the logic bench's sweep with 1.85 and 2.15 dB steps
       (pending with the logic bench)
   * - R2
     - At ss_cold a series switch at 0.70 V has no gate drive, so four bypass switches modulate the
       gain within each cycle (THD near -25 dBc at code 0).
     - serious
     - The bypass switch sits in the degeneration at the source nodes. Fine-stage switches select a
       tap at the summing node and carry no signal current. FAST uses long-channel PMOS.
     - ``thd.thd_dbc`` at ss_cold; the switch sweep in ``doc/crossings.rst``
   * - R3
     - An inverting fine stage driven by the coarse chain sees RL for n of 1 or more and the source
       through the bypass chain for n = 0, so the n = 0 block sits 1.4 to 4 dB off the line.
     - serious
     - Every coarse stage stays biased at every code, so the fine stage always sees the same
       output impedance. The fine stage input is AC-coupled and its gain does not depend on what
       drives it.
     - ``gain.n0_offset_db`` and ``gain.fit_err_db``
   * - R4
     - With RL carrying the pair current and the gates at VREF, the pair enters triode at ss_hot at
       a 400 mVpp trough while the tail has no room at ss_cold.
     - serious
     - PMOS loads carry most of the pair current and RL drops about 0.4 V. Rp returns to VCM, a
       buffered replica of pair Vgs plus tail Vdsat.
     - ``thd.thd_dbc`` at both ss corners; the coarse operating-point bench
   * - R5
     - The last coarse stage's offset times the fine gain gives 20 to 26 mV of output offset, which
       a detector reading one polarity takes as amplitude.
     - serious
     - The fine stage input and the detector inputs are AC-coupled, and the detector holds each
       side's peak on its own capacitor, with the comparators tripping on their mean.
     - ``agc.offset_mv``; ``function_mismatch`` and ``settle_mismatch``
   * - R6
     - At ff_hot, long-channel NMOS sources leak 20 to 40 nA a square with Vgs = 0, 6 to 12 uA in
       all against the 2 uA row.
     - serious
     - A minimum-length footer or header in every branch, with bias lines pulled to the off rail.
     - ``pd.i_ua`` at ff_hot with each block's current
   * - R7
     - The THD run of 40 codes and the whole CI exceed the CPU budget (155 to 185 CPU-min).
     - serious
     - Tones start at their peak as FAST falls, one period measured from 0.3 us by a fit of the
       harmonics on the simulator's timepoints, ADC switch held in track, static codes through
       standard cells, mismatch agc at one pin.
     - thd and agc timed at ss_cold (``doc/run_times.rst``); CI prints its wall time
   * - R8
     - At T = 0 the last coarse stage and the fine stage both carry 400 mVpp, and two -46 dBc
       stages in phase reach -40 dBc.
     - moderate
     - Budgets of -50 dBc for a coarse stage at 14 dB and for the fine stage, -60 dBc for a coarse
       stage at 0 dB.
     - ``thd.thd_dbc`` at every code; ``thd_mismatch``
   * - R9
     - Four 20 MHz poles and an 8 MHz fine stage give 3.5 to 4.1 MHz at the slow corners with wcs
       passives, under 4 MHz after extraction.
     - moderate
     - Budgets set at the slow corners, RL, Rf and Rb in rppd.
     - ``bw.f3db_mhz`` at ss_cold and ss_hot, and again with the extracted coarse stage (pending)
   * - R10
     - An ADC switch gated at VDD is off at ss, so three corners run without the ADC load.
     - moderate
     - The bench drives the switch gate to 1.9 V and holds it in track in .ac and thd.
     - every bench with the ADC load
   * - R11
     - Rp of 530 kohm on a 2 pF coupling cap adds 10 nV/rtHz and the PMOS sources 16 nV/rtHz against
       the 15 nV/rtHz stretch row.
     - moderate
     - Larger coupling caps and smaller Rp, contributions printed. The stretch row may stay unmet.
     - ``noise.vn_nv`` with its contributions
   * - R12
     - An 8-clock window cannot hold 2 clocks of blanking, the PKRST pulse and one IF period.
     - moderate
     - Windows of 16 clocks.
     - ``agc.settle_us`` at -3 dBm
   * - C1
     - At -97 dBm with 3 mV of pair offset per stage, switching stage 1 from 14 to 0 dB steps its
       output DC by 12 mV, which 56 dB of later gain turns into an overload reading, so the search
       drops R and ends 9 dB low.
     - serious
     - After every change of S the logic holds FAST for 4 clocks, so every coupled node is
       re-zeroed before the next window. The FAST switches hold the gates quiet against the signal,
       so the re-zero itself leaves no offset of the signal's size.
     - ``settle_mismatch`` and ``function_mismatch`` at -97 dBm
   * - C2
     - A -20 dBm packet at enable drives R to 0; a -85 dBm packet that follows without power-down
       then needs 81 dB, more than 68 dB at R = 0, and stays 13 dB low.
     - serious
     - An up move due at the top code raises R by one step while R is below 2.
     - ``search_scenarios``, a row of the project's own on the strong-then-weak case of
       ``benches/blocks/search_cosim.sp``; the logic bench (pending)

Review of the built changes
---------------------------

The first cut changed the plan in four places: RL between the drains with the PMOS loads carrying
the pair current, the fine stage's follower and Kelvin tap tree, a detector with one hold node a
side and comparators that trip on their mean, and the re-zero after every change of S with the
agc bench's logic clock made in the digital domain. A reviewer who had only the specification,
the plan and a description of the changes worked cases through them by hand. Where a simulation
already contradicts a hand figure the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - With gm/Id near 15 the pair's 1/gm is 1.33 kohm, so the step between bypass closed and open
       would be 9.3 times (19.4 dB) and the line fit would leave 3.1 dB.
     - serious (as worked)
     - None needed at tt. The simulated stage gives 13.96 and -0.03 dB (coarse_ac, tt) and the
       fit error is 0.06 dB at tt and 0.38 dB at ss_cold, so the pair runs at a lower gm/Id than
       assumed. The stage does fall to 13.0 dB at ss_hot, which is open with the corners.
     - ``gain.fit_err_db`` and ``gain.range_db`` at every corner
   * - F2
     - At ss_cold the OTA output cannot lift PKP above about 0.34 to 0.42 V, under the +6 dB tap,
       so an overload at maximum gain would read as hold or as +1.25 dB.
     - serious (as worked)
     - None needed so far. The detector bench at ss_cold reads 203 mV for a 220 mV peak, above the
       184 mV tap, and the agc run at -3 dBm locks at ss_cold. Headroom above +6 dB is not
       measured yet.
     - ``benches/blocks/detector.sp`` at ss_cold; ``agc`` at -3 dBm, every corner
   * - F3
     - The 4-clock re-zero is only 1.1 to 1.5 time constants of a coupling cap charging through
       the previous stage's RL (170 to 230 ns), so 22 to 33% of a mismatch step survives and
       stages 2 to 4 multiply it by 125.
     - moderate
     - Open. The mismatch rows at -97 dBm pass at tt (6 samples). Lengthening the re-zero, or
       re-zeroing only downstream of the switched stage, is to be weighed against the lock time.
     - ``settle_mismatch`` and ``function_mismatch``; the corners' mismatch is not run
   * - F4
     - The tap common mode at 0.70 V leaves the fine OTA's tail about 70 mV and the PMOS tree 75 mV
       of overdrive at ss_cold.
     - moderate
     - None needed so far. The fine stage gives 2.02 to 2.06 dB steps, 15.8 MHz and 60.9 degrees at
       ss_cold (fine_ac, fine_loop), and the channel keeps 8.6 MHz there.
     - ``bw.f3db_mhz`` at ss_cold; ``loop_fine`` (pending)
   * - F5
     - The agc bench makes the logic clock with d_osc, which is no real source impedance and no real
       edge, and it is not locked in phase to the ADC clock.
     - moderate
     - Open and listed. The logic clock is to come from the ADC clock's pulse through a kit buffer,
       once its cost in timepoints is measured with the edges aligned.
     - ``agc_clock`` in ``signoff/pending``
   * - F6
     - A coarse-up move at n = 4 with k below 35 would have no target.
     - minor
     - Wrong for the built logic: such a move goes to k = 35, and an up move at k = 35 raises R.
     - ``tests/logic/search_sweep_tb.sv``

Findings on the corners
-----------------------

The first landing's clean-clone CI run and agc runs that saved the loop's state every timepoint
(code, R, LOCK, FAST, PKRST, the comparator word and both holds) gave these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - At ss_cold and -44.75 dBm the window after a coarse step read a decaying offset as
       amplitude (HIGH), the search stepped back, and the reversal rule held a code that every
       later window read LOW. The loop locked 3.67 dB low at ss_cold and 2.62 dB low at ff_hot.
     - serious
     - The cause was the re-zero itself. While FAST holds the coupled gates, each coupling cap's
       input side follows the tone, so at release it keeps about a third of the tone's value as
       an offset that decays with Rp·C (1.6 us). The input mute (gieva_mute) now shorts INP to INN
       while FAST is high, every change of S or R re-zeroes for 8 clocks, an overload acts as soon
       as it is read, and a rise that undoes a fall is taken once before the lower code is held.
       In the clean-clone CI run of commit b866556 (extracted gieva_coarse) the 24 runs of the six
       levels at four corners lock within -1.55 to +1.26 dB in at most 9.0 us.
     - ``function`` and ``settle`` at every corner; ``make sweep`` (``doc/sweep.rst``);
       ``tests/logic``
   * - G2
     - The coarse stage gives 13.0 dB at ss_hot against 14.0 dB at tt, so the range is 66.49 dB
       at ss_hot and the 70 dB stretch row is missed.
     - serious
     - No fix in this landing. Three changes were simulated and none holds ±0.25 dB with the
       headroom at ss_hot (``doc/failures.rst``). The 66 dB row is met at every corner.
     - ``gain.range_db`` at every corner; ``coarse_ac`` in ``doc/crossings.rst``
   * - G3
     - The sign-off took about 238 CPU-minutes, against 100 CPU-minutes on a small CI machine.
     - serious
     - The agc deck's step control, true operating points in the static benches, a thd run of one
       period, faults aimed at short benches (pd, LVS) and fewer fingers in the drawn stage. The
       clean-clone ``.ci/run`` of commit b866556 took 100.3 CPU-minutes and a second run 113.1,
       over the budget, with the extracted stage in every bench; that miss stays open.
     - ``doc/run_times.rst``
   * - G4
     - Every DC method failed on the channel at ss_cold, so the static benches took a transient
       operating point after a supply ramp with a 1 Tohm shunt at every node.
     - moderate
     - Three causes were found on reduced decks: the detector's hold nodes have no DC path, the
       fine OTA had a second DC state with its outputs near VSS, and Newton cannot start from
       zero in the PMOS tap tree. Two 0.6 uA start-up sinks in gieva_ota remove the second
       state, the static benches hold PKRST at time 0 so the holds start at VM, and node hints
       from the ss_cold point (``make nodeset``) start Newton. A plain op now converges at four
       corners and all 40 codes, and a gain run at ss_cold takes 4.5 s in place of 210 s. The
       hints are a start point, not a circuit fix, and must be written again after a schematic
       change.
     - ``gain``, ``bw``, ``thd``, ``power`` and ``noise`` at every corner
   * - G5
     - The agc bench's logic clock came from d_osc, and the co-simulation ran ahead of the
       analog time 41 times a run.
     - moderate
     - The 16 MHz ADC clock's pulse drives the logic through sg13g2_buf_1 with aligned edges. No
       'XSPICE time is behind vtime' line was printed in 88 agc runs at four corners.
     - ``agc`` at every corner
   * - G6
     - The leaf schematics were grids of devices with a label on every pin.
     - moderate
     - gieva_coarse, gieva_cmbuf, gieva_mute, gieva_ota (two start-up sinks added) and
       gieva_fbnet (snap switches resized) are drawn as circuits. The leaves that were not changed
       stay as they are.
     - LVS of gieva_coarse against its schematic; the netlists of gieva_ota and gieva_fbnet, whose
       device lines were compared, sorted, with those of the grids before the redraw
   * - G7
     - The mismatch rows run at tt only, while the coupling residue grows at the slow corners.
     - moderate
     - None needed. Six samples at ss_cold and -97 dBm lock within -0.94 to +0.44 dB in 3 to 5 us
       (``doc/agc_corners.rst``).
     - the ss_cold mismatch run, outside CI

Review of the corner fixes
--------------------------

The fixes for G1 and G5 changed the plan: the input mute, a re-zero of 8 clocks after every change
of S or R, an early overload and the new reversal rule. A reviewer given only the specification,
the plan and a description of the change worked cases through it by hand and with small decks of
its own, and reported these faults. Where an agc run already answers a hand figure the row says
so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The mute is DC-coupled ahead of AC-coupled stages. A mixer offset Vos falls to 0.14 Vos
       while the mute is on (ss_cold), so at release a step of 0.86 Vos lands on the first
       stage's gates and decays with Rp·C. Worked by hand, 1 mV at k = 28 gives 0.54 V at the
       output, enough to read as overload.
     - serious (as worked)
     - Two agc runs with 1 mV of source offset locked within ±0.5 dB, but 2 mV kept the loop
       from locking at -97 dBm. Closed by removing the mute (the review of that removal below).
     - the mixer-offset runs in ``doc/agc_corners.rst``
   * - M2
     - At ss_cold the mute is 161 ohm, 17 dB of muting against the 1 kohm source, so the first
       stage still keeps up to 14% of the tone at release. Worked over a detector model this is
       0.2 to 0.5 dB of reading error in the first window after a move.
     - moderate (as worked)
     - None needed so far. The windows of the ss_cold run at -44.75 dBm after each move read
       within 0.1 dB of the settled reading, and 31 levels of the sweep at ss_cold lock within
       ±2 dB.
     - ``make sweep`` at ss_cold (``doc/sweep.rst``)
   * - M3
     - Eight clocks are 2.27 time constants of RL·C, and four coupled nodes in a chain settle
       more slowly than one.
     - moderate (as worked)
     - None needed so far, for the same runs as M2. The length of the re-zero comes from the
       agc runs, not from one time constant.
     - ``settle`` and ``function`` at every corner
   * - M4
     - With a coarse boundary step of 2.85 dB the band can fall between two codes. After the
       second high reading the lower code is held, and if the level later rises by 1 dB the
       guard still refuses the rise and the output sits at -2.4 dB.
     - moderate
     - Open. The guard counts as a hold and LOCK rises, so the loop does not dither, but a
       held guard is cleared only by a move. The case needs the logic bench around the model.
     - ``logic`` (pending)
   * - M5
     - From -3 dBm with every window a full one, LOCK comes at 14.6 us, and a level that needs
       the guard reaches 13.8 to 17.1 us by hand.
     - moderate (as worked)
     - None needed so far. The longest settle is 14.5 us over the 24 runs at four corners
       (ss_cold, -44.75 dBm) and 10.5 us over the sweep.
     - ``settle`` at every corner; ``make sweep``
   * - M6
     - A clipped output at ss_cold might not reach the +6 dB tap, and HIGH at k = 0 would have
       no move.
     - moderate (as worked)
     - Wrong for the built circuit and logic. At ss_cold and -3 dBm the first window at k = 35
       reads overload with 484 mV of hold, and HIGH at k = 0 steps R down and k up to 7 while R
       is above 0 (see R1 below).
     - ``agc`` at -3 dBm, every corner; ``tests/logic``
   * - M7
     - An early overload reading sees only part of a period, so it misses a hard-clipped output
       in about a quarter of the phases.
     - minor
     - None. The early path can never act wrongly, and lock time is budgeted with full windows.
     - ``settle`` at -3 dBm
   * - M8
     - If the ADC's 1.9 V gate pulse drove the logic's buffer, its thin-oxide gates would see
       1.9 V.
     - minor
     - Wrong for the bench. The buffer is fed by its own clock wave at VDD, with the ADC clock's
       edges.
     - ``benches/agc.sp``

Review of the RF-first rule
---------------------------

To relock a weak packet that follows a strong one within the search bench's 12 us, a reading below
-14 dB now raises R before the coarse code while R is below 2. A reviewer given only the
specification and the changed plan ran the logic in Icarus around an ideal channel with a
compressing front end: 113 first-packet levels against 449 second-packet levels from -110 to
+2 dBm, at 15 spreads of the RF steps (15 to 17 dB), the coarse stage (13.75 to 14.25 dB) and the
fine step (1.9 to 2.1 dB), with silences of 0.5 to 12 us between packets and short first packets
from enable. Searches from enable were the same as before the change at every spread.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - -2 dBm locks at k = 0, R = 0, and -16.4 dBm follows. The window reads -14.4 dB and R rises,
       the next reads +1.6 dB, and HIGH at k = 0 stepped R down again, every 3 us for ever. Any
       second packet about 16 or 32 dB below a strong first one did this (36 to 84 pairs a
       spread), and so did a strong signal for the first 7.5 us after enable.
     - serious
     - HIGH at k = 0 with R above 0 now steps R down and k up to 7, 2 dB down as at any other
       code. The reviewer ran this fix and a second one over every set without an oscillation.
     - ``tests/logic/search_relock_tb.sv``: -2, -30 and -60 dBm, each followed by -102 to -2 dBm
       in 0.5 dB steps, relocked in the hold band within 16 us with no move in the last 8 us (603
       cases, worst 15.66 us); it fails 4 cases without the fix and 1 before the change (16.09 us)
   * - R2
     - With coarse stages of 14.25 dB and fine steps of 1.9 dB the step across a coarse boundary is
       2.85 dB, wider than the 2.5 dB hold band. A weak packet after a strong one now ends more
       often at R = 2 with a middle code and meets that gap (227 pairs against 113 before). The
       worst case is held at -1.35 dB after 19.16 us.
     - moderate
     - None in the move table, because the spread causes it. The level stays within the ±2 dB of
       the function rows. The built channel's boundary steps are measured by the gain bench at
       every corner, and its locked levels by the agc runs and the sweep.
     - ``gain`` at every corner; the logic bench around the model (``logic``)
   * - R3
     - A strong packet that arrives during a climb through silence now meets R = 2 with a low code
       and reads overload for three windows (2.69 us) where the old plan read two (0.75 us), and
       relocks in 8.22 us against 5.78 us.
     - minor
     - None. Both plans overload for several windows when a strong packet meets high gain, and the
       relock stays inside 16 us.
     - ``tests/logic/search_relock_tb.sv``

Review of the guard's clearing
------------------------------

The logic bench around the model found a code held with LOCK high outside the band: steps of
+1.85, -1.85 and +2.15 dB while locked had set the reversal guard, and after a further -2.15 dB
every window read low and the rise stayed blocked. The first fix cleared the guard on any window
in the band. A reviewer given only the specification, the plan and the change worked cases through
it with Icarus benches of its own around an ideal channel and reported the faults below. The
logic now clears the guard only on a second window in a row in the band, and leaves ``fell`` set,
so the next rise counts as a retry.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R4
     - With the first window after every S step reading 0.66 dB high (the settling read in the
       ss_cold agc run at -26.5 dBm), at -61.3 dBm code 14 reads high, code 13 reads in the band
       once and clears the guard, then reads low, and the search hunts between the two for ever
       without LOCK.
     - serious
     - Only two windows in a row in the band clear the guard, and ``fell`` stays set. Both must
       come after the first two windows since the last move, because settling windows can read in
       the band (W1 below).
     - ``logic`` and the two logic benches of ``tests/logic``
   * - R5
     - Locked on the lower of two codes across a 3.2 dB gap, a 0.5 dB rise for 3 us cleared the
       guard and cost four gain steps and the LOCK.
     - moderate
     - With the R4 fix two steps remain, the least the comparators allow, because they cannot tell
       this case from a real -2.15 dB step.
     - the reviewer's Icarus bench (not committed)
   * - R6
     - A guard armed in a real gap (a boundary step of 2.85 dB is within the coarse and fine
       tolerances) holds code 13 with LOCK high while the input drifts down at 0.1 dB/us, from
       -2.1 dB to the -6 dB tap, although code 14 would read in the band.
     - moderate
     - None yet: a time limit on the guard would serve. Listed as ``guard_drift`` in
       ``signoff/pending``.
     - none in CI; the reviewer's Icarus bench shows it


Review of the settling-window rule
----------------------------------

W1 changed the search rule: the first two windows after a move never end a history of reversals,
and a one-code fall read in a later window arms the guard at once. A reviewer given only the
specification and the changed plan ran the logic in Icarus around an ideal channel with step tables
of 1.9 to 2.85 dB and reading errors on the first windows after a move (2,019 to 2,610 levels a
table from enable, packets that change level while locked, and relocks), and reported W2 to W5.
The ss_cold case of W1 no longer hunts in that bench. The re-read of W2 changed the rule again, and
a second reviewer, given the specification and the plan with that change, ran the same kind of
bench with reading dither of ±0.15 dB a window and errors lasting up to four windows, and reported
W6 to W9; its guard case is added to W3 and its relock case repeats W5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - ss_cold, -59.5 dBm: two settling windows at code 14 read in the band and cleared the
       reversal history, and codes 13 and 14 alternated for ever.
     - serious
     - The rule above, detector wells on VDD, faster comparators.
     - ``settle_gap``; ``logic``
   * - W2
     - With the first window after an S or R step reading 2.6 dB high, a code inside the band
       reads high twice and the guard holds the code below (-2.5 dB), or the search hunts without
       LOCK (10 to 14 levels a table).
     - serious (ideal channel with that error)
     - This is N1, and ``make sweep`` then found it on transistors (ff, -40 C, -91.5 dBm: code
       28's first window read 2.3 dB high after every coarse step up, and codes 27 and 28
       alternated). A high first window after a move that raised the gain is now read again, the
       next window deciding (W7); the reviewer's proposal also read again a first window in the band, which would
       delay every lock.
     - ``logic`` (the re-read case); ``make sweep`` and ``make sweep-fine``
   * - W3
     - A guard never expires. Locked at code 21 with 2.4 dB steps, a +1.85 dB step reads high
       twice and a settled fall arms the guard at once; a later -2.15 dB drop leaves code 20 at
       -3.6 dB with LOCK high.
     - serious (ideal channel, steps above 2.5 dB)
     - Not fixed: the earlier rule reaches the same hold one retry later (worked by hand from
       the case). The second reviewer found the same with 2.0 dB steps: at -96 dBm a 1.5 dB rise
       and return leaves code 30 at -2.0 dB with LOCK high (57 of 206 levels outside ±2 dB). A
       sixth tap near -3.5 dB would bound it. This is R6, kept in ``guard_drift``.
     - the reviewer's bench (not committed)
   * - W4
     - LOCK rises on two settling windows that read in the band and falls when the settled
       windows read high (31 to 39 levels a table with -0.8 and -0.15 dB on the first two).
     - moderate
     - Not fixed: counting no first window toward LOCK delays LOCK by a window at every lock and
       breaks the search bench's 12 us relock. Kept in ``lock_settling``.
     - the reviewer's bench (not committed)
   * - W5
     - After a lock at R = 0 and code 1, a drop across the whole range reaches its final code in
       14.7 us and LOCK in 16.7 us, against the 12 us that the search bench asks of its own relock.
     - moderate (not caused by the change)
     - Not fixed: a full-span drop needs the pending window and seven re-zeroed moves, 11.5 us
       before any one-code move. The search bench's relock case passes. Kept in ``relock_span``.
     - the reviewer's bench (not committed)
   * - W6
     - A held code on the -1.25 dB trip reads low (blocked) and in the band by turns; a blocked
       window and then an in-band one ended the history, and the search went back up and hunted
       (31 moves in 3200 clocks, 2.6 dB boundary step, -72.85 dBm).
     - serious
     - Only two in-band windows in a row, both settled, end the history; a blocked window does
       not count.
     - ``logic`` (lower code on its trip)
   * - W7
     - The re-read after every re-zero cost a window after each coarse step down from overload,
       where a high reading is true; with a -0.5 dB error decaying over four windows the output
       was final at 17.3 us (-10.7 dBm).
     - serious (ideal channel with that error)
     - The re-read follows only a move that raised the gain; the ideal-channel sweep of
       ``tests/logic`` locks within 12.6 us again (14.2 us with the re-read after every move).
     - ``make test``; ``make sweep``
   * - W8
     - With +2.6 dB on the first window after a re-zero and +1.0 dB on the second, a code in the
       band is re-read, then read high and left, and the guard holds the code below at -2.3 dB
       (10 to 28 levels a table).
     - serious (ideal channel with that error)
     - Not fixed: on transistors the second window read within 0.15 dB of the settled reading
       where the first read 2.3 dB high (ff, -40 C, -91.5 dBm). Kept in ``rezero_phase``.
     - the reviewer's bench (not committed)
   * - W9
     - The first window after enable is not re-read, although FAST at enable is a re-zero: with
       +2.6 dB on it, code 35 at +0.8 dB reads high and the loop locks at code 34 (-1.2 dB).
     - minor
     - Not fixed; the locked level stays within ±2 dB. Kept in ``enable_reread``.
     - the reviewer's bench (not committed)

Review of the widened hold taps
-------------------------------

The hold comparators gained 0.2 dB of hysteresis (``doc/design.rst``, Level detection). A
reviewer given only the specification and the plan with the taps switched by LOCK ran the logic in
Icarus around an ideal channel (step tables of 2 dB, 1.9 dB with 2.85 dB coarse boundaries and
random 1.9 to 2.85 dB, reading errors on the first two windows after a re-zero, dither of ±0.05
to ±0.15 dB a window, sweeps of 701 to 2,121 levels) and reported X1 to X6. The taps then took
their own line, WIDE, and a second reviewer, given the specification and the plan with WIDE,
ran the same kind of bench with five step tables (boundary steps from 1.0 to 2.85 dB), runs of
64 us and each case against the same logic with WIDE tied low, and reported X7 to X9 and cases
that repeat X2, X3, X5, W3, W4 and W8. At ±0.05 dB, the spread of a settled reading on
transistors, the second bench found no constant level that settles later than 16 us with WIDE
(640 levels, five tables, three error pairs), where 2 to 6 levels a configuration did with the
taps fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - X1
     - Taps switched by LOCK: LOCK rose on the two settling windows at code 21, the settled level
       sat at -1.45 dB, and two reads of -1.46 dB moved the code at 25.9 us (2 dB table, ±0.05 dB).
     - serious (caused by that form)
     - WIDE rises only on a window in the band that is the third or later since a move.
     - ``logic`` (WIDE every window); the second reviewer's bench
   * - X2
     - A code held by the guard with its level on the -1.25 dB trip reads in the band by chance
       twice, the history ends, and the search hunts (2.85 dB boundary, ±0.05 dB, 24 of 24 runs
       late with the taps fixed).
     - serious (not caused by the change)
     - Cured by WIDE at ±0.05 dB (0 of 24 late): the first window in the band widens the taps, so
       the code then reads in the band.
     - the reviewers' benches (not committed)
   * - X3
     - With a reading spread of ±0.15 dB the 0.2 dB hysteresis is too small: a locked code at
       -1.35 dB moves at 44 us, and a guard-held code at -1.375 dB hunts once widened windows end
       its history (2 and 2.85 dB tables).
     - moderate (caused by the change)
     - Not fixed: both need a spread above ±0.1 dB, and the transistor runs show about ±0.05 dB.
       Kept in ``wide_spread``.
     - the second reviewer's bench (not committed)
   * - X4
     - A level that drifts after lock can stand at ±1.45 dB before the code moves, so the plan's
       budget adds to 2.2 dB. With a +0.55 dB reading offset and a fade of -0.02 dB/us the
       output reached -2.10 dB for up to 5 us, against -1.90 dB with the taps fixed.
     - moderate (caused by the change)
     - Not fixed: a steady input still locks on the ±1.25 dB taps, which the function rows
       judge. Kept in ``wide_budget``.
     - the second reviewer's bench (not committed)
   * - X5
     - A high first window after a re-zero that lowered the gain moves a code too far. With
       +2.6 dB on it and a 2.85 dB coarse boundary the search never locks (7 of 2,120 levels); after
       a +0.5 dB step it dips one code for 1 us (taps fixed).
     - serious (not caused by the change)
     - Not fixed: a re-read after every re-zero costs a window after each step down from
       overload (W7). Part of ``rezero_phase``.
     - the reviewers' benches (not committed)
   * - X6
     - If the windows after a fine move also read +2.0 and +0.3 dB high, the guard holds a code
       2 to 2.8 dB low (204 of 640 levels).
     - moderate (conditional)
     - Not fixed: a fine move changes neither S nor R and re-zeroes nothing. Whether its first
       windows read a step on transistors has not been measured. Part of ``rezero_phase``.
     - the second reviewer's bench (not committed)
   * - X7
     - At the ends of the range (maximum gain reading -1.5 dB, or code 0 at R = 0 reading
       +1.3 dB) LOCK never rises, because the window asks for a move that cannot be made.
     - minor (not caused by the change)
     - Not fixed; the level is the nearest the channel can reach. Kept in ``lock_range_ends``.
     - the second reviewer's bench (not committed)

The guard that never follows a falling level (W3, both reviewers), the second window after a
raising re-zero read as settled (W8) and LOCK rising on settling windows (W4) were found again and
stay as they are listed.

Review of the signed-off channel
--------------------------------

The signed-off tree was read again from its netlists, a clean-clone CI run and agc runs between the
grid levels and at the crossings, with each window's code, comparator word and holds saved. The
rows below are those of that reading answered so far. The coarse stage's rows (H1 to H3, H9),
the logic's (H6 to H8) and the integrator's views (H11) follow with the work on those parts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H4
     - The start-up row read the FAST window (1.52 us at every corner), not the bias, and the
       bias one-shot has no second trigger after enable.
     - moderate
     - The start-up bench prints the bias outputs and VCM on their own for every event
       (``startup.bias_us``, ``startup.vcm_us``), and adds a 100 us supply ramp with PD low and
       a PD pulse after it. An output that ends below 1 uA, or a node that ends away from its
       level after the first ramp, counts as never settled. The bias settles within 0.29 us of
       every event at every corner; VCM takes 1.52 us at ss_hot (its step at the FAST release)
       and 1.07 us after the fast ramp at ss_cold (``startup_vcm`` in ``signoff/pending``).
       Only PD or a rising supply sets the flag, so a bias that collapses while enabled is not
       restarted; a weak always-on pull-up on the flag node is proposed, not built
       (``bias_retrigger``).
     - ``startup`` at four corners in CI
   * - H5
     - Every bench drove the ADC sampling switch's gate at a fixed 1.9 V, where a bootstrapped
       switch holds its gate one supply above the sampled node.
     - moderate
     - The gates of the agc deck, of the static decks' channel include and of the detector bench
       follow their own side plus VDD in track. The loop, start-up and model block benches keep a
       1.9 V gate in track, which is the same level at the output's common mode.
     - ``bw``, ``thd``, ``agc`` and the rest of the sign-off in the final CI run
   * - H10
     - The wire-load capacitors of 5 to 20 fF in gieva_bias, gieva_cmbuf, gieva_comp,
       gieva_ota, gieva_peak and gieva_fbnet had no stated basis; against the extraction of the
       drawn gieva_coarse, 13 of the 35 were 2 to 8 times low (VBP 80 fF, the OTA's IB 90 fF,
       PKP and PKN 65 fF), and wells tied to a source were not counted.
     - moderate
     - Each wire load states its route and its contact strips and gate rows, at 0.1 fF/um of
       route (the kit's Magic extraction rules) and 0.4 fF/um of strip (fitted on the extracted
       gieva_coarse); a well tied to a source is counted from the kit's diode model. With the 13
       values raised to their estimates the rows held (the fine stage's common-mode margin 67.8
       degrees at ff_hot) but the sign-off lost one agc run to the simulator stop of H14, so the
       values stay as signed off for now (``wireload_values`` in ``signoff/pending``). The input
       impedance that the mixer sees is measured by ``benches/blocks/input_z.sp`` (datasheet).
     - ``loop_fine``, ``loop_buf``, ``bw``, ``startup`` and the rest of the sign-off; the
       detector block bench at four corners (outside CI)
   * - H12
     - xschem printed "Tcl_AppInit() error" with another kit's paths, because the kit's xschemrc
       reads the machine's PDK variable, and "create_tmpdir() failed" when two runs started
       together; the netlists were right by luck.
     - moderate
     - The Makefile sets PDK for every xschem call, runs them one at a time and fails on any error
       in xschem's log.
     - ``make netlists`` in ``.ci/run``; three clean parallel builds here
   * - H13
     - At ff_hot between the grid levels the loop locked at -2.08 dB: the holds read the whole peak
       while the taps assumed the tt reading, and the ADC's spikes and the OTA's corner-dependent
       offset moved the reading by up to 1 dB.
     - serious
     - Input filter on the detector, a long OTA pair and mirror and a 1/2 um charger, and the taps
       at the middle of the reading's spread. Static trip error at the hold taps 0.12, 0.30, 0.13
       and 0.14 dB at tt, ss_cold, ss_hot and ff_hot on commit ebde106, read 13 clocks after PKRST
       on a settled tone; at the logic's sampling instant the comparators trip later (W1)
       (``doc/failures.rst``). Under mismatch the comparator's 2/1 um mirror left the level at tt
       only 0.30 dB from the limit (-1.70 dB); with a 2/8 um mirror the six samples at tt hold
       -0.18 to +0.36 dB and six at ff_hot (-29.6 dBm) +0.005 to +0.33 dB, 1.6 dB or more from
       the limits.
     - ``benches/blocks/detector_level.sp`` at four corners (outside CI); the function rows at
       four corners and the tt mismatch rows in CI; the ff_hot samples (outside CI,
       ``doc/agc_corners.rst``); ``make sweep`` (``doc/sweep.rst``)
   * - H14
     - At ff, -40 C, 1.32 V some agc runs stop on 'timestep too small', so the function cannot be
       shown there.
     - serious
     - Not fixed. The stops come in overload early in the search, after steps at the 10 ns
       maximum while the output crosses between the rails. Solver, tolerances, XSPICE's input
       limits and a working charge test (chgtol 0.1 pC, xtrtol 7, now in the deck at the old run
       time) each complete the stopped runs and stop others: 3 of 160 in the last sweep, all at
       ss_cold. A rerun in the deck is voided by signoff. Kept as ``agc_timestep`` in
       ``signoff/pending`` with its figures and the four attempts (``doc/failures.rst``).
     - ``make sweep`` counts every stopped run as a miss (``doc/sweep.rst``)

Review of the removal of the input mute
---------------------------------------

The input mute shorted the mixer's DC offset with the tone, and the step at each release kept the
loop from locking at -97 dBm with 2 mV of offset (``doc/agc_corners.rst``). Removing it changed
the plan, so a reviewer given only the specification, the plan and the change worked cases through
it by hand and with small scripts of a linear chain and the search logic (no circuit simulation).
The reviewer's cases P-M1 to P-M5 are kept here as N1 to N5. Without the mute, offsets of 2 to
10 mV at the mixer were worked through start-up and found harmless, and the power-down current,
the mixer's load and the output offset against the ADC window were found no worse.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The mute turns a mixer offset into a step at every release. On transistors 2, 5 and 10 mV
       kept the loop from locking at -97 dBm at tt and ss_cold.
     - serious
     - The mute is removed. The same runs lock at the levels of the runs without offset.
     - the mixer-offset runs in ``doc/agc_corners.rst`` (outside CI)
   * - N1
     - Without the mute the first coupling capacitor re-zeroes to the tone's value at FAST's fall.
       In the reviewer's linear model with an ideal detector the first window after a re-zero
       then reads up to 1.9 dB high, and at -96.3 dBm a landing at -0.3 dB after an S change reads
       +1.44 dB, steps down to -2.3 dB and the reversal guard holds it there.
     - serious (as worked by hand)
     - The agc bench at tt with the tone moved by 45, 90 and 135 degrees against the
       clock locked within -1.10 to +1.18 dB at the six grid levels and at -96.3 dBm (21 runs),
       since the detector trips on the mean of two holds, which takes out most of the decaying
       differential offset. But a sweep run at tt, -88.4 dBm showed it on transistors: after a
       coarse step the first window read 125.9 mV where that code reads 93.4 mV settled, the loop
       stepped back and the guard held the lower code (settled at 18.5 us, ``doc/failures.rst``).
       A high reading in the first window after a re-zero now moves nothing and the next window
       decides (W2 above).
     - ``tone_phase`` runs of the agc bench (outside CI)
   * - N2
     - LOCK can be taken on two windows that both still read up to 0.31 dB high, so the worst
       locked level is 2.31 dB against the 2.0 dB of the level budget.
     - moderate (as worked by hand)
     - Same as N1. The sweep's worst locked level is -1.71 dB.
     - ``make sweep`` (``doc/sweep.rst``)
   * - N3
     - The plan's lock time of 11.5 us leaves out the 8 clocks of FAST after each S or R move; the
       reviewer's worst clean path settles at 14.6 us against the 16 us row.
     - moderate (as worked by hand)
     - The budget is 1.5 + 10 × 1 + 6 × 0.5 = 14.5 us, not 11.5 us. The last sweep's longest
       settle is 12.0 us (ss_hot, -7.8 dBm); an earlier sweep had one run at 18.5 us, a move
       after lock and the misread of N1 (``doc/failures.rst``), and ``make sweep-fine`` has the
       late moves of ``doc/sweep_fine.rst``.
     - ``agc.settle_us``; ``make sweep``
   * - N4
     - The tone (8 clocks a period) and the clock are locked, and FAST and the windows are whole
       periods, so every release in a run falls at the same tone phase and the bench sees one
       phase only.
     - moderate
     - The agc bench takes ``tone_phase`` (0 in the sign-off); the runs of N1 cover three other
       phases at tt.
     - ``tone_phase`` runs (outside CI)
   * - N5
     - After a lock at R = 0 the code tops out at 68 dB, so a later -97 dBm packet reads -25 dB.
     - minor (not caused by the change)
     - None needed: below -14 dB the RF gain rises first (RF-first rule above), which the search
       bench's strong-then-weak scenario covers.
     - ``search.failures``
