v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire loads at the scale of the drawn gieva_coarse. Route at
0.1 fF/um (0.2 um Metal2 over field is 0.073 fF/um in the kit's
magic/ihp-sg13g2-extract.tech) and contact strips and gate rows
at 0.4 fF/um, as gieva_coarse extracts. Gates and junctions are
in the device models. A value within 2x of its estimate stays.
A well tied to a source adds 0.07 fF/um2 and 0.47 fF/um of edge
to the substrate (ngspice/models/diodes.lib, ddnwpsub), about
0.6 of that at 0.8 V.} 1150 -660 0 0 0.2 0.2 {}
T {Level comparator: OUT high while the mean of INA and INB is above REF} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=INA}
C {ipin.sym} -400 -470 0 0 {name=p9 lab=INB}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=REF}
C {opin.sym} -400 -440 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -420 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=PD}
C {ipin.sym} -400 -380 0 0 {name=p6 lab=PDB}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p8 lab=VSS}
T {bias: 5 uA in, 1 uA to the PMOS diode} -200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=MN0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -180 -270 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -300 0 0 {name=l4 lab=VSS}
T {1:5 of MN0} -180 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 -300 0 0 {name=MN1 l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 -330 0 0 {name=l5 lab=BP}
C {lab_pin.sym} -70 -300 0 0 {name=l6 lab=IB}
C {lab_pin.sym} -30 -270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -30 -300 0 0 {name=l8 lab=VSS}
T {IB held low in PD} -200 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -180 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -210 0 0 {name=l9 lab=IB}
C {lab_pin.sym} -220 -180 0 0 {name=l10 lab=PD}
C {lab_pin.sym} -180 -150 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -180 -180 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=MP0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 80 -450 0 0 {name=l14 lab=BP}
C {lab_pin.sym} 120 -420 0 0 {name=l15 lab=BP}
C {lab_pin.sym} 120 -450 0 0 {name=l16 lab=VDD}
T {BP held high in PD} 100 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -320 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -350 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 80 -320 0 0 {name=l18 lab=PDB}
C {lab_pin.sym} 120 -290 0 0 {name=l19 lab=BP}
C {lab_pin.sym} 120 -320 0 0 {name=l20 lab=VDD}
T {2 uA tail for each pair} 250 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -450 0 0 {name=MP1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -480 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 230 -450 0 0 {name=l22 lab=BP}
C {lab_pin.sym} 270 -420 0 0 {name=l23 lab=TA}
C {lab_pin.sym} 270 -450 0 0 {name=l24 lab=VDD}
T {two pairs, INA and INB each against REF, summed in one load, so the trip point is the mean of INA and INB for any odd pair curve; long and wide for offset, gates at 0.25 to 0.45 V} 400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=MP2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l25 lab=TA}
C {lab_pin.sym} 380 -350 0 0 {name=l26 lab=INA}
C {lab_pin.sym} 420 -320 0 0 {name=l27 lab=D1}
C {lab_pin.sym} 420 -350 0 0 {name=l28 lab=TA}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -350 0 0 {name=MP3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -380 0 0 {name=l29 lab=TA}
C {lab_pin.sym} 530 -350 0 0 {name=l30 lab=REF}
C {lab_pin.sym} 570 -320 0 0 {name=l31 lab=X}
C {lab_pin.sym} 570 -350 0 0 {name=l32 lab=TA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MN2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l33 lab=D1}
C {lab_pin.sym} 380 -200 0 0 {name=l34 lab=D1}
C {lab_pin.sym} 420 -170 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -200 0 0 {name=MN3 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -230 0 0 {name=l37 lab=X}
C {lab_pin.sym} 530 -200 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 570 -170 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 570 -200 0 0 {name=l40 lab=VSS}
T {second stage: MN4 at the W/L of MN3 against 2 uA, so it trips within 0.9 mV of balance; a sixteenth of its area, because X falls to ground at every PKRST and must climb back to the trip point on a few mV of overdrive before the logic samples} 700 -560 0 0 0.2 0.2 {}
T {mirror 2/8 um: low gm against the pairs and a large area, so its mismatch adds about 0.6 mV at the input (2.7 mV at 2/1 um)} 400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -450 0 0 {name=MP4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -480 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 680 -450 0 0 {name=l42 lab=BP}
C {lab_pin.sym} 720 -420 0 0 {name=l43 lab=Y}
C {lab_pin.sym} 720 -450 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MN4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 680 -200 0 0 {name=l46 lab=X}
C {lab_pin.sym} 720 -170 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 720 -200 0 0 {name=l48 lab=VSS}
T {Y held low in PD, so the inverter never floats} 850 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -200 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -230 0 0 {name=l49 lab=Y}
C {lab_pin.sym} 830 -200 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 870 -170 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 870 -200 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -450 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 980 -450 0 0 {name=l54 lab=Y}
C {lab_pin.sym} 1020 -420 0 0 {name=l55 lab=OUT}
C {lab_pin.sym} 1020 -450 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 980 -200 0 0 {name=l58 lab=Y}
C {lab_pin.sym} 1020 -170 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 -200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1150 -450 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {X: 55 um route,
drains and the
gate of MN4,
29 um of rows,
about 17 fF} 1162 -475 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 -480 0 0 {name=l61 lab=X}
C {lab_pin.sym} 1150 -420 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1250 -450 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {Y: 45 um route,
12 um of strips
and gate rows,
about 9 fF} 1262 -475 0 0 0.2 0.2 {}
C {lab_pin.sym} 1250 -480 0 0 {name=l63 lab=Y}
C {lab_pin.sym} 1250 -420 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1350 -450 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {TA: 20 um route,
10 um of strips,
wells of MP2 and
MP3 12 fF,
about 18 fF} 1362 -475 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 -480 0 0 {name=l65 lab=TA}
C {lab_pin.sym} 1350 -420 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1450 -450 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
T {OUT: 150 um to
the logic, 2 um
of strips,
about 16 fF} 1462 -475 0 0 0.2 0.2 {}
C {lab_pin.sym} 1450 -480 0 0 {name=l67 lab=OUT}
C {lab_pin.sym} 1450 -420 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -600 0 0 {name=MP7 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -630 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 230 -600 0 0 {name=l70 lab=BP}
C {lab_pin.sym} 270 -570 0 0 {name=l71 lab=TB}
C {lab_pin.sym} 270 -600 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -650 0 0 {name=MP8 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -680 0 0 {name=l73 lab=TB}
C {lab_pin.sym} 380 -650 0 0 {name=l74 lab=INB}
C {lab_pin.sym} 420 -620 0 0 {name=l75 lab=D1}
C {lab_pin.sym} 420 -650 0 0 {name=l76 lab=TB}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -650 0 0 {name=MP9 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -680 0 0 {name=l77 lab=TB}
C {lab_pin.sym} 530 -650 0 0 {name=l78 lab=REF}
C {lab_pin.sym} 570 -620 0 0 {name=l79 lab=X}
C {lab_pin.sym} 570 -650 0 0 {name=l80 lab=TB}
C {sg13g2_pr/cap_cpara.sym} 1550 -450 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
T {TB: as TA, with
MP8 and MP9,
about 18 fF} 1562 -475 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 -480 0 0 {name=l81 lab=TB}
C {lab_pin.sym} 1550 -420 0 0 {name=l82 lab=VSS}
