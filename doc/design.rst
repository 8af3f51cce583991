Design of the gieva channel
===========================

gieva amplifies the IF of one receiver channel (I or Q) from the mixer to the ADC and sets its own
gain. Four coarse sub-stages give 14 or 0 dB each and a fine stage adds 0 to 14 dB in 2 dB steps,
so the code index k = 7n + T (n stages at 14 dB, fine word T) covers 0 to 70 dB over 40 codes. A
peak detector and five comparators tell the search logic where the output sits against 400 mVpp
differential, and the logic moves k and the RF gain R toward that target once every 16 clocks.
The architecture is that of "A fully integrated feedback AGC loop for ZigBee (IEEE 802.15.4) RF
transceiver applications" (Li et al., 2014), Section 2. That design ran from 1.8 V in 0.18 um CMOS,
and three things had to change for 1.2 V sg13_lv devices.

What changed at 1.2 V
---------------------

Headroom. A resistively loaded pair of 14 dB with gm·Rf near 1 drops about 0.67 V on its loads,
and more when hot, which leaves no room for the pair and its tail at 1.08 V. In gieva the PMOS
loads carry the whole pair current. RL is placed between the two drains, and its midpoint drives
the PMOS gates, so for a differential signal the PMOS devices are current sources and RL sets the
gain, while for the common mode they are diodes that hold the drains at VDD - |Vgs,p| with no loop
to stabilise. RL then carries no DC current at all.

Bias of the AC-coupled inputs. The coupled gates cannot sit at VREF. They return through Rp to VCM,
which the unity-gain buffer (gieva_cmbuf) copies from a replica in gieva_bias: one pair device at
the pair's current density on a resistor that stands for the tail's Vdsat plus 0.1 V of margin.
VCM therefore follows the pair's Vgs over corners (0.57 V at ss_cold, 0.65 V at ff_hot).

Wake-up of the coupling network. Each coarse stage couples through 10 pF into about 160 kohm, and
the fine stage through 2 pF into 1 Mohm, so the coupling settles far too slowly on its own. While
FAST is high (the first 1.5 us after enable) long-channel PMOS switches short every Rp in the coarse
stages, NMOS switches do the same in the fine stage and in the detector. The logic raises FAST
again for 8 clocks after every change of S or R, because the stage that switches steps its own
amplified offset, and that step would otherwise reach the detector as an overload.

A coupled gate keeps whatever its capacitor holds at the release, and while FAST is high the
input side of each capacitor still follows the tone, so each re-zero leaves a share of the tone's
instantaneous value as an offset that decays with Rp·C (1.6 us) through the next window. In the
first landing that made the loop lock 2 to 4 dB low at the slow corners, and an input mute (a
transmission gate across INP and INN while FAST was high) was added. The detector now trips on
the mean of two holds, one a side, which takes out most of a differential offset that decays
between them, but not all of it: for a few windows after a re-zero the reading can still sit up
to 0.55 dB from the settled one (``doc/sweep_fine.rst``, ss_cold), so the search logic lets no
window among the first two after a move end a history of reversals (Search logic below). The mute
had a worse fault of its own: it shorted the mixer's DC offset too, which came back as a step at
every release, and at 44 to 64 dB of channel gain a 2 mV offset overloaded the
chain for microseconds after each move, so the loop never locked at -97 dBm. Without the mute the
first coupling capacitor re-zeroes to the input's DC level, offset included, and offsets of 2 to
10 mV leave the locked level where it is with none (``doc/agc_corners.rst``).

Signal path
-----------

A coarse stage (gieva_coarse) is an NMOS pair of 40/0.5 um with two 50 uA tails and the
degeneration between the two sources, so no DC current flows in it and switching moves no DC level.
With S high an NMOS switch at the source nodes (0.2 to 0.4 V, where it has full gate drive) shorts
Rb and the degeneration is Rf alone (14 dB). With S low it is Rf + Rb and the stage gives 0 dB.
Every stage stays biased at every code, so the next stage always sees the same source. S fills
from the output side, so at most two stages carry the full output swing at 14 dB. The tails are
mirrored from a constant-gm reference whose resistor is the same rppd as Rf and RL.

The fine stage (gieva_fine) couples its input into body-tied PMOS followers, which drive a resistor
string from each follower to the opposite OTA output. A PMOS tree decoded from T picks one tap of
each string and connects it to the OTA input, so the selecting switches carry no current and their
resistance does not enter the gain. The OTA (gieva_ota) is a two-stage Miller amplifier with an NMOS
input pair, a nulling resistor and common-mode feedback to VREF.

Noise
-----

Nearly all of the input noise at maximum gain comes from the first coarse stage, and most of that
from its PMOS loads, whose noise current refers to the input through Rf + 1/gm. The noise bench
prints each group's share of the output noise power at 2 MHz (``signoff sim signoff/gieva.toml
noise``, the first stage extracted and every other leaf schematic, commit 0ed9f51 and the noise
bench after it):

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - first stage, PMOS loads
     - 59.9%
     - 59.6%
     - 60.0%
     - 59.4%
   * - first stage, Rf
     - 11.3%
     - 12.3%
     - 11.1%
     - 10.1%
   * - first stage, tails
     - 9.5%
     - 8.0%
     - 8.4%
     - 9.6%
   * - first stage, pair
     - 8.3%
     - 9.6%
     - 8.8%
     - 7.4%
   * - first stage, Rp, RL and the rest
     - 6.7%
     - 6.2%
     - 6.4%
     - 8.7%
   * - second coarse stage
     - 4.2%
     - 4.1%
     - 5.1%
     - 4.6%
   * - the rest of the channel
     - 0.2%
     - 0.2%
     - 0.3%
     - 0.2%
   * - input noise (nV/rtHz)
     - 20.0
     - 17.6
     - 23.5
     - 22.2

The groups are picked by the nets that each device touches, so the extracted stage, whose fingers
and resistor segments are devices of their own, splits the same way as its schematic, and the
bench fails if a group matches nothing or the shares miss 100% by more than 1%.

Level detection
---------------

The detector (gieva_peak) takes OUTP and OUTN through a 10 kohm and 1 pF low-pass (16 MHz) and
then through 1 pF each into nodes biased at VM, a tap of the ladder at 0.25 V, so the output's DC
offset never reaches it. On each side a small OTA drives an NMOS charger onto a 0.5 pF hold node,
so PKP and PKN hold the peaks of the two sides above VM. The comparators trip on the mean of PKP
and PKN, which takes out most of a differential offset that is still decaying in the coupling
networks after a re-zero. PKRST returns both nodes to VM for one clock at the start of each window.

The OTA's input pairs sit in wells tied to VDD. Their tail follows the lower input, so it falls
by up to 0.2 V whenever the tone swings below the hold. With the wells on the tail, the hold-side
device's gate-to-well capacitance would pull the hold down by about 10 mV between crests, and a
window's reading would depend on where in the tone the logic samples it.

What the comparators see is the detector's reading, not the peak, so the taps must sit at the
reading of each level, and that reading must not move over corners. Two things moved it in the
first detector, and together they made the loop lock up to 2.1 dB low at ff_hot between the grid
levels. The ADC's sampling switch pulls a spike of up to 20 mV out of the fine stage at each clock
edge, and a fast detector at ff_hot held those spikes. The filter takes them off. The larger part
was the OTA. The hold stops rising where the OTA output falls to the charger's threshold, and that
threshold moves by about 0.5 V between ss_cold and ff_hot (body effect and temperature), so with
the short, low-gain OTA the hold settled about 5 mV below the peak at ss_cold and 4 mV above it at
ff_hot, where the 4/1 um charger still conducted a few mV below the peak. The OTA now has a 8/1 um
pair and a 2/2 um mirror, and the charger is 1/2 um, so it is off a few mV below the peak at every
corner.

The ladder (gieva_ladder) runs from VREF to VSS (70 kohm of rppd, opened in power-down). What
counts is where each comparator reads high at the instant the logic samples it, 11 clocks after
PKRST falls, and not its static trip point: after every PKRST each comparator climbs back from its
low state on the few millivolts by which the hold clears its tap, so it trips later than the static
figure says. ``benches/blocks/tap_sampled.sp`` steps the tone by 0.1 dB a window, with the fine
stage driving the ADC load and PKRST pulsed as the logic pulses it, and reads the comparators at
that instant. The hold taps sit in the middle of that level's spread over the four corners, and
the table gives the level at which each comparator first reads high against its own, worst
corner, as the mean of the last window read low and the first read high, so within ±0.05 dB
(``signoff sim benches/blocks/blocks.toml tap_sampled`` at tt, ss_cold, ss_hot and ff_hot on the
circuits of commit a84c25c, schematic). The -6 and -14 dB taps only choose between one code and
three codes up and between three codes and a coarse step, and their error is larger, which costs
at most a window in the search. The static trip points above VM in the table are those of
``detector_level`` at tt on the same circuits, where the reading 13 clocks after PKRST on a settled
tone is 0.85 to 0.90 of the output's fundamental over the four corners. In the channel the
reading can stand about 0.4 dB higher than in that bench, where a steady differential offset
is left at the holds (at tt, -79.1 dBm, code 22 reads 78 mV with the output at -1.70 dB, in
``make sweep`` on commit e9c1ee6), so the locked levels lean low (``doc/agc_corners.rst``).

.. list-table::
   :header-rows: 1

   * - Comparator
     - Level
     - Static trip point above VM, tt
     - Reads high at the sampling instant, worst corner
   * - CMP5
     - +6 dB
     - 176.7 mV
     - -0.19 dB, ss_hot
   * - CMP4
     - +1.25 dB
     - 100.3 mV
     - +0.05 dB, tt
   * - CMP3
     - -1.25 dB
     - 74.4 mV
     - +0.16 dB, ss_cold and tt
   * - CMP2
     - -6 dB
     - 42.0 mV
     - +0.71 dB, ss_cold
   * - CMP1
     - -14 dB
     - 15.3 mV
     - +1.77 dB, ss_cold

The hold comparators have hysteresis. While the logic's WIDE output is high, CMP4 and CMP3 take
taps 0.2 dB further out, 232 and 168 ohm along the string, through NMOS switches of about 5 kohm
at ss_cold. A comparator with under a millivolt of overdrive is still undecided where the logic
samples it, and on a fixed band a code that reads on a trip is moved by the first two high reads
in a row, however late they come. At ss_hot, -58.10 dBm, code 14 read 100.6 to 101.5 mV from
window to window against CMP4's trip at about 101.2 mV, and two high reads at 18 and 19 us moved
the locked code. WIDE rises on the first window in the band that is the third or later since a
move, and falls at every move. The search and the choice of every code are therefore made on the
±1.25 dB taps and on settled windows, and once a settled window has read the code in the band,
it moves only when its level reads 0.2 dB beyond that band twice in a row. LOCK alone would not
do, because it can rise on the two settling windows after a move (review rows W4 and X1). At the
sampling instant the widened taps read high 0.15 to 0.25 dB outside the ±1.25 dB levels, CMP3 at
-1.49 to -1.29 dB and CMP4 at +1.40 to +1.50 dB over the four corners (``signoff sim
benches/blocks/blocks.toml tap_sampled --at wide_taps=1`` at tt, ss_cold, ss_hot and ff_hot on
commit 78b9fd9, 0.1 dB windows, schematic). The locked level under a steady input still lies
within the ±1.25 dB band, and a level that drifts after lock can stand 0.2 dB further out before
the code moves.

Each comparator (gieva_comp) is two PMOS-input pairs, one for each hold against the tap, summed
into an NMOS mirror, then a second gain stage and an inverter. It is not clocked, and the logic
synchronises its output. Its random offset sets how far the locked level can sit outside the hold
band, so the mirror is 2/8 um: at 2 uA its gm is low against the pairs' and its area large, and
from the kit's mismatch parameters the comparator's offset at its input works out to about 1.2 mV
(1.1 mV of it from the 4/1 um pairs) against about 2.9 mV with a 2/1 um mirror. The six mismatch
samples of the CI of 1572c09 at tt, -97 dBm lock within -1.92 and +0.37 dB, the lowest as its
detector reads about 1 dB high and the locked levels lean low (``doc/agc_corners.rst``). The
second stage's device has the mirror's W/L at a sixteenth of its area (0.5/2 um), because the
mirror's output falls to ground at every PKRST and climbs back to the trip point on the pairs'
gm times the overdrive. A hold 3 mV above the tap turns the comparator over in 60 to 91 ns, where
a 2/8 um device on that node would take 190 to 266 ns, and the static trip moves
by 0.1 to 0.9 mV, which the taps absorb (``signoff sim benches/blocks/blocks.toml comp_delay`` at
the four corners, schematic).

Search logic
------------

``rtl/gieva_search.sv`` holds the move table, the reversal rule and the rule that a locked loop
moves only after two windows outside the hold band, which WIDE moves 0.2 dB out on each side
once a settled window has read the code in the band. A one-code rise that undoes a one-code fall
is taken once, to read that code again. If it reads high a second time the band falls between the
two codes and the lower one is held. A fall read in a settled window, the third after a move or
later, holds the lower code at once. Two windows in a row in the band end that history, so a
locked code whose level later falls below the band can rise again, but only two that both come
after the first two windows since the last move. Windows that read while the output settles can
read in the band, and two of them would otherwise clear the history at every visit and let the
search alternate between two codes for ever (``doc/design_review.rst``, R4 to R6 and W1 to W5).
An overload is acted on as soon as the synchroniser holds a reading taken after PKRST, without
waiting for the end of the window. A reading below -14 dB
raises R first while R is below 2, because a 16 dB RF step from there lands below +2 dB and cannot
overload the channel. Only then does the coarse code climb 14 dB a window. A weak packet that
follows a strong one without power-down is reached in R, R and four coarse moves, and relocks in
11.65 us in the search bench, where climbing the code first took 13.07 us. Any other up move due
at k = 35 raises R while R is below 2. A high reading in the first window after a re-zero that
raised the gain moves nothing and the next window decides, because the decaying step that each re-zero leaves in the
couplings can read as 2 dB or more of extra level (review row N1). Across -105 to -1 dBm in
0.25 dB steps the logic locks within 12.6 us of enable on an ideal channel (Icarus bench
``tests/logic/search_sweep_tb.sv`` in ``make test``), the worst case at -7.75 dBm.

Layout of gieva_coarse
----------------------

The stage is drawn by ``layout/gieva_coarse.tcl`` from the kit's Magic device generators, in two
rows on either side of a channel of Metal3 tracks. The top row holds the coupling network: the two
10 pF capacitors at the ends (each a 3 x 3 array of MIM units), the Rp pair in between as six
rhigh segments in the order dummy, GP, GN, GN, GP, dummy, and the two FAST switches. The bottom
row holds the RL pair in the same common-centroid order, the loads and the pair interdigitated
ABBA (the pair with a dummy finger at each end), the Rf pair in common centroid with Rb split into
halves on either side of it, and the tails ABBA. Every device keeps its own guard ring.

The coupled gates are the most sensitive nets of the channel, because a few microvolts there
reach the output at full gain. Their upper tracks GP_T and GN_T run the same length, each between
two supply tracks. In the first drawing GN_T ran beside VDD_T and GP_T beside neither, so GN had
10 fF more to VDD. Each FAST release then left a differential step of 12 uV at the first stage's
output, and at ss_cold the detector's coupled node took 4 us to settle after the supply ramp. The
extracted capacitances of GP and GN now differ by 0.03 fF in total (100.26 and 100.23 fF), and the
start-up row gives 1.52 us at every corner (``signoff sim signoff/gieva.toml startup``, extracted
stage).

