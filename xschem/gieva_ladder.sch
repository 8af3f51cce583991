v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold ladder off VREF: detector bias VM and the five taps above it} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -820 0 0 {name=p1 lab=VREF}
C {opin.sym} -400 -800 0 0 {name=p2 lab=VM}
C {opin.sym} -400 -780 0 0 {name=p3 lab=TH1}
C {opin.sym} -400 -760 0 0 {name=p4 lab=TH2}
C {opin.sym} -400 -740 0 0 {name=p5 lab=TH3}
C {opin.sym} -400 -720 0 0 {name=p6 lab=TH4}
C {opin.sym} -400 -700 0 0 {name=p7 lab=TH5}
C {ipin.sym} -400 -680 0 0 {name=p10 lab=WIDE}
C {ipin.sym} -400 -660 0 0 {name=p8 lab=PDB}
C {iopin.sym} -400 -640 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -620 0 0 {name=p9 lab=VSS}
T {70 kohm in all, 10 uA from VREF. While WIDE is high the hold taps TH4 and TH3 move 0.2 dB out, so a held code whose reading sits on a trip point is not moved by the comparator's indecision. Each tap sits at VM plus the detector's reading of its level's per-side peak against 100 mV, with the ADC load in place (benches/blocks/detector_level.sp). The hold taps sit in the middle of the spread, over the four corners, of the level at which each comparator reads high where the logic samples it (benches/blocks/tap_sampled.sp)} -200 -900 0 0 0.2 0.2 {}
T {27.4k: TH5 at VM + 176.0 mV, +6 dB} 20 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R7 w=1e-6 l=105.53e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 0 -770 0 0 {name=l2 lab=TH5}
T {7.38k: TH4W, +1.45 dB} 20 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=R6 w=1e-6 l=28.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 0 {name=l3 lab=TH5}
C {lab_pin.sym} 0 -670 0 0 {name=l4 lab=TH4W}
T {232 ohm, 0.2 dB: TH4N at +99.5 mV, +1.25 dB} 20 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -650 0 0 {name=R8 w=2e-6 l=1.53e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -680 0 0 {name=l21 lab=TH4W}
C {lab_pin.sym} 0 -620 0 0 {name=l22 lab=TH4N}
T {2.55k: TH3N at +73.6 mV, -1.25 dB} 20 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R5 w=1e-6 l=9.80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l5 lab=TH4N}
C {lab_pin.sym} 0 -570 0 0 {name=l6 lab=TH3N}
T {168 ohm, 0.2 dB: TH3W, -1.45 dB} 20 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -550 0 0 {name=R9 w=2e-6 l=1.035e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -580 0 0 {name=l23 lab=TH3N}
C {lab_pin.sym} 0 -520 0 0 {name=l24 lab=TH3W}
T {3.07k: TH2 at +41.1 mV, -6 dB} 20 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R4 w=1e-6 l=11.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 0 {name=l7 lab=TH3W}
C {lab_pin.sym} 0 -470 0 0 {name=l8 lab=TH2}
T {2.62k: TH1 at +14.4 mV, -14 dB} 20 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R3 w=1e-6 l=10.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l9 lab=TH2}
C {lab_pin.sym} 0 -370 0 0 {name=l10 lab=TH1}
T {1.47k} 20 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R2 w=1e-6 l=5.42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l11 lab=TH1}
C {lab_pin.sym} 0 -270 0 0 {name=l12 lab=VM}
T {25.0k: VM at 0.25 V} 20 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1e-6 l=96.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l13 lab=VM}
C {lab_pin.sym} 0 -170 0 0 {name=l14 lab=FOOT}
T {footer opens the ladder in PD; about 100 ohm on, 0.4% of R1} 40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l15 lab=FOOT}
C {lab_pin.sym} -20 -100 0 0 {name=l16 lab=PDB}
C {lab_pin.sym} 20 -70 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l18 lab=VSS}
T {VM takes the detector's snap charge} 200 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=C1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -280 0 0 {name=l19 lab=VM}
C {lab_pin.sym} 200 -220 0 0 {name=l20 lab=VSS}
T {hold tap switches: about 5 kohm on at ss_cold into the comparators' gates, settled within a clock} 400 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -650 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -680 0 0 {name=l25 lab=TH4N}
C {lab_pin.sym} 380 -650 0 0 {name=l26 lab=WIDEB}
C {lab_pin.sym} 420 -620 0 0 {name=l27 lab=TH4}
C {lab_pin.sym} 420 -650 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -650 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -680 0 0 {name=l29 lab=TH4W}
C {lab_pin.sym} 580 -650 0 0 {name=l30 lab=WIDE}
C {lab_pin.sym} 620 -620 0 0 {name=l31 lab=TH4}
C {lab_pin.sym} 620 -650 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -550 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -580 0 0 {name=l33 lab=TH3N}
C {lab_pin.sym} 380 -550 0 0 {name=l34 lab=WIDEB}
C {lab_pin.sym} 420 -520 0 0 {name=l35 lab=TH3}
C {lab_pin.sym} 420 -550 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -550 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -580 0 0 {name=l37 lab=TH3W}
C {lab_pin.sym} 580 -550 0 0 {name=l38 lab=WIDE}
C {lab_pin.sym} 620 -520 0 0 {name=l39 lab=TH3}
C {lab_pin.sym} 620 -550 0 0 {name=l40 lab=VSS}
T {WIDE inverted here; minimum devices, it switches once a lock} 400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 380 -380 0 0 {name=l42 lab=WIDE}
C {lab_pin.sym} 420 -350 0 0 {name=l43 lab=WIDEB}
C {lab_pin.sym} 420 -380 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l45 lab=WIDEB}
C {lab_pin.sym} 380 -300 0 0 {name=l46 lab=WIDE}
C {lab_pin.sym} 420 -270 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 420 -300 0 0 {name=l48 lab=VSS}
