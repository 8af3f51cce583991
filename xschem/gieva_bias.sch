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
in the device models. A value within 2x of its estimate stays.} 1400 1150 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=PD}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=FAST}
C {opin.sym} -400 -560 0 0 {name=p3 lab=PDB}
C {opin.sym} -400 -540 0 0 {name=p4 lab=FASTB}
C {opin.sym} -400 -520 0 0 {name=p5 lab=VREPL}
C {opin.sym} -400 -500 0 0 {name=p6 lab=IBC1}
C {opin.sym} -400 -480 0 0 {name=p7 lab=IBC2}
C {opin.sym} -400 -460 0 0 {name=p8 lab=IBC3}
C {opin.sym} -400 -440 0 0 {name=p9 lab=IBC4}
C {opin.sym} -400 -420 0 0 {name=p10 lab=IBCM}
C {opin.sym} -400 -400 0 0 {name=p11 lab=IBOTA}
C {opin.sym} -400 -380 0 0 {name=p12 lab=IBFB}
C {opin.sym} -400 -360 0 0 {name=p13 lab=IBPK}
C {opin.sym} -400 -340 0 0 {name=p14 lab=IBCMP1}
C {opin.sym} -400 -320 0 0 {name=p15 lab=IBCMP2}
C {opin.sym} -400 -300 0 0 {name=p16 lab=IBCMP3}
C {opin.sym} -400 -280 0 0 {name=p17 lab=IBCMP4}
C {opin.sym} -400 -260 0 0 {name=p18 lab=IBCMP5}
C {iopin.sym} -400 -240 0 0 {name=p19 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 30 0 0 {name=l23 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {PDB inverter} 30 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l25 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 180 0 0 0 {name=l26 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {PDB inverter} 230 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l30 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 420 30 0 0 {name=l31 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 420 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {FASTB inverter} 430 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 620 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {FASTB inverter} 630 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 780 0 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 30 0 0 {name=l39 sig_type=std_logic lab=F1}
C {lab_pin.sym} 820 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {unit device, L and density of the coarse pair} 830 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 980 0 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 30 0 0 {name=l43 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1020 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {K = 4} 1030 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=1e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l45 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1200 30 0 0 {name=l46 sig_type=std_logic lab=F2}
T {sets gm of the unit device, 5 uA} 1230 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l47 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1380 0 0 0 {name=l48 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1420 30 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {footer, wide so its Ron does not add to R1} 1430 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l51 sig_type=std_logic lab=F2}
C {lab_pin.sym} -20 200 0 0 {name=l52 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 230 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {footer, wide so its Ron does not add to R1} 30 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l55 sig_type=std_logic lab=VH}
C {lab_pin.sym} 180 200 0 0 {name=l56 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 230 0 0 {name=l57 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 200 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {mirror diode, long for output resistance} 230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l59 sig_type=std_logic lab=VH}
C {lab_pin.sym} 380 200 0 0 {name=l60 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 230 0 0 {name=l61 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 200 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {mirror} 430 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M11 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l64 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 230 0 0 {name=l65 sig_type=std_logic lab=VH}
C {lab_pin.sym} 620 200 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {header of every PMOS source} 630 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l68 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 820 230 0 0 {name=l69 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 200 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {PMOS gates to VDD in PD} 830 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l71 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 980 200 0 0 {name=l72 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1020 230 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {NMOS gates to VSS in PD} 1030 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l76 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1220 230 0 0 {name=l77 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 200 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {start-up flag set in PD} 1230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 230 0 0 {name=l80 sig_type=std_logic lab=X}
T {sets the flag on a supply ramp} 1430 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l81 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 400 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 430 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {clears the flag once the core runs} 30 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l85 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 400 0 0 {name=l86 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 430 0 0 {name=l87 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 400 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {start-up kick, no current after start} 230 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l89 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 400 0 0 {name=l90 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 420 430 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {no kick in PD} 430 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M18 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l93 sig_type=std_logic lab=VH}
C {lab_pin.sym} 580 400 0 0 {name=l94 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 430 0 0 {name=l95 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 620 400 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {5 uA into the replica} 630 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M19 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l97 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 780 400 0 0 {name=l98 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 820 430 0 0 {name=l99 sig_type=std_logic lab=RR}
C {lab_pin.sym} 820 400 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {replica of one coarse pair device} 830 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R2 w=1e-6 l=212e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l101 sig_type=std_logic lab=RR}
C {lab_pin.sym} 1000 430 0 0 {name=l102 sig_type=std_logic lab=F3}
T {tail Vdsat plus 0.1 V margin} 1030 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l103 sig_type=std_logic lab=F3}
C {lab_pin.sym} 1180 400 0 0 {name=l104 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1220 430 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {footer} 1230 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l107 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 1380 400 0 0 {name=l108 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 430 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {VREPL to VSS in PD} 1430 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M22 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l111 sig_type=std_logic lab=VH}
C {lab_pin.sym} -20 600 0 0 {name=l112 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 630 0 0 {name=l113 sig_type=std_logic lab=IBC1}
C {lab_pin.sym} 20 600 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {5 uA out} 30 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l115 sig_type=std_logic lab=IBC1}
C {lab_pin.sym} 180 600 0 0 {name=l116 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 630 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {output to VSS in PD} 230 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M24 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l119 sig_type=std_logic lab=VH}
C {lab_pin.sym} 380 600 0 0 {name=l120 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 630 0 0 {name=l121 sig_type=std_logic lab=IBC2}
C {lab_pin.sym} 420 600 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l123 sig_type=std_logic lab=IBC2}
C {lab_pin.sym} 580 600 0 0 {name=l124 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 630 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M26 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l127 sig_type=std_logic lab=VH}
C {lab_pin.sym} 780 600 0 0 {name=l128 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 630 0 0 {name=l129 sig_type=std_logic lab=IBC3}
C {lab_pin.sym} 820 600 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l131 sig_type=std_logic lab=IBC3}
C {lab_pin.sym} 980 600 0 0 {name=l132 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1020 630 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M28 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l135 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1180 600 0 0 {name=l136 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 630 0 0 {name=l137 sig_type=std_logic lab=IBC4}
C {lab_pin.sym} 1220 600 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l139 sig_type=std_logic lab=IBC4}
C {lab_pin.sym} 1380 600 0 0 {name=l140 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 630 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M30 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l143 sig_type=std_logic lab=VH}
C {lab_pin.sym} -20 800 0 0 {name=l144 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 830 0 0 {name=l145 sig_type=std_logic lab=IBCM}
C {lab_pin.sym} 20 800 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l147 sig_type=std_logic lab=IBCM}
C {lab_pin.sym} 180 800 0 0 {name=l148 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 830 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M32 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l151 sig_type=std_logic lab=VH}
C {lab_pin.sym} 380 800 0 0 {name=l152 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 830 0 0 {name=l153 sig_type=std_logic lab=IBOTA}
C {lab_pin.sym} 420 800 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l155 sig_type=std_logic lab=IBOTA}
C {lab_pin.sym} 580 800 0 0 {name=l156 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 830 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M34 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l159 sig_type=std_logic lab=VH}
C {lab_pin.sym} 780 800 0 0 {name=l160 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 830 0 0 {name=l161 sig_type=std_logic lab=IBFB}
C {lab_pin.sym} 820 800 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l163 sig_type=std_logic lab=IBFB}
C {lab_pin.sym} 980 800 0 0 {name=l164 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1020 830 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M36 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l167 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1180 800 0 0 {name=l168 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 830 0 0 {name=l169 sig_type=std_logic lab=IBPK}
C {lab_pin.sym} 1220 800 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l171 sig_type=std_logic lab=IBPK}
C {lab_pin.sym} 1380 800 0 0 {name=l172 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 830 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 800 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M38 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l175 sig_type=std_logic lab=VH}
C {lab_pin.sym} -20 1000 0 0 {name=l176 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1030 0 0 {name=l177 sig_type=std_logic lab=IBCMP1}
C {lab_pin.sym} 20 1000 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l179 sig_type=std_logic lab=IBCMP1}
C {lab_pin.sym} 180 1000 0 0 {name=l180 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 1030 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M40 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l183 sig_type=std_logic lab=VH}
C {lab_pin.sym} 380 1000 0 0 {name=l184 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 1030 0 0 {name=l185 sig_type=std_logic lab=IBCMP2}
C {lab_pin.sym} 420 1000 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l187 sig_type=std_logic lab=IBCMP2}
C {lab_pin.sym} 580 1000 0 0 {name=l188 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 1030 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M42 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l191 sig_type=std_logic lab=VH}
C {lab_pin.sym} 780 1000 0 0 {name=l192 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 1030 0 0 {name=l193 sig_type=std_logic lab=IBCMP3}
C {lab_pin.sym} 820 1000 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l195 sig_type=std_logic lab=IBCMP3}
C {lab_pin.sym} 980 1000 0 0 {name=l196 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1020 1030 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M44 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l199 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1180 1000 0 0 {name=l200 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 1030 0 0 {name=l201 sig_type=std_logic lab=IBCMP4}
C {lab_pin.sym} 1220 1000 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l203 sig_type=std_logic lab=IBCMP4}
C {lab_pin.sym} 1380 1000 0 0 {name=l204 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 1030 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1000 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M46 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l207 sig_type=std_logic lab=VH}
C {lab_pin.sym} -20 1200 0 0 {name=l208 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1230 0 0 {name=l209 sig_type=std_logic lab=IBCMP5}
C {lab_pin.sym} 20 1200 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l211 sig_type=std_logic lab=IBCMP5}
C {lab_pin.sym} 180 1200 0 0 {name=l212 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 1230 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {VBN: 60 um route,
30 um of strips and
gate rows, about 18 fF} 415 1175 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1170 0 0 {name=l215 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 400 1230 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
T {VBP: 270 um route,
16 mirror gate rows
and drains, 140 um,
about 80 fF} 615 1175 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 0 {name=l217 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 1230 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
T {RS: 16 um route,
source strips of M6,
14 um, about 7 fF} 815 1175 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1170 0 0 {name=l219 sig_type=std_logic lab=RS}
C {lab_pin.sym} 800 1230 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
T {VH: 160 um route,
sources of 16 mirrors
and M11, 75 um,
about 45 fF} 1015 1175 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1170 0 0 {name=l221 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1000 1230 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
T {X: 30 um route,
6 um of strips, C1
bottom plate 2 fF,
about 8 fF} 1215 1175 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 0 {name=l223 sig_type=std_logic lab=X}
C {lab_pin.sym} 1200 1230 0 0 {name=l224 sig_type=std_logic lab=VSS}
