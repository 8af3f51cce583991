Run times
=========

CI may run on a 2-core machine with a 120-minute limit, so the whole ``.ci/run`` is budgeted at
100 CPU-minutes (user plus system) and no single ngspice run may take over 3 minutes. The figures
below were read from ``time -p`` around the named command on this project's 8-core machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall
     - CPU (user + system)
     - Conditions
   * - ``env HOME=(empty) CI=true bash .ci/run``
     - 865 s
     - 6015 s (100.3 min)
     - clean clone of commit b866556, alone on the machine, extracted gieva_coarse
   * - the same, second run
     - 978 s
     - 6788 s (113.1 min)
     - clean clone of commit 60d2f8e (documents and the pending list changed only), exit 0,
       SIGNOFF OPEN
   * - the same, third run
     - 1135 s
     - 7949 s (132.5 min)
     - clean clone of commit 3cf6198 (documents changed only since 60d2f8e), exit 0, SIGNOFF
       OPEN, while no other work ran on the machine
   * - the same, fourth run
     - 672 s
     - 4362 s (72.7 min)
     - clean clone of commit 90e749b (thd on 36 codes), exit 0, SIGNOFF OPEN
   * - the same, fifth run
     - 736 s
     - 4786 s (79.8 min)
     - clean clone of commit 2b935a0 (thd on its 40 codes), exit 0, SIGNOFF OPEN
   * - the same, sixth run
     - 684 s
     - 4483 s (74.7 min)
     - clean clone of commit 1b559d3 (documents changed only since 2b935a0), exit 0, SIGNOFF OPEN
       gieva, SIGNOFF PASS gieva_coarse
   * - the same, seventh run
     - 624 s
     - 3812 s (63.5 min)
     - clean clone of commit 208ba4b (thd released at the tone's peak and read by a harmonic fit,
       1.3 us a code; agc on KLU), exit 0, SIGNOFF OPEN gieva, SIGNOFF PASS gieva_coarse
   * - the same, eighth run
     - 757 s
     - 4810 s (80.2 min)
     - clean clone of commit f87a0c2 (model, logic, reset and flow benches and two faults added),
       exit 0, SIGNOFF PASS gieva and gieva_coarse; longest run 145 s (thd, a mismatch sample),
       model 49 to 76 s, logic 48 s, flow 87 s
   * - the same, ninth run
     - 840 s
     - 5290 s (88.2 min)
     - clean clone of commit eb4a692 (documents, plots and a model refactor that changes no
       figure since f87a0c2), exit 0, SIGNOFF PASS gieva and gieva_coarse, the same figures;
       longest run 156 s (thd, a mismatch sample)
   * - ``time -p env CI=true bash .ci/run`` (clone in a temporary folder, usual HOME)
     - 757 s
     - 4694 s (78.2 min)
     - clean clone of commit f1d299d, exit 0, SIGNOFF PASS gieva (25 of 25 rows) and
       gieva_coarse; the lock check is not applicable in a clone with no shared folder beside it
   * - ``HOME=(empty) CI=true time -p bash .ci/run``
     - 745 s
     - 4341 s (72.3 min)
     - clean clone of commit 6eaa9b8 beside the shared folder (detector that tracks its taps,
       bootstrapped ADC gates in the benches, no input mute, 60 uA common-mode buffer), exit 0,
       SIGNOFF PASS gieva (25 of 25 rows, lock passed) and gieva_coarse; longest run 116 s of
       wall time (thd, a tt mismatch sample), longest agc run 69 s (ss_hot, -3 dBm), eight runs
       sharing the machine
   * - the same, again
     - 699 s
     - 4276 s (71.3 min)
     - clean clone of commit 66572d9 (documents, the pending list, the sweep table and the detector
       block bench changed since 6eaa9b8), exit 0, SIGNOFF PASS gieva and gieva_coarse, the same
       figures; longest run 129 s of wall time (thd, a tt mismatch sample)
   * - ``time -p env CI=true bash .ci/run`` (empty HOME)
     - 702 s
     - 4253 s (70.9 min)
     - clean clone of commit b775a86 beside the shared folder, exit 0, SIGNOFF PASS gieva and
       gieva_coarse
   * - ``HOME=(empty) CI=true time -p bash .ci/run``
     - 829 s
     - 5098 s (85.0 min)
     - clean clone of commit 540389d beside the shared folder (2/8 um comparator mirror, agc deck
       with chgtol 0.1 pC and xtrtol 7), exit 0, SIGNOFF PASS gieva (25 of 25 rows, 3 of 3
       faults, lock passed) and gieva_coarse; longest run 138 s of wall time (thd, ss_cold),
       longest agc run 89 s (ss_cold, -3 dBm), read from the run folders' file times
   * - ``HOME=(empty) CI=true time -p bash .ci/run``
     - not finished
     - not read
     - clean clone of commit 50b4c86 (wire loads raised, new start-up and noise benches): the
       spec item of gieva failed, 23 of 25 rows, because the agc run at ss_cold, -26.5 dBm,
       stopped on 'timestep too small'; the run was cut off after that, in its gieva_coarse
       part, when its clone was removed
   * - ``time -p env CI=true bash .ci/run`` (empty HOME)
     - 950 s
     - 5696 s (94.9 min)
     - clean clone of commit 8837e2f beside the shared folder (start-up bench with the 100 us
       ramp, noise bench with its shares, wire loads at their signed-off values), exit 0,
       SIGNOFF PASS gieva (25 of 25 rows, lock passed) and gieva_coarse; longest run 178 s of
       wall time (thd, tt), read from the run folders' file times, 2 s under the 3-minute limit
       with eight runs sharing the machine
   * - ``time -p env CI=true bash .ci/run`` (empty HOME)
     - 839 s
     - 5114 s (85.2 min)
     - clean clone of commit 0cfccbf beside the shared folder (detector wells on VDD, comparator
       second stage 0.5/2 um, hold taps on the sampled trips, the settling-window and re-read
       rules, the settle_gap row), exit 0, SIGNOFF PASS gieva (26 of 26 items, lock passed) and
       gieva_coarse; longest run 129 s of wall time (thd, a tt mismatch sample), longest agc run
       77 s (ff_hot, -3 dBm), read from the run folders' file times, eight runs sharing the machine
   * - the same
     - 911 s
     - 5648 s (94.1 min)
     - clean clone of commit bdb58bc (the logic bench's three between-codes cases in one task, the
       same checks, and documents since 0cfccbf), exit 0, SIGNOFF PASS gieva (26 of 26 items,
       lock passed) and gieva_coarse, the same figures; longest run 145 s of wall time (thd,
       ss_cold and a tt mismatch sample). The two runs of nearly the same tree differ by 9
       CPU-minutes, so the margin to 100 is about 6 minutes, not 15
   * - the same
     - 741 s
     - 4472 s (74.5 min)
     - clean clone of commit 28fdfe5 (the hold taps widened by the logic's WIDE), exit 1, SIGNOFF
       FAIL gieva: thd_mismatch lost tt sample 3 to 'timestep too small'; every other item passed
   * - the same
     - 735 s
     - 4301 s (71.7 min)
     - clean clone of commit 1572c09 (thd with rshunt), exit 0, SIGNOFF PASS gieva (26 of 26
       items, lock passed) and gieva_coarse; longest run 113 s of wall time (search, tt), thd
       runs 93 to 98 s, read from the run folders' file times
   * - the same
     - 730 s
     - 4201 s (70.0 min)
     - clean clone of commit 4593367 (wire loads on the ladder's taps), exit 1, SIGNOFF FAIL gieva:
       the agc run at ss_hot, -79.5 dBm, stopped on 'timestep too small'; the loads were taken out
   * - the same
     - 951 s
     - 5961 s (99.4 min)
     - clean clone of commit 049d7d1 (the circuits of 1572c09 again), exit 0, SIGNOFF PASS gieva
       (26 of 26 items, lock passed) and gieva_coarse, the same figures as 1572c09; longest run
       141 s of wall time (thd, tt mismatch samples 5 and 6). The same circuits took 71.7
       CPU-minutes in the run of 1572c09, so on this machine two runs of one tree can differ by
       28 CPU-minutes, and the budget of 100 holds with almost no margin
   * - the same
     - 895 s
     - 5339 s (89.0 min)
     - clean clone of commit 82d0f3b (the logic bench's window count merged, the same checks),
       exit 0, SIGNOFF PASS gieva (26 of 26 items, 3 of 3 faults, lock passed) and gieva_coarse,
       the same figures as 1572c09; longest run 125 s of wall time (search, tt)
   * - ``make sweep JOBS=8``
     - 23 min
     - 178 min
     - 160 agc runs at five corners on commit 6eaa9b8, outside CI
   * - the same
     - 22.5 min
     - 173.5 min
     - 160 agc runs at five corners on the circuits and decks of commit ebde106, outside CI
   * - ``make sweep JOBS=8``
     - 31 min
     - not read
     - 160 agc runs at five corners on commit e9c1ee6, outside CI, with a stray sweep-fine run
       beside it for the first 8 minutes
   * - ``make sweep-fine JOBS=8``
     - 27 min
     - not read
     - 164 agc runs at four corners on the circuits and logic of commit a84c25c, outside CI, with
       a few block runs beside it; 32 min on e9c1ee6, alone
   * - ``make sweep JOBS=6``
     - 25.9 min
     - 151.8 min
     - 160 agc runs at five corners on commit 78b9fd9, outside CI, with two tap_sampled runs beside
       it
   * - ``make sweep-fine JOBS=7``
     - 27.7 min
     - 157.2 min
     - 164 agc runs at four corners on commit 78b9fd9, outside CI, with an Icarus review bench
       beside it
   * - ``signoff sim benches/blocks/blocks.toml tap_sampled ... --at wide_taps=1 -j 2``
     - 21.5 min
     - 41.8 min
     - the four corners on commit 78b9fd9, beside ``make sweep``, outside CI
   * - ``signoff sim benches/blocks/blocks.toml tap_sampled --corner tt,ss_cold,ss_hot,ff_hot``
     - 17 min
     - not read
     - four runs of a calibration window and 71 level windows each, four workers beside four agc
       runs, outside CI
   * - ``signoff sim benches/blocks/blocks.toml comp_delay --corner tt,ss_cold,ss_hot,ff_hot``
     - 19 s
     - not read
     - two workers, outside CI
   * - ``signoff sim benches/blocks/blocks.toml detector_level --corner tt,ss_cold,ss_hot,ff_hot``
     - 120 s
     - 420 s
     - the detector block bench at four corners, four workers, outside CI
   * - ``signoff sim signoff/gieva.toml agc --corner ss_hot --at pin_dbm=-3 --samples 0``
     - 72 s
     - 72 s
     - the slowest agc run of the sign-off, extracted gieva_coarse, smooth clock, Sparse solver
       (KLU since, 10% faster in three runs), one other run
       beside it
   * - the same at ff_hot
     - 75 s
     - 75 s
     - as above
   * - ``signoff sim signoff/gieva.toml thd --corner ss_hot --samples 0``
     - 155 s
     - 155 s
     - the slowest thd run, 40 codes of 2.5 us, extracted gieva_coarse, alone
   * - ``signoff sim signoff/gieva.toml thd --corner tt,ss_cold,ss_hot,ff_hot --samples 0``
     - 133 s
     - 491 s
     - four runs side by side, 40 codes of 1.3 us each (commit f82f973)
   * - ``signoff sim signoff/gieva.toml loop_fine --corner ss_cold,tt,ss_hot,ff_hot``
     - 
     - 30 s
     - four runs, node hints in place of a 40 us transient operating point
   * - ``signoff run signoff/gieva_coarse.toml``
     - 9.5 s
     - 21 s
     - DRC, LVS, extraction and coarse_bw at three corners

The fourth to ninth runs meet the CPU budget; the eighth and ninth, on nearly the same tree, differ
by 8 CPU-minutes, so the margin to 100 is about 12 minutes, not 20. The first three missed it, and their spread, 100.3 to 132.5 CPU-minutes for nearly
the same tree, showed that it needed a large cut. Most of it went to the 30 agc runs and the ten
thd runs. Four changes brought the whole run under the budget:

- The agc clocks are a smooth square wave in place of a pulse, whose four corners a period were
  breakpoints after each of which ngspice cut the step to a tenth (9,048 to 3,070 timepoints at
  tt, -44.75 dBm).
- thd lets the 16 ns step limit hold the step (trtol 20, chgtol 1 pC), 285 to 197 timepoints a
  code at tt.
- The loop-gain benches take a true operating point from node hints in place of a 40 us transient
  for every operating point (303 s to 47 s for eight runs).
- Earlier, the static benches' node hints (a gain run at ss_cold from 210 s to 5 s) and the
  stage's wider fingers (110 to 56 extracted devices).

Within the fifth clean-clone run the longest ngspice runs took 194 s (thd) and 91 s (agc) of wall
time with eight runs sharing the machine, so the thd run at the slow corners then exceeded 3 minutes
of wall time when the machine was shared. The thd bench now releases the tone at its peak and fits
the harmonics on the simulator's timepoints, so one period from 0.3 us serves (``doc/failures.rst``),
and within the seventh clean-clone run the longest run took 134 s of wall time (thd, ss_hot) with
eight runs sharing the machine. The agc
run's cost is now set by its Newton iterations, about six a timepoint with the logic's events, and
by the extracted stage, which adds a quarter to a run (44 s on the schematic against 60 s at tt).
