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
