v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -560 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -540 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=S}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=FASTB}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=PD}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=PDB}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l13 sig_type=std_logic lab=GP}
C {lab_pin.sym} 0 30 0 0 {name=l14 sig_type=std_logic lab=INP}
T {coupling, 150 kHz with Rp, bottom plate to the driver} 30 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l15 sig_type=std_logic lab=GN}
C {lab_pin.sym} 200 30 0 0 {name=l16 sig_type=std_logic lab=INN}
T {coupling, 150 kHz with Rp, bottom plate to the driver} 230 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l17 sig_type=std_logic lab=GP}
C {lab_pin.sym} 400 30 0 0 {name=l18 sig_type=std_logic lab=VCM}
T {Rp, gate return to VCM} 430 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R2 w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l19 sig_type=std_logic lab=GN}
C {lab_pin.sym} 600 30 0 0 {name=l20 sig_type=std_logic lab=VCM}
T {Rp, gate return to VCM} 630 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1 l=0.5u w=120u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=GP}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {FAST snap, Ron*C 4 ns at tt, 9 ns at ss_cold. It must also hold the coupled gate quiet against the signal, because the gate keeps what it holds at release} 830 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M2 l=0.5u w=120u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 1020 30 0 0 {name=l27 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {FAST snap, Ron*C 4 ns at tt, 9 ns at ss_cold. It must also hold the coupled gate quiet against the signal, because the gate keeps what it holds at release} 1030 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1220 30 0 0 {name=l31 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1220 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {pair, L and density of the bias core} 1230 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M4 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1380 0 0 0 {name=l34 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1420 30 0 0 {name=l35 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1420 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {pair, L and density of the bias core} 1430 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=1e-6 l=3.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l37 sig_type=std_logic lab=SP}
C {lab_pin.sym} 0 230 0 0 {name=l38 sig_type=std_logic lab=DA}
T {Rf half, sets the 14 dB gain} 30 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R4 w=1e-6 l=3.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l39 sig_type=std_logic lab=SN}
C {lab_pin.sym} 200 230 0 0 {name=l40 sig_type=std_logic lab=DB}
T {Rf half, sets the 14 dB gain} 230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R5 w=1e-6 l=146e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l41 sig_type=std_logic lab=DA}
C {lab_pin.sym} 400 230 0 0 {name=l42 sig_type=std_logic lab=DB}
T {Rb, brings the stage to 0 dB} 430 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l43 sig_type=std_logic lab=DA}
C {lab_pin.sym} 580 200 0 0 {name=l44 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 230 0 0 {name=l45 sig_type=std_logic lab=DB}
C {lab_pin.sym} 620 200 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {bypass, Ron well below Rf} 630 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M6 l=1u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l47 sig_type=std_logic lab=SP}
C {lab_pin.sym} 780 200 0 0 {name=l48 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 230 0 0 {name=l49 sig_type=std_logic lab=TP}
C {lab_pin.sym} 820 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {tail, 10x the IB diode} 830 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M7 l=1u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l51 sig_type=std_logic lab=SN}
C {lab_pin.sym} 980 200 0 0 {name=l52 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 230 0 0 {name=l53 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1020 200 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {tail, 10x the IB diode} 1030 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M8 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l55 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1180 200 0 0 {name=l56 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1220 230 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {tail footer} 1230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M9 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l59 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1380 200 0 0 {name=l60 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1420 230 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {tail footer} 1430 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l63 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 400 0 0 {name=l64 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 430 0 0 {name=l65 sig_type=std_logic lab=NF}
C {lab_pin.sym} 20 400 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {IB diode, 5 uA} 30 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l67 sig_type=std_logic lab=NF}
C {lab_pin.sym} 180 400 0 0 {name=l68 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 220 430 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {footer, same drop as the tail footers} 230 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l71 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 400 0 0 {name=l72 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 430 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {diode node to VSS in PD} 430 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R6 w=1e-6 l=71.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l77 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 800 430 0 0 {name=l78 sig_type=std_logic lab=CM}
T {RL, differential load, also senses the drain CM} 830 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R7 w=1e-6 l=71.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l79 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1000 430 0 0 {name=l80 sig_type=std_logic lab=CM}
T {RL, differential load, also senses the drain CM} 1030 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M13 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l81 sig_type=std_logic lab=HD}
C {lab_pin.sym} 1180 400 0 0 {name=l82 sig_type=std_logic lab=CM}
C {lab_pin.sym} 1220 430 0 0 {name=l83 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 400 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {load source, gate at the drain CM} 1230 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M14 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l85 sig_type=std_logic lab=HD}
C {lab_pin.sym} 1380 400 0 0 {name=l86 sig_type=std_logic lab=CM}
C {lab_pin.sym} 1420 430 0 0 {name=l87 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1420 400 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {load source, gate at the drain CM} 1430 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M15 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l90 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 630 0 0 {name=l91 sig_type=std_logic lab=HD}
C {lab_pin.sym} 20 600 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {load header} 30 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l93 sig_type=std_logic lab=CM}
C {lab_pin.sym} 180 600 0 0 {name=l94 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 630 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {drains to VSS in PD so the next coupling caps start empty} 230 550 0 0 0.2 0.2 {}
