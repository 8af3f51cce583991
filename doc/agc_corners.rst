AGC loop at the corners
=======================

The loop is judged by the agc bench: the whole channel on transistors with the search logic in
d_cosim, PD falling at 1 us, a 2 MHz tone from the RF front-end model through 500 ohm a side, and
the ADC's sampling load clocked at 16 MHz. Every window reads the five comparators on the mean of
the two held peaks, and a change of S or R is followed by 8 clocks of FAST with the input muted.

Slow-corner mismatch
--------------------

The mismatch rows are locked at the typical corner. Because the coupling networks and the
detector are slowest at ss_cold, the agc run at -97 dBm was also made once there with six
mismatch samples, on the schematics of commit e34616d:
``signoff sim signoff/gieva.toml agc --corner ss_cold --samples 6 --at pin_dbm=-97``.

.. list-table::
   :header-rows: 1

   * - Run
     - Code, R
     - Locked level
     - Settle
     - Output offset
   * - nominal
     - 31, 2
     - -0.94 dB
     - 3.0 us
     - 0.15 mV
   * - six samples
     - 31 to 32, 2
     - -0.94 to +0.44 dB
     - 3.0 to 5.0 us
     - -8.6 to +16.4 mV

Every sample locked inside ±2 dB and within 16 us, so nothing needed mending. The offsets are
the stages' mismatch after the AC coupling and the fine stage, and the detector's mean of the
two holds takes them out of the reading.

Fast-corner mismatch
--------------------

At ff_hot the detector is fastest, and the first detector read up to 1 dB high there between the
grid levels, so the agc run is also made at ff_hot with six mismatch samples at -29.6 dBm, outside
CI, on commit ebde106 (the 2/8 um comparator mirror and the deck's charge test):
``signoff sim signoff/gieva.toml agc --corner ff_hot --samples 6 --at pin_dbm=-29.6``. The CI's
six samples at tt, -97 dBm, from ``signoff sim signoff/gieva.toml agc`` on the same tree, stand
beside them.

.. list-table::
   :header-rows: 1

   * - Run
     - Code, R
     - Locked level
     - Settle
     - Output offset
   * - ff_hot, -29.6 dBm, nominal
     - 15, 0
     - +0.20 dB
     - 7.0 us
     - -0.09 mV
   * - ff_hot, -29.6 dBm, six samples
     - 15, 0
     - +0.01 to +0.33 dB
     - 6.5 to 7.5 us
     - -7.0 to +15.9 mV (sigma 7.4 mV)
   * - tt, -97 dBm, six samples
     - 32, 2
     - -0.18 to +0.36 dB
     - 4.0 us
     - -10.3 to +26.7 mV (sigma 12.1 mV)

These samples are from the tree of 540389d, where every sample kept 1.6 dB from the ±2 dB
limits. With the comparator's first 2/1 um mirror, sample 4 at tt held code 31 at -1.70 dB,
0.30 dB from the limit (``doc/failures.rst``). On 0cfccbf, with the detector's wells on VDD, the
comparator's 0.5/2 um second stage and the changed search, the CI's six tt samples lock within
-1.70 and +0.35 dB and sample 4 again holds code 31 at -1.70 dB, because the locked levels lean
low by about 0.4 dB (``doc/design.rst``); the ff_hot samples were not run again. The ladder's
switches and inverter of 78b9fd9 changed the order of the mismatch draws, so the six tt samples
of the CI of 1572c09 are new samples. They lock within -1.92 and +0.37 dB. Sample 1 holds code 31
at -1.92 dB, 0.08 dB from the limit, and reads 78.7 mV in the band from its first settled
window on, with holds of 69 and 88 mV, so its detector reads the output about 1 dB high and the
widened taps play no part in where it locks. Three
sigma of the output offset from the ff_hot samples is 22 mV, inside the 30 mV of the budget; the
tt samples give 36 mV at three sigma. The offset is also held to the ADC window: locked at
400 mVpp the differential output peaks at 200 mV against the ADC's 400 mV full scale, so a
differential offset of 100 mV still leaves 2.5 dB to full scale, and the detector does not read
it, because it couples both sides and trips on the mean of the two holds.

Mixer offset
------------

A mixer leaves a differential DC offset of a few mV at the IF port. The agc bench takes it as
``mixer_offset``, 0 in the sign-off, and was run with 2, 5 and 10 mV at -97 and -44.75 dBm at tt
and ss_cold, outside CI, first with the input mute of commit 19ac18b and then without it
(commit 6eaa9b8):
``signoff sim signoff/gieva.toml agc --corner tt,ss_cold --at pin_dbm=-97,-44.75 --at mixer_offset=0.002,0.005,0.01``.

.. list-table::
   :header-rows: 1

   * - Input mute
     - Level
     - Corner
     - Locked
     - Level and code
     - Settle
   * - on
     - -97 dBm
     - tt, ss_cold
     - none of 6
     - -4.62 to -0.71 dB at 20 us, codes 19 to 29, still moving
     - none
   * - on
     - -44.75 dBm
     - tt, ss_cold
     - 6 of 6
     - -1.07 to +0.73 dB, codes 13 and 14
     - 5.0 to 7.0 us
   * - removed
     - -97 dBm
     - tt, ss_cold
     - 6 of 6
     - +0.26 (tt) and +0.38 dB (ss_cold), code 32, the same for every offset
     - 4.0 us
   * - removed
     - -44.75 dBm
     - tt, ss_cold
     - 6 of 6
     - -1.02 (tt, code 13) and +0.37 dB (ss_cold, code 14), the same for every offset
     - 5.0 to 7.0 us

With the mute each release stepped the first stage's input by the whole offset, and at -97 dBm
that step overloaded the chain after every move. Without it the first coupling capacitor keeps the
offset at each re-zero, and the offset no longer reaches the output, so the mute was removed.

Tone phase
----------

The tone is 8 clocks a period, and FAST and the windows are whole periods, so every re-zero in a
run ends at the same phase of the tone. Without the input mute the first coupling capacitor keeps
the tone's value at that moment, so the agc bench takes ``tone_phase`` (0 in the sign-off), and
the six grid levels and -96.3 dBm were run at tt with the tone moved by 45, 90 and 135 degrees
(commit 0eb4902 with that parameter, outside CI):
``signoff sim signoff/gieva.toml agc --corner tt --at pin_dbm=-97,-96.3,-79.5,-62.25,-44.75,-26.5,-3 --at tone_phase=45,90,135``.
All 21 runs locked, within -1.10 to +1.18 dB and 3.5 to 9.5 us. At every level but -26.5 dBm
the code was that of phase 0; at -26.5 dBm phase 90 locked one code higher (code 13, +1.18 dB).

Input-level sweep
-----------------

``make sweep`` runs the agc bench at the four locked corners and at ff, -40 C, 1.32 V (inside the
specification's ranges, not a locked corner; ``benches/sweep.toml``) at 32 levels from -97.7 to
-2.3 dBm, none of them on the six levels of the function rows, and writes ``doc/sweep.rst``. The
table committed now comes from one run of that target on the circuits, logic and decks of commit
78b9fd9 (gieva_coarse extracted, every other leaf on its schematic, the hold taps widened by WIDE,
160 runs on 6 workers).

Of the 160 runs, 159 locked within ±2 dB and within 16 us: the levels lay between -1.67 dB
(tt, -79.1 dBm) and +1.24 dB (ss_cold, -69.8 dBm), and the longest settle was 12.0 us
(ss_hot, -7.8 dBm). One run stopped with 'Timestep too small' at 3.11 us and left no figures, so
it is listed as a miss (ff_hot at -38.8 dBm; ``agc_timestep`` in ``signoff/pending``).

On commit e9c1ee6, before the widened taps, 159 locked within -1.71 and +1.24 dB and 12.0 us and
one stopped (ff_hot at -17.1 dBm, 2.94 us, in overload early in the search). The locked levels
sit about 0.4 dB lower than on trees before e9c1ee6: at tt, -79.1 dBm code 22 reads 78 mV, 0.4 dB
above CMP3's trip, with the output at -1.70 dB, so the channel's own reading stands higher than
``tap_sampled``'s drive stage shows (``doc/design.rst``).

On commit ebde106, 157 locked within -1.28 and +1.53 dB and 13.0 us and three stopped (ss_cold at
-29.5, -14.0 and -4.7 dBm). The run before, on commit 6eaa9b8 (2/1 um comparator mirror, chgtol 1 pC): 155 of 160 locked
within -1.27 and +1.43 dB and 11.0 us, four stopped (ss_cold at -45.0, -10.9 and -4.7 dBm, ff,
-40 C at -26.4 dBm), and tt at -88.4 dBm settled at 18.5 us: locked at code 27 with its reading on
the -1.25 dB tap, it stepped up after two low windows, the first window after that coarse step
read 2.6 dB high (review row N1), and the guard held the code below. On ebde106 the same level
locks at code 28 at 2.5 us.

Earlier runs of the same target: on commit 19ac18b, with the input mute and the 30 uA common-mode
buffer, 159 of 160 runs locked within -1.02 and +1.40 dB and 11.0 us and one stopped; on the
circuit of commit 0eb4902, without the mute and with the 30 uA buffer, 153 locked within -1.30
and +1.16 dB and 11.0 us and seven stopped, five of them at ff, -40 C.

The model's sweep against the transistors
-----------------------------------------

``make dynamic-range`` runs the model bench at the four corners and then the real-number model
with each corner's parameters, the RF front end and the search logic from -105 to +5 dBm in
0.25 dB steps (``doc/dynamic_range.rst``, made on the tree of commit 830fcdf, with the crest-following
detector described in ``doc/failures.rst`` and the search logic after review R4; a run on 383e501,
before the logic changes, gave the same summary). Inside the gain range every level locks within
±2 dB and 16 us at tt and ff_hot. At ss_cold 3 levels and at ss_hot 15 levels lock between
-2.01 and -2.16 dB. At ss_hot a coarse stage gives 13.0 dB against 14 dB for seven fine steps, so
the step from code 7n + 7 to the next stage falls short, and levels that meet it hold just below
the band (review row R2). The transistor sweep has not been run at ss_hot. The last lock comes at
13.6 us (ss_hot, -8 dBm). At -101 dBm and below at ss_hot, and -104 dBm and below at ff_hot, the
highest gain is not enough, and from 0 dBm (tt), +1.25 dBm (ss_cold, ss_hot) or +2.5 dBm (ff_hot)
up the lowest gain is too much; those levels are counted apart.

Against the transistor sweep at tt and ss_cold (``doc/sweep.rst``, the nearest model level within
0.05 dB), 40 of the 61 levels with figures take the same code and R in both, and their locked
levels differ by 0.13 dB on average and 0.40 dB at most (tt, -2.3 dBm, where the front end
compresses). The other 21 settle one code apart, 18 of them one code lower in the model: those
levels sit near a tap, where the model's detector reads slightly higher than the transistors'.
