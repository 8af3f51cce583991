v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -360 0 0 {name=p3 lab=SUMP}
C {opin.sym} -400 -340 0 0 {name=p4 lab=SUMN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=OUTP}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=T0}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=T1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=T2}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=FASTB}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=IB}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=PD}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=PDB}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=BF}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IB diode, 5 uA unit} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=BF}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=PDB}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {footer} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {bias gate to VSS in PD} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=MF}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {5 uA into the PMOS diode} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=MF}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=PDB}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {footer} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=DH}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=PB}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
T {PMOS diode, 5 uA unit} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=DH}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=PD}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
T {header, matches the source legs} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=PDB}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VDD}
T {bias gate to VDD in PD} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M9 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=HP}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=PD}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
T {header} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M10 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=HP}
C {lab_pin.sym} 280 230 0 0 {name=l38 lab=BP}
C {lab_pin.sym} 240 200 0 0 {name=l39 lab=PB}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=VDD}
T {buffer source, 4 units, 23 uA} 200 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M11 l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=BP}
C {lab_pin.sym} 540 230 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 500 200 0 0 {name=l43 lab=GP}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=BP}
T {follower, body on source for gain near 1 and low Ro} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M12 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 800 230 0 0 {name=l46 lab=HN}
C {lab_pin.sym} 760 200 0 0 {name=l47 lab=PD}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=M13 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=HN}
C {lab_pin.sym} 1060 230 0 0 {name=l50 lab=BN}
C {lab_pin.sym} 1020 200 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M14 l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=BN}
C {lab_pin.sym} 1320 230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l55 lab=GN}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=BN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l58 lab=RH}
C {lab_pin.sym} -20 400 0 0 {name=l59 lab=PD}
C {lab_pin.sym} 20 400 0 0 {name=l60 lab=VDD}
T {header} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=M16 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l61 lab=RH}
C {lab_pin.sym} 280 430 0 0 {name=l62 lab=SR}
C {lab_pin.sym} 240 400 0 0 {name=l63 lab=PB}
C {lab_pin.sym} 280 400 0 0 {name=l64 lab=VDD}
T {replica source, 5 uA} 200 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M17 l=0.2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l65 lab=SR}
C {lab_pin.sym} 540 430 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 500 400 0 0 {name=l67 lab=VG}
C {lab_pin.sym} 540 400 0 0 {name=l68 lab=SR}
T {replica follower at the buffer current density} 460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l69 lab=ST}
C {lab_pin.sym} 800 430 0 0 {name=l70 lab=SF}
C {lab_pin.sym} 760 400 0 0 {name=l71 lab=IB}
C {lab_pin.sym} 800 400 0 0 {name=l72 lab=VSS}
T {servo tail, 5 uA} 720 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l73 lab=SF}
C {lab_pin.sym} 1060 430 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l75 lab=PDB}
C {lab_pin.sym} 1060 400 0 0 {name=l76 lab=VSS}
T {footer} 980 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M20 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l77 lab=DA}
C {lab_pin.sym} 1320 430 0 0 {name=l78 lab=ST}
C {lab_pin.sym} 1280 400 0 0 {name=l79 lab=CMO}
C {lab_pin.sym} 1320 400 0 0 {name=l80 lab=VSS}
T {servo pair, holds SR at the output CM} 1240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l81 lab=Y}
C {lab_pin.sym} 1580 430 0 0 {name=l82 lab=ST}
C {lab_pin.sym} 1540 400 0 0 {name=l83 lab=SR}
C {lab_pin.sym} 1580 400 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 400 0 0 {name=M22 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1840 430 0 0 {name=l86 lab=DA}
C {lab_pin.sym} 1800 400 0 0 {name=l87 lab=DA}
C {lab_pin.sym} 1840 400 0 0 {name=l88 lab=VDD}
T {mirror load} 1760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l90 lab=Y}
C {lab_pin.sym} -20 600 0 0 {name=l91 lab=DA}
C {lab_pin.sym} 20 600 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 280 630 0 0 {name=l94 lab=DA}
C {lab_pin.sym} 240 600 0 0 {name=l95 lab=PDB}
C {lab_pin.sym} 280 600 0 0 {name=l96 lab=VDD}
T {off in PD} 200 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l97 lab=Y}
C {lab_pin.sym} 540 630 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l99 lab=PD}
C {lab_pin.sym} 540 600 0 0 {name=l100 lab=VSS}
T {off in PD} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 800 630 0 0 {name=l102 lab=VG}
C {lab_pin.sym} 760 600 0 0 {name=l103 lab=Y}
C {lab_pin.sym} 800 600 0 0 {name=l104 lab=VSS}
T {level shift, sources the gate kick at wake-up} 720 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l105 lab=VG}
C {lab_pin.sym} 1060 630 0 0 {name=l106 lab=KF}
C {lab_pin.sym} 1020 600 0 0 {name=l107 lab=IB}
C {lab_pin.sym} 1060 600 0 0 {name=l108 lab=VSS}
T {level shift sink, 5 uA} 980 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l109 lab=KF}
C {lab_pin.sym} 1320 630 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l111 lab=PDB}
C {lab_pin.sym} 1320 600 0 0 {name=l112 lab=VSS}
T {footer} 1240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l113 lab=VG}
C {lab_pin.sym} 1580 630 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1540 600 0 0 {name=l115 lab=PD}
C {lab_pin.sym} 1580 600 0 0 {name=l116 lab=VSS}
T {gate bias to VSS in PD} 1500 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 600 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l117 lab=Y}
C {lab_pin.sym} 1820 630 0 0 {name=l118 lab=VSS}
T {servo dominant pole} 1760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l119 lab=VG}
C {lab_pin.sym} 0 830 0 0 {name=l120 lab=VSS}
T {holds VG during the snap} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 800 0 0 {name=R21 w=0.5e-6 l=41.8e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 260 830 0 0 {name=l122 lab=CMO}
T {output CM, 250 k, the OTA holds it at VREF} 200 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 800 0 0 {name=R22 w=0.5e-6 l=41.8e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l123 lab=OUTN}
C {lab_pin.sym} 520 830 0 0 {name=l124 lab=CMO}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=C14 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l125 lab=CMO}
C {lab_pin.sym} 780 830 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l127 lab=INP}
C {lab_pin.sym} 1040 830 0 0 {name=l128 lab=GP}
T {input coupling} 980 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l129 lab=INN}
C {lab_pin.sym} 1300 830 0 0 {name=l130 lab=GN}
C {sg13g2_pr/rhigh.sym} 1560 800 0 0 {name=R1 w=0.5e-6 l=169e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l131 lab=GP}
C {lab_pin.sym} 1560 830 0 0 {name=l132 lab=VG}
T {Rp, 1 Mohm: with 2 pF the input recovers from an overload or a snap in 2 us} 1500 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 800 0 0 {name=R2 w=0.5e-6 l=169e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1820 770 0 0 {name=l133 lab=GN}
C {lab_pin.sym} 1820 830 0 0 {name=l134 lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M30 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l135 lab=GP}
C {lab_pin.sym} 20 1030 0 0 {name=l136 lab=VG}
C {lab_pin.sym} -20 1000 0 0 {name=l137 lab=FAST}
C {lab_pin.sym} 20 1000 0 0 {name=l138 lab=VSS}
T {snap switch, gates near 0.2 V need NMOS; small, because its channel charge lands on GP at release and the 1 Mohm return takes 3 us to drain it} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=M31 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l139 lab=GN}
C {lab_pin.sym} 280 1030 0 0 {name=l140 lab=VG}
C {lab_pin.sym} 240 1000 0 0 {name=l141 lab=FAST}
C {lab_pin.sym} 280 1000 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l144 lab=FAST}
C {lab_pin.sym} -20 1200 0 0 {name=l145 lab=FASTB}
C {lab_pin.sym} 20 1200 0 0 {name=l146 lab=VDD}
T {inverter} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l147 lab=FAST}
C {lab_pin.sym} 280 1230 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 240 1200 0 0 {name=l149 lab=FASTB}
C {lab_pin.sym} 280 1200 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 540 1230 0 0 {name=l152 lab=T0B}
C {lab_pin.sym} 500 1200 0 0 {name=l153 lab=T0}
C {lab_pin.sym} 540 1200 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l155 lab=T0B}
C {lab_pin.sym} 800 1230 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 760 1200 0 0 {name=l157 lab=T0}
C {lab_pin.sym} 800 1200 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1060 1230 0 0 {name=l160 lab=T1B}
C {lab_pin.sym} 1020 1200 0 0 {name=l161 lab=T1}
C {lab_pin.sym} 1060 1200 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l163 lab=T1B}
C {lab_pin.sym} 1320 1230 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 1280 1200 0 0 {name=l165 lab=T1}
C {lab_pin.sym} 1320 1200 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 1580 1230 0 0 {name=l168 lab=T2B}
C {lab_pin.sym} 1540 1200 0 0 {name=l169 lab=T2}
C {lab_pin.sym} 1580 1200 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l171 lab=T2B}
C {lab_pin.sym} 1840 1230 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 1800 1200 0 0 {name=l173 lab=T2}
C {lab_pin.sym} 1840 1200 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R3 w=1e-6 l=2.919e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l175 lab=BP}
C {lab_pin.sym} 0 1430 0 0 {name=l176 lab=TP7}
T {input leg, buffer Ro included} -60 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1400 0 0 {name=R4 w=1e-6 l=7.987e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1370 0 0 {name=l177 lab=TP7}
C {lab_pin.sym} 260 1430 0 0 {name=l178 lab=TP6}
C {sg13g2_pr/rppd.sym} 520 1400 0 0 {name=R5 w=1e-6 l=9.203e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1370 0 0 {name=l179 lab=TP6}
C {lab_pin.sym} 520 1430 0 0 {name=l180 lab=TP5}
C {sg13g2_pr/rppd.sym} 780 1400 0 0 {name=R6 w=1e-6 l=1.040e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1370 0 0 {name=l181 lab=TP5}
C {lab_pin.sym} 780 1430 0 0 {name=l182 lab=TP4}
C {sg13g2_pr/rppd.sym} 1040 1400 0 0 {name=R7 w=1e-6 l=1.151e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1370 0 0 {name=l183 lab=TP4}
C {lab_pin.sym} 1040 1430 0 0 {name=l184 lab=TP3}
C {sg13g2_pr/rppd.sym} 1300 1400 0 0 {name=R8 w=1e-6 l=1.244e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1370 0 0 {name=l185 lab=TP3}
C {lab_pin.sym} 1300 1430 0 0 {name=l186 lab=TP2}
C {sg13g2_pr/rppd.sym} 1560 1400 0 0 {name=R9 w=1e-6 l=1.312e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1370 0 0 {name=l187 lab=TP2}
C {lab_pin.sym} 1560 1430 0 0 {name=l188 lab=TP1}
C {sg13g2_pr/rppd.sym} 1820 1400 0 0 {name=R10 w=1e-6 l=1.348e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1370 0 0 {name=l189 lab=TP1}
C {lab_pin.sym} 1820 1430 0 0 {name=l190 lab=TP0}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R11 w=1e-6 l=1.197e-04 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l191 lab=TP0}
C {lab_pin.sym} 0 1630 0 0 {name=l192 lab=OUTN}
T {feedback leg} -60 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l193 lab=AP0}
C {lab_pin.sym} 20 1830 0 0 {name=l194 lab=TP0}
C {lab_pin.sym} -20 1800 0 0 {name=l195 lab=T0}
C {lab_pin.sym} 20 1800 0 0 {name=l196 lab=VDD}
T {tap switch, carries no DC current} -60 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1800 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l197 lab=AP0}
C {lab_pin.sym} 280 1830 0 0 {name=l198 lab=TP1}
C {lab_pin.sym} 240 1800 0 0 {name=l199 lab=T0B}
C {lab_pin.sym} 280 1800 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l201 lab=AP1}
C {lab_pin.sym} 540 1830 0 0 {name=l202 lab=TP2}
C {lab_pin.sym} 500 1800 0 0 {name=l203 lab=T0}
C {lab_pin.sym} 540 1800 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1800 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l205 lab=AP1}
C {lab_pin.sym} 800 1830 0 0 {name=l206 lab=TP3}
C {lab_pin.sym} 760 1800 0 0 {name=l207 lab=T0B}
C {lab_pin.sym} 800 1800 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l209 lab=AP2}
C {lab_pin.sym} 1060 1830 0 0 {name=l210 lab=TP4}
C {lab_pin.sym} 1020 1800 0 0 {name=l211 lab=T0}
C {lab_pin.sym} 1060 1800 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1800 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l213 lab=AP2}
C {lab_pin.sym} 1320 1830 0 0 {name=l214 lab=TP5}
C {lab_pin.sym} 1280 1800 0 0 {name=l215 lab=T0B}
C {lab_pin.sym} 1320 1800 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l217 lab=AP3}
C {lab_pin.sym} 1580 1830 0 0 {name=l218 lab=TP6}
C {lab_pin.sym} 1540 1800 0 0 {name=l219 lab=T0}
C {lab_pin.sym} 1580 1800 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1800 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 0 {name=l221 lab=AP3}
C {lab_pin.sym} 1840 1830 0 0 {name=l222 lab=TP7}
C {lab_pin.sym} 1800 1800 0 0 {name=l223 lab=T0B}
C {lab_pin.sym} 1840 1800 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l225 lab=BP0}
C {lab_pin.sym} 20 2030 0 0 {name=l226 lab=AP0}
C {lab_pin.sym} -20 2000 0 0 {name=l227 lab=T1}
C {lab_pin.sym} 20 2000 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2000 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=l229 lab=BP0}
C {lab_pin.sym} 280 2030 0 0 {name=l230 lab=AP1}
C {lab_pin.sym} 240 2000 0 0 {name=l231 lab=T1B}
C {lab_pin.sym} 280 2000 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2000 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l233 lab=BP1}
C {lab_pin.sym} 540 2030 0 0 {name=l234 lab=AP2}
C {lab_pin.sym} 500 2000 0 0 {name=l235 lab=T1}
C {lab_pin.sym} 540 2000 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2000 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l237 lab=BP1}
C {lab_pin.sym} 800 2030 0 0 {name=l238 lab=AP3}
C {lab_pin.sym} 760 2000 0 0 {name=l239 lab=T1B}
C {lab_pin.sym} 800 2000 0 0 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2000 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 0 {name=l241 lab=SUMP}
C {lab_pin.sym} 1060 2030 0 0 {name=l242 lab=BP0}
C {lab_pin.sym} 1020 2000 0 0 {name=l243 lab=T2}
C {lab_pin.sym} 1060 2000 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 0 {name=l245 lab=SUMP}
C {lab_pin.sym} 1320 2030 0 0 {name=l246 lab=BP1}
C {lab_pin.sym} 1280 2000 0 0 {name=l247 lab=T2B}
C {lab_pin.sym} 1320 2000 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=R12 w=1e-6 l=2.919e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l249 lab=BN}
C {lab_pin.sym} 0 2230 0 0 {name=l250 lab=TN7}
C {sg13g2_pr/rppd.sym} 260 2200 0 0 {name=R13 w=1e-6 l=7.987e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2170 0 0 {name=l251 lab=TN7}
C {lab_pin.sym} 260 2230 0 0 {name=l252 lab=TN6}
C {sg13g2_pr/rppd.sym} 520 2200 0 0 {name=R14 w=1e-6 l=9.203e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2170 0 0 {name=l253 lab=TN6}
C {lab_pin.sym} 520 2230 0 0 {name=l254 lab=TN5}
C {sg13g2_pr/rppd.sym} 780 2200 0 0 {name=R15 w=1e-6 l=1.040e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2170 0 0 {name=l255 lab=TN5}
C {lab_pin.sym} 780 2230 0 0 {name=l256 lab=TN4}
C {sg13g2_pr/rppd.sym} 1040 2200 0 0 {name=R16 w=1e-6 l=1.151e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2170 0 0 {name=l257 lab=TN4}
C {lab_pin.sym} 1040 2230 0 0 {name=l258 lab=TN3}
C {sg13g2_pr/rppd.sym} 1300 2200 0 0 {name=R17 w=1e-6 l=1.244e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 2170 0 0 {name=l259 lab=TN3}
C {lab_pin.sym} 1300 2230 0 0 {name=l260 lab=TN2}
C {sg13g2_pr/rppd.sym} 1560 2200 0 0 {name=R18 w=1e-6 l=1.312e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2170 0 0 {name=l261 lab=TN2}
C {lab_pin.sym} 1560 2230 0 0 {name=l262 lab=TN1}
C {sg13g2_pr/rppd.sym} 1820 2200 0 0 {name=R19 w=1e-6 l=1.348e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 2170 0 0 {name=l263 lab=TN1}
C {lab_pin.sym} 1820 2230 0 0 {name=l264 lab=TN0}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R20 w=1e-6 l=1.197e-04 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l265 lab=TN0}
C {lab_pin.sym} 0 2430 0 0 {name=l266 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l267 lab=AN0}
C {lab_pin.sym} 20 2630 0 0 {name=l268 lab=TN0}
C {lab_pin.sym} -20 2600 0 0 {name=l269 lab=T0}
C {lab_pin.sym} 20 2600 0 0 {name=l270 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2600 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 0 {name=l271 lab=AN0}
C {lab_pin.sym} 280 2630 0 0 {name=l272 lab=TN1}
C {lab_pin.sym} 240 2600 0 0 {name=l273 lab=T0B}
C {lab_pin.sym} 280 2600 0 0 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2600 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l275 lab=AN1}
C {lab_pin.sym} 540 2630 0 0 {name=l276 lab=TN2}
C {lab_pin.sym} 500 2600 0 0 {name=l277 lab=T0}
C {lab_pin.sym} 540 2600 0 0 {name=l278 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2600 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2570 0 0 {name=l279 lab=AN1}
C {lab_pin.sym} 800 2630 0 0 {name=l280 lab=TN3}
C {lab_pin.sym} 760 2600 0 0 {name=l281 lab=T0B}
C {lab_pin.sym} 800 2600 0 0 {name=l282 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l283 lab=AN2}
C {lab_pin.sym} 1060 2630 0 0 {name=l284 lab=TN4}
C {lab_pin.sym} 1020 2600 0 0 {name=l285 lab=T0}
C {lab_pin.sym} 1060 2600 0 0 {name=l286 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2600 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 0 {name=l287 lab=AN2}
C {lab_pin.sym} 1320 2630 0 0 {name=l288 lab=TN5}
C {lab_pin.sym} 1280 2600 0 0 {name=l289 lab=T0B}
C {lab_pin.sym} 1320 2600 0 0 {name=l290 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2600 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 0 {name=l291 lab=AN3}
C {lab_pin.sym} 1580 2630 0 0 {name=l292 lab=TN6}
C {lab_pin.sym} 1540 2600 0 0 {name=l293 lab=T0}
C {lab_pin.sym} 1580 2600 0 0 {name=l294 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2600 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2570 0 0 {name=l295 lab=AN3}
C {lab_pin.sym} 1840 2630 0 0 {name=l296 lab=TN7}
C {lab_pin.sym} 1800 2600 0 0 {name=l297 lab=T0B}
C {lab_pin.sym} 1840 2600 0 0 {name=l298 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l299 lab=BN0}
C {lab_pin.sym} 20 2830 0 0 {name=l300 lab=AN0}
C {lab_pin.sym} -20 2800 0 0 {name=l301 lab=T1}
C {lab_pin.sym} 20 2800 0 0 {name=l302 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2800 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2770 0 0 {name=l303 lab=BN0}
C {lab_pin.sym} 280 2830 0 0 {name=l304 lab=AN1}
C {lab_pin.sym} 240 2800 0 0 {name=l305 lab=T1B}
C {lab_pin.sym} 280 2800 0 0 {name=l306 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2800 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 0 {name=l307 lab=BN1}
C {lab_pin.sym} 540 2830 0 0 {name=l308 lab=AN2}
C {lab_pin.sym} 500 2800 0 0 {name=l309 lab=T1}
C {lab_pin.sym} 540 2800 0 0 {name=l310 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2800 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2770 0 0 {name=l311 lab=BN1}
C {lab_pin.sym} 800 2830 0 0 {name=l312 lab=AN3}
C {lab_pin.sym} 760 2800 0 0 {name=l313 lab=T1B}
C {lab_pin.sym} 800 2800 0 0 {name=l314 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2800 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 0 {name=l315 lab=SUMN}
C {lab_pin.sym} 1060 2830 0 0 {name=l316 lab=BN0}
C {lab_pin.sym} 1020 2800 0 0 {name=l317 lab=T2}
C {lab_pin.sym} 1060 2800 0 0 {name=l318 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2800 0 0 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2770 0 0 {name=l319 lab=SUMN}
C {lab_pin.sym} 1320 2830 0 0 {name=l320 lab=BN1}
C {lab_pin.sym} 1280 2800 0 0 {name=l321 lab=T2B}
C {lab_pin.sym} 1320 2800 0 0 {name=l322 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l323 lab=GP}
C {lab_pin.sym} 0 3030 0 0 {name=l324 lab=VSS}
T {wire load} -60 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 3000 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 2970 0 0 {name=l325 lab=GN}
C {lab_pin.sym} 260 3030 0 0 {name=l326 lab=VSS}
T {wire load} 200 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 3000 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 2970 0 0 {name=l327 lab=BP}
C {lab_pin.sym} 520 3030 0 0 {name=l328 lab=VSS}
T {wire load} 460 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 3000 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 780 2970 0 0 {name=l329 lab=BN}
C {lab_pin.sym} 780 3030 0 0 {name=l330 lab=VSS}
T {wire load} 720 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3000 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 2970 0 0 {name=l331 lab=SUMP}
C {lab_pin.sym} 1040 3030 0 0 {name=l332 lab=VSS}
T {wire load} 980 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 3000 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 2970 0 0 {name=l333 lab=SUMN}
C {lab_pin.sym} 1300 3030 0 0 {name=l334 lab=VSS}
T {wire load} 1240 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 3000 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1560 2970 0 0 {name=l335 lab=VG}
C {lab_pin.sym} 1560 3030 0 0 {name=l336 lab=VSS}
T {wire load} 1500 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 3000 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 0 {name=l337 lab=Y}
C {lab_pin.sym} 1820 3030 0 0 {name=l338 lab=VSS}
T {wire load} 1760 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3200 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l339 lab=SR}
C {lab_pin.sym} 0 3230 0 0 {name=l340 lab=VSS}
T {wire load} -60 3245 0 0 0.2 0.2 {}
