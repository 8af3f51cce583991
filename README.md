# gieva

gieva is the variable-gain baseband channel of a low-IF IEEE 802.15.4 receiver on IHP SG13G2, built
from the 1.2 V sg13_lv devices alone. Four coarse sub-stages of 14 or 0 dB and a fine stage of 0 to
14 dB in 2 dB steps give 0 to 70 dB of channel gain, and a feedback digital AGC sets that gain and
the RF front end's gain (30, 14 or -2 dB) within 16 us of enable, so the radio can sleep between
packets. The technique follows "A fully integrated feedback AGC loop for ZigBee (IEEE 802.15.4) RF
transceiver applications" (Li et al., Microelectronics Journal, 2014), Section 2, moved from 1.8 V
0.18 um CMOS to 1.2 V. The changes that move needed are described in [doc/design.rst](doc/design.rst),
and the datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
            S[1]      S[2]      S[3]      S[4]        T[2:0]
INP/INN ──▶[coarse]─▶[coarse]─▶[coarse]─▶[coarse]─▶[fine]──┬──▶ OUTP/OUTN ──▶ ADC
            each AC-coupled, Rp to VCM, 14 or 0 dB           │
bias ─▶ replica level ─▶[cmbuf]─▶ VCM                        └──▶[peak]──▶[comparators x5]
PD ──▶[bias]──▶ bias currents, PDB, FASTB                   PKRST ▲      ▲ ladder taps off VREF
CLK, PD ──▶ search logic ◀── CMP[5:1]  ──▶ S[4:1] T[2:0] R[1:0] PKRST FAST LOCK WIDE
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | IF from the mixer, AC-coupled inside |
| VREF | input | 0.70 V reference: output common mode and detector thresholds |
| OUTP, OUTN | output | to the ADC, common mode at VREF, 400 mVpp differential when locked |
| CLK | input | 16 MHz, search logic only |
| PD | input | high in power-down; its falling edge is the enable |
| S[4:1] | output | coarse word, filled from the output side (0000, 1000, 1100, 1110, 1111) |
| T[2:0] | output | fine word, 0 to 7 for 0 to 14 dB |
| R[1:0] | output | RF gain: 2 for 30 dB, 1 for 14 dB, 0 for -2 dB |
| LOCK | output | high while the search holds its code |

The analog top is `gieva_core` (`spice/gieva_core.spice`), and the search logic `gieva_search`
(`rtl/gieva_search.sv`) sits beside it.

## Results

Every figure below comes from one `signoff run signoff/gieva.toml` over the four corners of
`signoff/gieva.limits.toml` (tt; ss at 1.08 V, -40 C and 85 C; ff at 1.32 V, 85 C), made by
`.ci/run` on a clean clone of commit 1572c09. gieva_coarse is the netlist extracted from its
layout in all four places; every other leaf is its transistor schematic. The run writes the whole
table to `build/signoff/gieva/spec/table.md`. Every binding row is met; the two stretch rows (70 dB
of range, 15 nV/rtHz) are missed and printed. Open items (later work, open review faults and a
simulator stop outside the sign-off's levels) are listed in `signoff/pending`.

| Figure | Bench | tt | Worst corner | Row |
|---|---|---|---|---|
| gain range over 40 codes | gain | 69.23 dB | 66.09 dB, ss_hot | at least 66 dB |
| largest deviation from the fitted line | gain | 0.13 dB | 0.34 dB, ss_hot | at most 1 dB |
| -3 dB bandwidth at maximum gain | bw | 9.9 MHz | 7.6 MHz, ss_cold | at least 4 MHz |
| worst THD at 400 mVpp out, 40 codes | thd | -49.2 dBc | -43.9 dBc, ff_hot | below -40 dBc |
| locked level against 400 mVpp, six input levels | agc | -1.01 to +0.68 dB | -1.57 dB, ss_cold, -97 dBm | within ±2 dB |
| lock time, six input levels | agc | 9.5 us | 9.5 us, tt, -3 dBm | at most 16 us |
| lock time where the hold band falls between codes 13 and 14 | agc | | 5.5 us, ss_cold, -59.5 dBm | at most 16 us (ss_cold) |
| supply power at maximum gain | power | 0.92 mW | | at most 1.2 mW (tt) |
| power-down current, supply and VREF | pd | | 0.60 uA, ff_hot | at most 2 uA (ff_hot) |
| fine stage loop phase margin, worst code | loop_fine | 67.6° | 65.8°, ff_hot | at least 50° |
| fine stage common-mode margin, worst code | loop_fine | 71.7° | 70.6°, ff_hot | at least 50° |
| common-mode buffer margin | loop_buf | 84.7° | 84.7°, tt | at least 50° |
| bias, VCM and coupled nodes within 2% | startup | 1.52 us | 1.52 us, every corner | at most 2 us |
| input noise at 2 MHz, estimated from .noise | noise | 20.0 nV/rtHz | 23.5 nV/rtHz, ss_hot | 15 nV/rtHz (stretch) |
| model gain against the transistors, worst code | model | 0.11 dB | 0.13 dB, ss_hot | at most 0.5 dB |
| logic bench around the model: failed checks of 4960 | logic | 0 | | 0 |
| reset test: unknown outputs | reset | 0 | | 0 |
| OpenROAD flow: violations; worst setup and hold slack, 5% derate | flow | 0; 4.711 ns; 0.125 ns | slow and fast Liberty | 0; at least 0 ns |

The mismatch rows at tt (10 samples of gain, 6 of THD and 6 of the agc run at -97 dBm) are met,
with locked levels from -1.92 to +0.37 dB and a worst THD of -48.5 dBc. The lowest sample is only
0.08 dB from the row: its detector reads the output about 1 dB high under mismatch (holds of 69
and 88 mV at code 31), and the locked levels lean low (below). The ladder's new devices changed
the order of the mismatch draws, so these six samples are not those of earlier runs. The search logic's
scenario bench, strong-then-weak relock among them, has no failed check. gieva_coarse alone passes
DRC, LVS and its 20 MHz bandwidth row (`signoff run signoff/gieva_coarse.toml`, SIGNOFF PASS). The
whole `.ci/run` took 735 s on 8 cores and 71.7 CPU-minutes, longest single run 113 s (the
search bench); a second clean clone of the same circuits (commit 049d7d1) took 951 s and 99.4
CPU-minutes, longest run 141 s (thd, a tt mismatch sample), and the last, of commit 82d0f3b,
895 s and 89.0 CPU-minutes, both with the same figures, so the 100-minute budget holds with a
margin of 0.6 to 28 minutes from run to run. All three ended SIGNOFF PASS for both configurations with exit 0
([doc/run_times.rst](doc/run_times.rst)). The input-level sweep on the same circuits and logic is
in [doc/sweep.rst](doc/sweep.rst) (commit 78b9fd9): 159 of 160 runs at the four corners and at ff, -40 C, 1.32 V
locked within ±2 dB (-1.67 to +1.24 dB) and 12.0 us, and 1 at ff_hot, -38.8 dBm stopped on a
simulator error that is still open. The locked levels sit about 0.4 dB lower than on earlier trees, because
in the channel the detector's reading stands higher than the tap bench shows
([doc/agc_corners.rst](doc/agc_corners.rst)). The fine sweep of `make sweep-fine` ([doc/sweep_fine.rst](doc/sweep_fine.rst), commit 78b9fd9),
in 0.05 dB steps over 2 dB at each corner where the hold band falls between codes 13 and 14, has
no hunt and no late move: 164 of 164 runs locked within ±2 dB (-1.10 to +1.30 dB) and settled
within 11.5 us. A code whose reading sits on a hold comparator's trip is held by the comparators'
0.2 dB of hysteresis, which the logic's WIDE output switches in once a settled window has read
the code in the band. At the instant the search logic samples them, the two hold comparators
read high within 0.16 dB of their levels at every corner (`benches/blocks/tap_sampled.sp`,
schematic, circuits of a84c25c, [doc/design.rst](doc/design.rst)). The model's dynamic-range
sweep from -105 to +5 dBm is in [doc/dynamic_range.rst](doc/dynamic_range.rst), and the datasheet in
[doc/datasheet.rst](doc/datasheet.rst).

## Use

The project needs these tools on the path: signoff, xschem, ngspice 45 with d_cosim, Verilator,
Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys, Tcl 8.6 and make, the IHP SG13G2 kit
under `PDK_ROOT` and OpenROAD-flow-scripts under `FLOW_HOME`; `make plots` also needs gnuplot. `signoff` is the
project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off:
`SIGNOFF OPEN` means that every failing item is on the pending list.

Run the main job, the whole channel locking its gain with the search logic at the typical corner:

    make && signoff sim signoff/gieva.toml agc --corner tt --samples 0 --at pin_dbm=-97

Run the tests (measurement scripts and the logic's Icarus benches):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make` | netlists of the leaves, the search logic for d_cosim, and the layout of gieva_coarse |
| `make layout` | gieva_coarse from `layout/gieva_coarse.tcl` into `build/layout` |
| `make picture` | the layout again, and its picture `doc/gieva_coarse_layout.png` |
| `make nodeset` | the static benches' node hints from the channel's operating point at ss_cold; run it after any schematic change |
| `make sim BENCH=agc CORNER=ss_cold` | one bench at one corner while designing (default gain at tt) |
| `make sweep` | the agc bench at the four corners and at ff, -40 C, 1.32 V over 32 input levels off the function rows' grid, table in `doc/sweep.rst` (about 230 CPU-minutes) |
| `make dynamic-range` | the model bench at the four corners, then the model with each corner's parameters, the RF front end and the search logic from -105 to +5 dBm in 0.25 dB steps, table in `doc/dynamic_range.rst` |
| `make plots` | the datasheet's plots in `doc/` from the last sign-off in `build/signoff/gieva` and the last dynamic-range sweep (needs gnuplot) |
| `make schematic` | gieva_coarse's schematic as xschem exports it, `doc/gieva_coarse_schematic.svg` |

`.ci/run` builds everything from source, runs `make test`, then `signoff run` on every
configuration in `signoff/`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | parents, with no devices of their own |
| `rtl/` | search logic and its d_cosim wrapper |
| `model/` | real-number model of the channel and its two Icarus benches (gain at every code, dynamic-range sweep) |
| `benches/` | signoff's decks; `benches/blocks/` holds the block benches, `benches/model/` the model bench's block runs |
| `scripts/` | measurements in Tcl, tested by `tests/` |
| `signoff/` | configuration, the locked limits and the pending list |
| `layout/` | the Magic Tcl of gieva_coarse and the script that finishes its GDS and draws it |
| `doc/` | datasheet, design notes, review table, failures, crossings, the loop at the corners, the sweeps, run times |
