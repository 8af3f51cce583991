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
in the device models. A value within 2x of its estimate stays.} 0 -640 0 0 0.2 0.2 {}
T {gieva_ota: two-stage fully differential Miller OTA} 0 -680 0 0 0.4 0.4 {}
C {ipin.sym} 0 -370 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -320 0 0 {name=p2 lab=INN}
C {opin.sym} 3700 -150 0 0 {name=p3 lab=OUTP}
C {opin.sym} 3700 10 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 0 -90 0 0 {name=p5 lab=VREF}
C {ipin.sym} 0 0 0 0 {name=p6 lab=IB}
C {ipin.sym} 0 -500 0 0 {name=p7 lab=PD}
C {ipin.sym} 0 -470 0 0 {name=p8 lab=PDB}
C {iopin.sym} 0 -560 0 1 {name=p9 lab=VDD}
C {iopin.sym} 0 210 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 60 60 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
T {IB: 300 um from gieva_bias
at 0.1 fF/um, 150 um here,
gate rows of the sinks and
tails 115 um, about 90 fF} 70 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 60 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 60 0 0 {name=l1 sig_type=std_logic lab=PD}
C {lab_pin.sym} 240 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {bias gate to
VSS in PD} 320 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 500 120 0 0 {name=l4 sig_type=std_logic lab=BF}
T {IB diode, 5 uA unit,
long for matching} 580 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 150 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 150 0 0 {name=l5 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 500 150 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {footer, matches
mirror legs} 580 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=M18 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 60 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 800 120 0 0 {name=l8 sig_type=std_logic lab=CF}
T {CMFB tail,
2 units, 10 uA} 880 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 150 0 0 {name=M19 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 150 0 0 {name=l9 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 800 150 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {footer} 880 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -90 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -90 0 1 {name=M20 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -90 0 1 {name=l11 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 700 -90 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -90 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 800 -40 0 0 {name=l14 sig_type=std_logic lab=CT}
T {CMFB pair} 990 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -180 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -180 0 0 {name=M23 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -180 0 1 {name=M22 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -180 0 1 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -210 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -180 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -180 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -180 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -180 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -180 0 0 {name=l20 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1180 -180 0 1 {name=l21 sig_type=std_logic lab=PDB}
C {lab_wire.sym} 700 -135 0 0 {name=l22 sig_type=std_logic lab=CMD}
T {dummy diode,
balances the pair} 520 -205 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -135 0 1 {name=l23 sig_type=std_logic lab=CMC}
T {CMFB diode,
2 load units} 975 -210 0 0 0.2 0.2 {}
T {loads off
in PD} 1225 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 -105 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
T {CMC: 57 um route,
35 um of strips and
gate rows, about 20 fF} 1250 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 -75 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -500 0 0 {name=M8 l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -500 0 0 {name=M9 l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -500 0 0 {name=l25 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1980 -500 0 0 {name=l26 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1540 -500 0 0 {name=l27 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1840 -500 0 0 {name=l28 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1420 -500 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -500 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -500 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -500 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {second stage
off in PD} 1280 -530 0 0 0.2 0.2 {}
T {load, 3 units against
2 in the CMFB diode} 1660 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -370 0 0 {name=M6 l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -370 0 0 {name=M7 l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -370 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -370 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {input pair, weak
inversion for gm
at 7.5 uA} 1660 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 60 0 0 {name=M4 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 150 0 0 {name=M5 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1730 -290 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1690 60 0 0 {name=l36 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1730 60 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {tail, 3 units, 15 uA} 1810 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1690 150 0 0 {name=l38 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1730 150 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {footer} 1810 135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 -260 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
T {TAIL: 29 um route,
pair sources 34 um,
about 17 fF} 1650 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1640 -230 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1580 -420 0 0 {name=l41 sig_type=std_logic lab=X1P}
C {lab_wire.sym} 1880 -450 0 0 {name=l42 sig_type=std_logic lab=X1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 60 0 0 {name=M28 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 60 0 0 {name=M29 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 60 0 0 {name=l43 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2080 60 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 60 0 0 {name=l45 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2220 60 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1730 120 0 0 {name=l47 sig_type=std_logic lab=TF}
T {start-up bleed, 0.6 uA: pulls
X1 down when a low input CM
starves the tail} 2040 135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -390 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
T {X1P: 70 um route,
32 um of strips and
the M12 gate row,
about 20 fF} 2150 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 -360 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -500 0 0 {name=M26 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -390 0 0 {name=M12 l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 60 0 0 {name=M14 l=1u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 150 0 0 {name=M16 l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -500 0 0 {name=M27 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -390 0 0 {name=M13 l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 60 0 0 {name=M15 l=1u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 150 0 0 {name=M17 l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -500 0 0 {name=l49 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2580 -500 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 -500 0 0 {name=l51 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3100 -500 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 -390 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3100 -390 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 60 0 0 {name=l55 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2580 60 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 60 0 0 {name=l57 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3100 60 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 150 0 0 {name=l59 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2580 150 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 150 0 0 {name=l61 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3100 150 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2580 -420 0 0 {name=l63 sig_type=std_logic lab=H2P}
C {lab_wire.sym} 3100 -420 0 0 {name=l64 sig_type=std_logic lab=H2N}
C {lab_wire.sym} 2580 120 0 0 {name=l65 sig_type=std_logic lab=F3P}
C {lab_wire.sym} 3100 120 0 0 {name=l66 sig_type=std_logic lab=F3N}
T {header, the stack
cuts the hot leakage} 2660 -525 0 0 0.2 0.2 {}
T {50 uA, gm for
the output pole} 2660 -415 0 0 0.2 0.2 {}
T {sink, 9 units, 50 uA
with its higher Vds} 2660 35 0 0 0.2 0.2 {}
T {footer} 2660 135 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -300 0 0 {name=R1 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2300 -210 0 0 {name=C1 model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 2300 -240 0 0 {name=l67 sig_type=std_logic lab=ZP}
C {sg13g2_pr/rppd.sym} 2920 -300 0 0 {name=R2 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2920 -210 0 0 {name=C2 model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 2920 -240 0 0 {name=l68 sig_type=std_logic lab=ZN}
T {nulling resistor,
zero near the
output pole} 2420 -325 0 0 0.2 0.2 {}
T {Miller cap, sets
GBW with the
pair gm} 2420 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -420 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
T {X1N: as X1P,
about 20 fF} 2810 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 -390 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 -120 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
T {OUTP: 55 um here and
250 um to the strings,
detector and pin, 32 um
of strips, C1 bottom
plate 3 fF, about 50 fF} 2710 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 -90 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3190 40 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
T {OUTN: as OUTP,
about 50 fF} 3200 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 3190 70 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 3300 -120 0 0 {name=R3 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 -20 2 1 {name=R4 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3440 -120 0 0 {name=C3 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3440 -20 2 1 {name=C4 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3620 -70 0 1 {name=l72 sig_type=std_logic lab=CMS}
T {CM sense, 150 k keeps
the output load light} 3250 -200 0 0 0.2 0.2 {}
T {bypass, lead in
the CM loop} 3420 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3560 -40 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
T {CMS: 83 um route,
9 um of strips, C3
and C4 bottom plates
1.5 fF, about 13 fF} 3575 -15 0 0 0.2 0.2 {}
C {lab_pin.sym} 3560 -10 0 0 {name=l73 sig_type=std_logic lab=VSS}
N 0 -560 1420 -560 {lab=VDD}
N 1420 -560 1580 -560 {lab=VDD}
N 1580 -560 1880 -560 {lab=VDD}
N 1880 -560 2020 -560 {lab=VDD}
N 2020 -560 2580 -560 {lab=VDD}
N 2580 -560 3100 -560 {lab=VDD}
N 1420 -530 1420 -560 {lab=VDD}
N 1580 -530 1580 -560 {lab=VDD}
N 1880 -530 1880 -560 {lab=VDD}
N 2020 -530 2020 -560 {lab=VDD}
N 2580 -530 2580 -560 {lab=VDD}
N 3100 -530 3100 -560 {lab=VDD}
N 1420 -470 1420 -420 {lab=X1P}
N 1580 -470 1580 -420 {lab=X1P}
N 1880 -470 1880 -450 {lab=X1N}
N 2020 -470 2020 -450 {lab=X1N}
N 2580 -470 2580 -420 {lab=H2P}
N 3100 -470 3100 -420 {lab=H2N}
N 1880 -450 2020 -450 {lab=X1N}
N 1880 -450 1880 -400 {lab=X1N}
N 2020 -450 2220 -450 {lab=X1N}
N 2220 -450 2800 -450 {lab=X1N}
N 2800 -450 2800 -450 {lab=X1N}
N 2800 -450 2920 -450 {lab=X1N}
N 2920 -450 2920 -390 {lab=X1N}
N 1420 -420 1580 -420 {lab=X1P}
N 1580 -420 2080 -420 {lab=X1P}
N 1580 -420 1580 -400 {lab=X1P}
N 2080 -420 2140 -420 {lab=X1P}
N 2140 -420 2140 -420 {lab=X1P}
N 2140 -420 2300 -420 {lab=X1P}
N 2300 -420 2300 -390 {lab=X1P}
N 2300 -390 2540 -390 {lab=X1P}
N 2300 -390 2300 -330 {lab=X1P}
N 2920 -390 3060 -390 {lab=X1N}
N 2920 -390 2920 -330 {lab=X1N}
N 0 -370 1540 -370 {lab=INP}
N 1820 -370 1840 -370 {lab=INN}
N 2580 -360 2580 -180 {lab=OUTP}
N 3100 -360 3100 -180 {lab=OUTN}
N 1580 -340 1580 -290 {lab=TAIL}
N 0 -320 1820 -320 {lab=INN}
N 1820 -320 1820 -370 {lab=INN}
N 1580 -290 1640 -290 {lab=TAIL}
N 1640 -290 1730 -290 {lab=TAIL}
N 1730 -290 1880 -290 {lab=TAIL}
N 1730 -290 1730 30 {lab=TAIL}
N 1880 -290 1880 -340 {lab=TAIL}
N 2300 -270 2300 -240 {lab=ZP}
N 2920 -270 2920 -240 {lab=ZN}
N 340 -210 400 -210 {lab=VDD}
N 400 -210 700 -210 {lab=VDD}
N 700 -210 900 -210 {lab=VDD}
N 900 -210 1140 -210 {lab=VDD}
N 640 -180 640 -135 {lab=CMD}
N 660 -180 640 -180 {lab=CMD}
N 940 -180 960 -180 {lab=CMC}
N 960 -180 960 -135 {lab=CMC}
N 2300 -180 2580 -180 {lab=OUTP}
N 2580 -180 2580 -150 {lab=OUTP}
N 2920 -180 3100 -180 {lab=OUTN}
N 3100 -180 3100 10 {lab=OUTN}
N 400 -150 400 -135 {lab=CMD}
N 700 -150 700 -135 {lab=CMD}
N 900 -150 900 -135 {lab=CMC}
N 1140 -150 1140 -135 {lab=CMC}
N 2580 -150 2700 -150 {lab=OUTP}
N 2580 -150 2580 30 {lab=OUTP}
N 2700 -150 3300 -150 {lab=OUTP}
N 3300 -150 3440 -150 {lab=OUTP}
N 3440 -150 3700 -150 {lab=OUTP}
N 400 -135 640 -135 {lab=CMD}
N 640 -135 700 -135 {lab=CMD}
N 700 -135 700 -120 {lab=CMD}
N 900 -135 960 -135 {lab=CMC}
N 900 -135 900 -120 {lab=CMC}
N 960 -135 1140 -135 {lab=CMC}
N 1140 -135 1240 -135 {lab=CMC}
N 1240 -135 1280 -135 {lab=CMC}
N 0 -90 660 -90 {lab=VREF}
N 3300 -90 3300 -70 {lab=CMS}
N 3440 -90 3440 -70 {lab=CMS}
N 3300 -70 3440 -70 {lab=CMS}
N 3300 -70 3300 -50 {lab=CMS}
N 3440 -70 3560 -70 {lab=CMS}
N 3440 -70 3440 -50 {lab=CMS}
N 3560 -70 3620 -70 {lab=CMS}
N 700 -60 700 -40 {lab=CT}
N 700 -40 800 -40 {lab=CT}
N 800 -40 900 -40 {lab=CT}
N 800 -40 800 30 {lab=CT}
N 900 -40 900 -60 {lab=CT}
N 0 0 60 0 {lab=IB}
N 60 0 240 0 {lab=IB}
N 240 0 440 0 {lab=IB}
N 440 0 500 0 {lab=IB}
N 500 0 720 0 {lab=IB}
N 720 0 720 60 {lab=IB}
N 3100 10 3190 10 {lab=OUTN}
N 3100 10 3100 30 {lab=OUTN}
N 3190 10 3300 10 {lab=OUTN}
N 3300 10 3440 10 {lab=OUTN}
N 3440 10 3700 10 {lab=OUTN}
N 60 30 60 0 {lab=IB}
N 240 30 240 0 {lab=IB}
N 500 30 500 0 {lab=IB}
N 2080 30 2080 -420 {lab=X1P}
N 2220 30 2220 -450 {lab=X1N}
N 440 60 440 0 {lab=IB}
N 460 60 440 60 {lab=IB}
N 720 60 760 60 {lab=IB}
N 60 90 60 210 {lab=VSS}
N 240 90 240 210 {lab=VSS}
N 500 90 500 120 {lab=BF}
N 800 90 800 120 {lab=CF}
N 1730 90 1730 120 {lab=TF}
N 2080 90 2080 120 {lab=TF}
N 2220 90 2220 120 {lab=TF}
N 2580 90 2580 120 {lab=F3P}
N 3100 90 3100 120 {lab=F3N}
N 1730 120 2080 120 {lab=TF}
N 2080 120 2220 120 {lab=TF}
N 500 180 500 210 {lab=VSS}
N 800 180 800 210 {lab=VSS}
N 1730 180 1730 210 {lab=VSS}
N 2580 180 2580 210 {lab=VSS}
N 3100 180 3100 210 {lab=VSS}
N 0 210 60 210 {lab=VSS}
N 60 210 240 210 {lab=VSS}
N 240 210 500 210 {lab=VSS}
N 500 210 800 210 {lab=VSS}
N 800 210 1730 210 {lab=VSS}
N 1730 210 2580 210 {lab=VSS}
N 2580 210 3100 210 {lab=VSS}
