Block benches at the corners and crossings
==========================================

Each block's shortest bench was run once outside CI at ss_cold (ss devices, 1.08 V, -40 C, wcs
resistors and capacitors) with ``signoff sim benches/blocks/blocks.toml BENCH --corner ss_cold --samples 0`` on the
schematics, next to the same run at tt, after the last change to the FAST switches. The crossings
that the specification's ranges allow beyond the locked corners are in the next section.

.. list-table::
   :header-rows: 1

   * - Block, bench
     - Figure
     - tt
     - ss_cold
   * - gieva_coarse, coarse_ac
     - gain with S high / S low (dB)
     - 13.96 / -0.03
     - 14.03 / -0.26
   * - gieva_coarse, coarse_ac
     - bandwidth with S high / S low (MHz)
     - 42 / 55
     - 35 / 48
   * - gieva_coarse, coarse_op
     - pair / tail Vds - Vdsat at the 400 mVpp trough (V)
     - 0.245 / 0.144
     - 0.213 / 0.081
   * - gieva_coarse, coarse_op
     - THD at 400 mVpp out, S high / S low (dBc)
     - -60.0 / -61.4
     - -57.5 / -64.6
   * - gieva_coarse, coarse_op
     - stage current with its IB diode (uA)
     - 104.7
     - 54.7
   * - gieva_coarse4, coarse4_ac
     - gain for n = 0 to 4 (dB)
     - -0.06, 13.93, 27.92, 41.91, 55.90
     - -1.02, 13.28, 27.57, 41.86, 56.16
   * - gieva_bias, bias_startup
     - IBC1 and VCM within 2% after PD falls (us)
     - 0.22 / 0.19
     - 0.26 / 0.19
   * - gieva_bias, bias_startup
     - IBC1 and VCM within 2% from the start of a 1 us supply ramp (us)
     - 0.99 / 0.98
     - 0.99 / 1.01
   * - gieva_fine, fine_ac
     - fine steps for T = 1 to 7 (dB)
     - 1.993 to 2.006
     - 2.021 to 2.057
   * - gieva_fine, fine_ac
     - -3 dB bandwidth at T = 7 (MHz)
     - 15.3
     - 15.8
   * - gieva_fine, fine_ac
     - gain at T = 7 from 5 kohm against 30 kohm of source (dB)
     - 0.19
     - 0.14
   * - gieva_fine, fine_loop
     - differential / common-mode phase margin, worse of T = 0 and 7 (degrees)
     - 64.7 / 76.1
     - 60.9 / 80.5
   * - gieva_peak, gieva_ladder, gieva_comp, detector
     - detector reading for a 95 mV per-side peak (mV)
     - 85.3
     - 83.8

The coarse stage's current falls to half at ss_cold because the constant-gm reference makes a
current that rises with temperature, and its gain at ss_hot (13.00 dB in coarse_ac at ss_hot)
misses the ±0.25 dB aim of the gain plan. The detector reads a 95 mV peak as 85.3 mV at
tt and 83.8 mV at ss_cold, 13 clocks after PKRST, and the ladder's taps take that spread up.
Both spreads are taken up with the corners.

Switch on-resistance
--------------------

``benches/blocks/switch_ron.sp`` sweeps a copy of each switch in the signal path over its signal
range with 10 mV across it. The fine stage's tap switches carry no current and are not in the
sweep.

.. list-table::
   :header-rows: 1

   * - Switch
     - Level
     - tt (ohm)
     - ss_cold (ohm)
   * - coarse bypass NMOS 10/0.13 um, gate at VDD
     - 0.15 / 0.30 / 0.40 V
     - 80 / 118 / 174
     - 114 / 243 / 577
   * - coarse FAST PMOS 120/0.5 um, gate at 0
     - 0.55 / 0.60 / 0.65 V
     - 592 / 369 / 261
     - 1056 / 484 / 293
   * - detector FAST NMOS 1/0.13 um, gate at VDD
     - 0.25 V
     - 1220
     - 2390

The bypass switch sits at the source nodes, 0.28 V at tt and 0.18 V at ss_cold, where it stays
below 250 ohm against 38 kohm of Rb. Its resistance adds to the degeneration, so its spread over
corners moves the 14 dB gain by up to 0.2 dB.

Crossings
---------

The same benches were run on the schematics at three crossings: ff devices at 85 C at the low
supply (``--corner ff_hot --at vdd=1.08``), ss devices at -40 C and 1.08 V with bcs resistors and
capacitors (``ss_cold_bcs``), and ff devices at 85 C and 1.32 V with wcs passives
(``ff_hot_wcs``). The two passive corners are the ``[[corner]]`` entries of
``benches/blocks/blocks.toml``. The runs were made on the schematics of commit d0a4000, with the input
mute at 200/400 um.

.. list-table::
   :header-rows: 1

   * - Block, bench
     - Figure
     - ff, 85 C, 1.08 V
     - ss_cold_bcs
     - ff_hot_wcs
   * - gieva_coarse, coarse_ac
     - gain with S high / S low (dB)
     - 12.87 / -0.82
     - 13.56 / -0.61
     - 14.04 / -0.10
   * - gieva_coarse, coarse_ac
     - bandwidth with S high / S low (MHz)
     - 51 / 63
     - 44 / 61
     - 41 / 53
   * - gieva_bias, bias_startup
     - IBC1 / VCM within 2% from the start of a 1 us supply ramp (us)
     - 0.99 / 0.99
     - 1.00 / 1.14
     - 0.98 / 0.95
   * - gieva_bias, bias_startup
     - IBC1 / VCM within 2% after PD falls (us)
     - 0.20 / 0.17
     - 0.23 / 0.56
     - 0.22 / 0.25
   * - gieva_fine, fine_ac
     - fine steps for T = 1 to 7 (dB)
     - 1.89 to 1.98
     - 2.008 to 2.011
     - 1.991 to 2.009
   * - gieva_fine, fine_loop
     - differential / common-mode phase margin, worse of T = 0 and 7 (degrees)
     - 66.4 / 73.0
     - 56.3 / 74.4
     - 68.8 / 77.8
   * - gieva_peak, gieva_ladder, gieva_comp, detector
     - detector reading for a 95 mV per-side peak (mV), comparator word
     - 86.3, hold
     - 82.3, hold
     - 87.9, hold
   * - input mute, switch_ron
     - on-resistance at 0.6 V (ohm)
     - 15
     - 149
     - 7

Every block works at the three crossings, and the comparator word is the expected one at each of
the eight amplitudes of the detector bench but the smallest. The -14 dB tap sits 15.1 mV above VM,
and a 15 mV peak reads 16.0 mV (ff at 1.08 V) and 16.9 mV (ff_hot_wcs) but 10.1 mV at
ss_cold_bcs, where the detector is least accurate at small amplitudes. Either word moves the
search up, by 14 dB below the tap and by 6 dB above it, so the loop still reaches the band. The weak point is the one already
open with the corners: the coarse stage gives only 12.87 dB with ff devices at 85 C and 1.08 V,
less than at any locked corner (13.00 dB at ss_hot), and the fine stage's top step falls to
1.89 dB there. From these block figures the gain range at that crossing comes to about 68.4 dB,
above the 66 dB row. The channel's gain bench was not run at the crossings. The crossing is
listed with the coarse gain spread in ``doc/failures.rst`` and is not kept as a row.
