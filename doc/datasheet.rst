gieva datasheet
===============

gieva is the variable-gain baseband channel, with its own feedback digital AGC, of one branch of a
low-IF IEEE 802.15.4 receiver on IHP SG13G2 with 1.2 V sg13_lv devices. It takes the mixer's
differential IF, amplifies it by 0 to 70 dB in 2 dB steps and drives the ADC's sampling load at
400 mVpp differential. Its search logic sets the channel's gain word and the RF front end's gain
steps, and locks within 16 us of enable, so the radio can sleep between packets.

Four coarse stages of 14 or 0 dB and a fine stage of 0 to 14 dB give the code k = 7n + T, where n
is the number of coarse stages at 14 dB and T the fine word. A peak detector and five comparators
report where the output sits against the target, and the logic moves k and the RF step R once
every 16 clocks. ``doc/design.rst`` describes the circuits and ``doc/design_review.rst`` the faults
found in the plan.

Ports
-----

The analog core is ``gieva_core`` (``spice/gieva_core.spice``) and the logic ``gieva_search``
(``rtl/gieva_search.sv``). Logic levels are VSS and VDD.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function and range
   * - INP, INN
     - in
     - IF input from the mixer, AC-coupled inside; benched with 500 ohm a side at a 0.6 V common
       mode and up to 1.2 Vpp differential, the RF front end's compression
   * - OUTP, OUTN
     - out
     - to the ADC's sampling switch and 0.5 pF a side; common mode 0.71 V at tt; 400 mVpp
       differential when locked
   * - VREF
     - in
     - 0.7 V reference of the output common mode and the comparator ladder, 100 ohm source
   * - PD
     - in
     - power-down, high; below 2 uA from VDD and VREF together at ff_hot
   * - FAST, PKRST
     - in
     - from the logic: re-zero of every coupling network; detector reset
   * - S1 to S4
     - in
     - coarse word from the logic, S4 nearest the output; each high stage gives 14 dB
   * - T0 to T2
     - in
     - fine word from the logic, 0 to 14 dB in 2 dB steps
   * - WIDE
     - in
     - from the logic: moves the two hold taps 0.2 dB outward, to -1.45 and +1.45 dB
   * - CMP1 to CMP5
     - out
     - comparator word to the logic: the detector's reading above -14, -6, -1.25, +1.25 and
       +6 dB of the target (-1.45 and +1.45 dB while WIDE is high)
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - clk
     - in
     - 16 MHz clock of the logic, the ADC clock
   * - r[1:0]
     - out
     - RF step to the front end: 0, 1, 2 give -2, 14, 30 dB
   * - lock
     - out
     - high after two windows in a row in the hold band; where the band falls between two codes
       it can rise on two settling windows and fall once before the final code (Known limits)
   * - wide
     - out
     - to WIDE: high from the first window in the hold band that is the third or later since a
       move, low at every move

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - IF
     - 2 MHz (low-IF IEEE 802.15.4); at code 35 the lower -3 dB edge lies between 117 kHz
       (ss_cold) and 315 kHz (ff_hot), the upper between 7.7 MHz (ss_cold) and 12.9 MHz (ff_hot)
   * - clock
     - 16 MHz
   * - input at the antenna, through the bench's RF front end
     - -97 to -3 dBm for the sign-off rows; the model's sweep runs from -105 to +5 dBm

The corners of the sign-off are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C)
and ff_hot (1.32 V, 85 C), with the kit's typical, best-case and worst-case passives as
``signoff/gieva.limits.toml`` sets them.

Results
-------

Every figure below comes from ``signoff run signoff/gieva.toml`` made by ``.ci/run`` on a clean
clone of commit 1572c09, which ended SIGNOFF PASS. gieva_coarse is extracted from its layout in
all four places and every other leaf is its transistor schematic; the model row compares the model
with that same netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Row
   * - gain range over 40 codes (dB)
     - 69.23
     - 70.21
     - 66.09
     - 69.83
     - at least 66 (70 stretch)
   * - largest deviation from the fitted line (dB)
     - 0.13
     - 0.28
     - 0.34
     - 0.18
     - at most 1
   * - -3 dB bandwidth at maximum gain (MHz)
     - 9.9
     - 7.6
     - 8.2
     - 12.7
     - at least 4
   * - worst THD at 400 mVpp out (dBc)
     - -49.2
     - -47.9
     - -45.8
     - -43.9
     - below -40
   * - locked level against 400 mVpp, six inputs (dB)
     - -1.01 to +0.68
     - -1.57 to +0.88
     - -1.06 to +0.76
     - -1.26 to +0.31
     - within ±2
   * - enable to within 1 dB of final, six inputs (us)
     - 4.0 to 9.5
     - 3.0 to 9.0
     - 2.5 to 9.0
     - 5.0 to 8.5
     - at most 16
   * - fine stage loop phase margin, worst code (deg)
     - 67.6
     - 68.1
     - 70.0
     - 65.8
     - at least 50
   * - fine stage common-mode margin, worst code (deg)
     - 71.7
     - 72.4
     - 72.3
     - 70.6
     - at least 50
   * - common-mode buffer margin (deg)
     - 84.7
     - 85.4
     - 88.3
     - 85.3
     - at least 50
   * - start-up to within 2% (us)
     - 1.52
     - 1.52
     - 1.52
     - 1.52
     - at most 2
   * - bias outputs alone to within 2%, worst event (us)
     - 0.23
     - 0.27
     - 0.26
     - 0.20
     -
   * - VCM alone to within 2%, worst event (us)
     - 0.06
     - 1.13
     - 1.52
     - 0.37
     -
   * - input noise at 2 MHz, estimated from .noise (nV/rtHz)
     - 20.0
     - 17.6
     - 23.5
     - 22.2
     - 15 (stretch)
   * - model gain against the transistors, worst code (dB)
     - 0.11
     - 0.09
     - 0.13
     - 0.12
     - at most 0.5

Supply power at maximum gain is 0.92 mW at tt (row: at most 1.2 mW), and the power-down current
0.60 uA at ff_hot (row: at most 2 uA). Under mismatch at tt (10 samples of gain, 6 of THD and 6 of
the agc run at -97 dBm) the worst line deviation is 0.22 dB, the worst THD -48.5 dBc and the
locked levels lie within -1.92 and +0.37 dB, the lowest sample 0.08 dB from the row because its
detector reads about 1 dB high under mismatch. At ss_cold, -59.5 dBm, where the hold band falls
between codes 13 and 14, the output is within 1 dB of final 5.5 us after enable. The gain range misses the 70 dB stretch row at tt, ss_hot and ff_hot, and
the noise misses its stretch row at every corner; both are printed by every sign-off. The start-up
events are a 1 us and a 100 us supply ramp with PD low and a PD pulse after each. The rows for the
bias outputs and VCM alone are printed by the same start-up runs of the clean-clone CI of 8837e2f,
on the same bias and buffer; every other row of the table is from the CI of 1572c09.

The mixer sees a differential input impedance at 2 MHz of 401 kohm in parallel with 99 fF at tt
and maximum gain (49 fF at code 0), and 266 to 576 kohm with 92 to 112 fF over the four corners
(``benches/blocks/input_z.sp``, schematic, commit 0ed9f51; the drawn first stage adds about 32 fF,
worked out by hand from its extracted netlist). During a re-zero (FAST high) it falls to 30 to
113 kohm with 3.5 to 4.9 pF, and in power-down it is 261 to 574 kohm with 41 to 61 fF.

Model and logic
---------------

``model/gieva_model.sv`` is a real-number model of the channel with the same ports and codes as
gieva_core, for the chip's simulations. Each coarse stage and the fine stage is a coupling
high-pass, a gain, a low-pass and a soft limit; FAST re-zeroes the coupling networks
to their inputs; the detector's hold charges toward each side's crest through its own coupling network
and droops; the comparators trip on the mean of the two holds against the ladder's taps, with the
two hold taps where WIDE puts them. Its
defaults are the typical corner's. The model bench (``scripts/model.tcl``) runs the coarse chain,
the fine stage and the detector with its ladder as blocks at each corner, sets the model's
parameters from them, and holds the model's gain at every code against the channel's transistors
at the same corner.

The search logic passes its self-checking bench around the model (``benches/logic``, 4960 checks,
no failure), its reset test in Icarus (no unknown output after reset or after PD), and the kit's
stock OpenROAD flow (``flow/``, ``scripts/flow.tcl``): 455 cells after clock-tree synthesis, routed with no routing, DRC or
antenna violation, and a worst slack of 4.711 ns for setup and 0.125 ns for hold over the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. The DRC count leaves
out the deck's density rules, which a bare block cannot meet without fill, and the corners use
the flow platform's Liberty (revision 0.1.3; the kit under ``PDK_ROOT`` carries 0.1.4).

Main curves
-----------

The plots are drawn by ``make plots`` (``scripts/plots.tcl``) from the runs of the sign-off of
commit 540389d, whose gain, response and THD are those of the sign-off named above, and from the
model's dynamic-range sweep on commit 830fcdf. The lock plot predates the detector, comparator and
search changes of 0cfccbf and was not drawn again (the sign-off's tt run at -44.75 dBm now settles
at 7.0 us at -1.01 dB); the dynamic-range sweep was not run again either (``make dynamic-range``,
``doc/dynamic_range.rst``). The model's curves are the model's; every other curve is of the
transistors with gieva_coarse extracted.

.. image:: plot_gain.png

Gain at 2 MHz against code at the four corners (transistors, gieva_coarse extracted).

.. image:: plot_response.png

Frequency response at code 35.

.. image:: plot_thd.png

THD at 400 mVpp differential output against code.

.. image:: plot_lock.png

A lock at tt, -44.75 dBm at the antenna: the output and the code from enable.

.. image:: plot_dynamic_range.png

The model's dynamic-range sweep: locked level and code against the antenna level at the four
corners.

.. image:: gieva_coarse_layout.png

The layout of gieva_coarse (``make picture``).

.. image:: gieva_coarse_schematic.svg

The schematic of gieva_coarse as exported by xschem (``make schematic``).

Changes from the 1.8 V design
-----------------------------

The architecture follows "A fully integrated feedback AGC loop for ZigBee (IEEE 802.15.4) RF
transceiver applications" (Li et al., 2014), Section 2, whose channel ran from 1.8 V in 0.18 um
CMOS. Three things changed at 1.2 V.

Headroom. A resistively loaded pair of 14 dB drops about 0.67 V on its loads, which leaves no room
for the pair and its tail at 1.08 V. The PMOS loads now carry the whole pair current, with RL
between the drains and its midpoint on the PMOS gates, so RL sets the differential gain and
carries no DC current.

Bias of the AC-coupled inputs. The coupled gates cannot sit at VREF at 1.2 V. They return through
Rp to VCM, which a unity-gain buffer copies from a replica of the pair, so VCM follows the pair's
Vgs over corners (0.57 V at ss_cold, 0.65 V at ff_hot).

Wake-up of the coupling network. The coupling networks (10 pF into 160 kohm in a coarse stage, 2 pF
into 1 Mohm in the fine stage) settle in microseconds. FAST shorts every Rp for the first 1.5 us
after enable and for 8 clocks after every change of S or R. Each re-zero leaves every coupling
capacitor at the tone's value as FAST falls, and the windows after it can misread while that
step decays (up to 2.6 dB high). The search logic reads a high first window after a re-zero
again and lets none of the first two windows after a move end a history of reversals, so such
windows cannot make it hunt between two codes. The first coupling
capacitor takes the mixer's DC offset along at each re-zero, so an offset of up to 10 mV does not
move the locked level.

Known limits
------------

Open items stand in ``signoff/pending``, among them: a few agc runs outside the sign-off's levels
stop on a simulator error ('timestep too small', 1 of 160 runs of ``make sweep``, at ff_hot); a reversal guard armed where the band falls between two
codes can hold the lower code while the input drifts or steps down (review rows R6 and W3); LOCK can rise on two
settling windows and fall once where the band falls between two codes (W4); a weak packet
after a strong one across the whole range, without power-down, takes up to 14.7 us to its final
code on an ideal channel (W5). The hold comparators' 0.2 dB of hysteresis holds a code that reads
on a trip while the window-to-window spread of the reading stays within about ±0.1 dB (about
±0.05 dB in the transistor runs), and a level that drifts after lock can stand 0.2 dB outside
the hold band before the code follows (X3, X4). The model's sweep holds
up to 15 levels at ss_hot 0.01 to 0.16 dB below the band, where a 13 dB coarse stage meets seven
fine steps (``doc/dynamic_range.rst``).
