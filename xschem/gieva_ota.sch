v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -360 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -340 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VREF}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=PD}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=PDB}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=BF}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IB diode, 5 uA unit, long for matching} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=BF}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=PDB}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {footer, matches mirror legs} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {bias gate to VSS in PD} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 20 230 0 0 {name=l14 lab=TF}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
T {tail, 3 units, 15 uA} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M5 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l17 lab=TF}
C {lab_pin.sym} 280 230 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 240 200 0 0 {name=l19 lab=PDB}
C {lab_pin.sym} 280 200 0 0 {name=l20 lab=VSS}
T {footer} 200 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M6 l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l21 lab=X1P}
C {lab_pin.sym} 540 230 0 0 {name=l22 lab=TAIL}
C {lab_pin.sym} 500 200 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 540 200 0 0 {name=l24 lab=VSS}
T {input pair, weak inversion for gm at 7.5 uA} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M7 l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l25 lab=X1N}
C {lab_pin.sym} 800 230 0 0 {name=l26 lab=TAIL}
C {lab_pin.sym} 760 200 0 0 {name=l27 lab=INN}
C {lab_pin.sym} 800 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=M8 l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1060 230 0 0 {name=l30 lab=X1P}
C {lab_pin.sym} 1020 200 0 0 {name=l31 lab=CMC}
C {lab_pin.sym} 1060 200 0 0 {name=l32 lab=VDD}
T {load, 3 units against 2 in the CMFB diode} 980 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M9 l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1320 230 0 0 {name=l34 lab=X1N}
C {lab_pin.sym} 1280 200 0 0 {name=l35 lab=CMC}
C {lab_pin.sym} 1320 200 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1580 230 0 0 {name=l38 lab=X1P}
C {lab_pin.sym} 1540 200 0 0 {name=l39 lab=PDB}
C {lab_pin.sym} 1580 200 0 0 {name=l40 lab=VDD}
T {second stage off in PD} 1500 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1840 230 0 0 {name=l42 lab=X1N}
C {lab_pin.sym} 1800 200 0 0 {name=l43 lab=PDB}
C {lab_pin.sym} 1840 200 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M12 l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=H2P}
C {lab_pin.sym} 20 430 0 0 {name=l46 lab=OUTP}
C {lab_pin.sym} -20 400 0 0 {name=l47 lab=X1P}
C {lab_pin.sym} 20 400 0 0 {name=l48 lab=VDD}
T {50 uA, gm for the output pole} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=M13 l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l49 lab=H2N}
C {lab_pin.sym} 280 430 0 0 {name=l50 lab=OUTN}
C {lab_pin.sym} 240 400 0 0 {name=l51 lab=X1N}
C {lab_pin.sym} 280 400 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M26 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 540 430 0 0 {name=l54 lab=H2P}
C {lab_pin.sym} 500 400 0 0 {name=l55 lab=PD}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=VDD}
T {header, the stack cuts the hot leakage} 460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=M27 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 800 430 0 0 {name=l58 lab=H2N}
C {lab_pin.sym} 760 400 0 0 {name=l59 lab=PD}
C {lab_pin.sym} 800 400 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=M14 l=1u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 1060 430 0 0 {name=l62 lab=F3P}
C {lab_pin.sym} 1020 400 0 0 {name=l63 lab=IB}
C {lab_pin.sym} 1060 400 0 0 {name=l64 lab=VSS}
T {sink, 9 units, 50 uA with its higher Vds} 980 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M15 l=1u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l65 lab=OUTN}
C {lab_pin.sym} 1320 430 0 0 {name=l66 lab=F3N}
C {lab_pin.sym} 1280 400 0 0 {name=l67 lab=IB}
C {lab_pin.sym} 1320 400 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=M16 l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l69 lab=F3P}
C {lab_pin.sym} 1580 430 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1540 400 0 0 {name=l71 lab=PDB}
C {lab_pin.sym} 1580 400 0 0 {name=l72 lab=VSS}
T {footer} 1500 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=M17 l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l73 lab=F3N}
C {lab_pin.sym} 1840 430 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1800 400 0 0 {name=l75 lab=PDB}
C {lab_pin.sym} 1840 400 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l77 lab=X1P}
C {lab_pin.sym} 0 630 0 0 {name=l78 lab=ZP}
T {nulling resistor, zero near the output pole} -60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 600 0 0 {name=R2 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l79 lab=X1N}
C {lab_pin.sym} 260 630 0 0 {name=l80 lab=ZN}
C {sg13g2_pr/cap_cmim.sym} 520 600 0 0 {name=C1 model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l81 lab=ZP}
C {lab_pin.sym} 520 630 0 0 {name=l82 lab=OUTP}
T {Miller cap, sets GBW with the pair gm} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 600 0 0 {name=C2 model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 570 0 0 {name=l83 lab=ZN}
C {lab_pin.sym} 780 630 0 0 {name=l84 lab=OUTN}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R3 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l85 lab=OUTP}
C {lab_pin.sym} 0 830 0 0 {name=l86 lab=CMS}
T {CM sense, 150 k keeps the output load light} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 800 0 0 {name=R4 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l87 lab=OUTN}
C {lab_pin.sym} 260 830 0 0 {name=l88 lab=CMS}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=C3 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l89 lab=OUTP}
C {lab_pin.sym} 520 830 0 0 {name=l90 lab=CMS}
T {bypass, lead in the CM loop} 460 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=C4 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l91 lab=OUTN}
C {lab_pin.sym} 780 830 0 0 {name=l92 lab=CMS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=M18 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l93 lab=CT}
C {lab_pin.sym} 1060 830 0 0 {name=l94 lab=CF}
C {lab_pin.sym} 1020 800 0 0 {name=l95 lab=IB}
C {lab_pin.sym} 1060 800 0 0 {name=l96 lab=VSS}
T {CMFB tail, 2 units, 10 uA} 980 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=M19 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l97 lab=CF}
C {lab_pin.sym} 1320 830 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1280 800 0 0 {name=l99 lab=PDB}
C {lab_pin.sym} 1320 800 0 0 {name=l100 lab=VSS}
T {footer} 1240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=M20 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l101 lab=CMC}
C {lab_pin.sym} 1580 830 0 0 {name=l102 lab=CT}
C {lab_pin.sym} 1540 800 0 0 {name=l103 lab=CMS}
C {lab_pin.sym} 1580 800 0 0 {name=l104 lab=VSS}
T {CMFB pair} 1500 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 800 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l105 lab=CMD}
C {lab_pin.sym} 1840 830 0 0 {name=l106 lab=CT}
C {lab_pin.sym} 1800 800 0 0 {name=l107 lab=VREF}
C {lab_pin.sym} 1840 800 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M22 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l110 lab=CMC}
C {lab_pin.sym} -20 1000 0 0 {name=l111 lab=CMC}
C {lab_pin.sym} 20 1000 0 0 {name=l112 lab=VDD}
T {CMFB diode, 2 load units} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=M23 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 280 1030 0 0 {name=l114 lab=CMD}
C {lab_pin.sym} 240 1000 0 0 {name=l115 lab=CMD}
C {lab_pin.sym} 280 1000 0 0 {name=l116 lab=VDD}
T {dummy diode, balances the pair} 200 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 540 1030 0 0 {name=l118 lab=CMC}
C {lab_pin.sym} 500 1000 0 0 {name=l119 lab=PDB}
C {lab_pin.sym} 540 1000 0 0 {name=l120 lab=VDD}
T {loads off in PD} 460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 800 1030 0 0 {name=l122 lab=CMD}
C {lab_pin.sym} 760 1000 0 0 {name=l123 lab=PDB}
C {lab_pin.sym} 800 1000 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l125 lab=X1P}
C {lab_pin.sym} 0 1230 0 0 {name=l126 lab=VSS}
T {wire load} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1200 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l127 lab=X1N}
C {lab_pin.sym} 260 1230 0 0 {name=l128 lab=VSS}
T {wire load} 200 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1200 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l129 lab=TAIL}
C {lab_pin.sym} 520 1230 0 0 {name=l130 lab=VSS}
T {wire load} 460 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1200 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 1170 0 0 {name=l131 lab=CMS}
C {lab_pin.sym} 780 1230 0 0 {name=l132 lab=VSS}
T {wire load} 720 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1200 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l133 lab=CMC}
C {lab_pin.sym} 1040 1230 0 0 {name=l134 lab=VSS}
T {wire load} 980 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1200 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l135 lab=OUTP}
C {lab_pin.sym} 1300 1230 0 0 {name=l136 lab=VSS}
T {wire load} 1240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1200 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l137 lab=OUTN}
C {lab_pin.sym} 1560 1230 0 0 {name=l138 lab=VSS}
T {wire load} 1500 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1200 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l139 lab=IB}
C {lab_pin.sym} 1820 1230 0 0 {name=l140 lab=VSS}
T {wire load} 1760 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M28 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l141 lab=X1P}
C {lab_pin.sym} 20 1430 0 0 {name=l142 lab=TF}
C {lab_pin.sym} -20 1400 0 0 {name=l143 lab=IB}
C {lab_pin.sym} 20 1400 0 0 {name=l144 lab=VSS}
T {start-up bleed, 0.6 uA: pulls X1 down when a low input CM starves the tail} -60 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=M29 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l145 lab=X1N}
C {lab_pin.sym} 280 1430 0 0 {name=l146 lab=TF}
C {lab_pin.sym} 240 1400 0 0 {name=l147 lab=IB}
C {lab_pin.sym} 280 1400 0 0 {name=l148 lab=VSS}
