v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gieva_coarse: one 14 dB / 0 dB coarse stage} -60 -620 0 0 0.4 0.4 {}
C {ipin.sym} 40 -90 0 0 {name=p1 lab=INP}
C {ipin.sym} 1360 -90 0 1 {name=p2 lab=INN}
C {opin.sym} 380 -260 0 1 {name=p3 lab=OUTP}
C {opin.sym} 1020 -260 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -60 -460 0 0 {name=p5 lab=VCM}
C {ipin.sym} -60 -430 0 0 {name=p6 lab=S}
C {ipin.sym} -60 -400 0 0 {name=p7 lab=FASTB}
C {iopin.sym} -60 -370 0 1 {name=p8 lab=IB}
C {ipin.sym} -60 -340 0 0 {name=p9 lab=PD}
C {ipin.sym} -60 -310 0 0 {name=p10 lab=PDB}
C {iopin.sym} 420 -500 0 1 {name=p11 lab=VDD}
C {iopin.sym} -60 -280 0 1 {name=p12 lab=VSS}
N 420 -500 470 -500 {}
N 470 -500 700 -500 {}
N 700 -500 930 -500 {}
N 700 -500 700 -490 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -460 0 0 {name=M15 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -460 0 0 {name=l1 sig_type=std_logic lab=PD}
C {lab_pin.sym} 700 -460 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {load header, opens in PD} 720 -480 0 0 0.2 0.2 {}
N 700 -430 700 -400 {}
N 470 -400 700 -400 {lab=HD}
N 700 -400 930 -400 {lab=HD}
N 470 -400 470 -380 {}
N 930 -400 930 -380 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -350 0 0 {name=M13 l=0.5u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -350 0 0 {name=l3 sig_type=std_logic lab=CM}
C {lab_pin.sym} 470 -350 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {load source, gate at the drain CM;
carries 3/4 of the pair current} 250 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -350 0 1 {name=M14 l=0.5u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -350 0 1 {name=l5 sig_type=std_logic lab=CM}
C {lab_pin.sym} 930 -350 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 470 -320 470 -260 {lab=OUTP}
N 470 -260 470 -180 {lab=OUTP}
N 380 -260 470 -260 {lab=OUTP}
N 470 -260 560 -260 {lab=OUTP}
N 930 -320 930 -260 {lab=OUTN}
N 930 -260 930 -180 {lab=OUTN}
N 930 -260 1020 -260 {lab=OUTN}
N 840 -260 930 -260 {lab=OUTN}
C {sg13g2_pr/rppd.sym} 560 -230 0 0 {name=R6 w=1e-6 l=71.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 -230 0 0 {name=R7 w=1e-6 l=71.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RL 18.6 kohm, differential load,
also senses the drain CM} 580 -300 0 0 0.2 0.2 {}
N 560 -200 700 -200 {lab=CM}
N 700 -200 840 -200 {lab=CM}
C {lab_pin.sym} 700 -200 0 0 {name=l7 sig_type=std_logic lab=CM}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -170 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -170 0 0 {name=l8 sig_type=std_logic lab=PD}
C {lab_pin.sym} 700 -170 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -140 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {drains to VSS in PD so the
next coupling caps start empty} 720 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -120 0 0 {name=C1 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
N 40 -90 100 -90 {lab=INP}
T {10 pF coupling, a 100 kHz
high-pass with Rp; bottom
plate to the driver} -100 -60 0 0 0.2 0.2 {}
N 100 -150 200 -150 {lab=GP}
N 200 -150 280 -150 {lab=GP}
N 280 -150 430 -150 {lab=GP}
N 200 -180 200 -150 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -210 0 0 {name=M1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -240 0 1 {name=l11 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 160 -210 0 0 {name=l12 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 200 -210 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {FAST snap, Ron*C 22 ns at tt,
32 ns at ss_cold; narrow to keep
its charge kick at release small;
it also holds the gate quiet,
which keeps its level at release} 20 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 280 -120 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -90 0 0 {name=l14 sig_type=std_logic lab=VCM}
T {Rp 163 kohm,
gate return to VCM} 180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -150 0 0 {name=M3 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {pair, L and density
of the bias core} 480 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -150 0 1 {name=M4 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 -150 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 970 -150 1120 -150 {lab=GN}
N 1120 -150 1200 -150 {lab=GN}
N 1200 -150 1300 -150 {lab=GN}
N 1200 -180 1200 -150 {lab=GN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -210 0 1 {name=M2 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -240 0 0 {name=l17 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1240 -210 0 1 {name=l18 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 1200 -210 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 1120 -120 0 0 {name=R2 w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -90 0 0 {name=l20 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 1300 -120 0 0 {name=C2 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
N 1300 -90 1360 -90 {lab=INN}
N 470 -120 470 -90 {lab=SP}
N 380 -120 470 -120 {lab=SP}
N 380 -120 380 -90 {lab=SP}
C {sg13g2_pr/rppd.sym} 470 -60 0 0 {name=R3 w=1e-6 l=3.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Rf half, sets the 14 dB gain} 490 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -60 0 0 {name=M6 l=1u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -60 0 0 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 -60 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {tail, 10x the IB diode;
8u fingers, as the diode's} 240 -20 0 0 0.2 0.2 {}
N 380 -30 380 0 {lab=TP}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 30 0 0 {name=M8 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l23 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 380 30 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 60 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {tail footer} 400 50 0 0 0.2 0.2 {}
N 930 -120 930 -90 {lab=SN}
N 930 -120 1020 -120 {lab=SN}
N 1020 -120 1020 -90 {lab=SN}
C {sg13g2_pr/rppd.sym} 930 -60 0 0 {name=R4 w=1e-6 l=3.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -60 0 1 {name=M7 l=1u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -60 0 1 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 -60 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 1020 -30 1020 0 {lab=TN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 30 0 1 {name=M9 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l28 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1020 30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 60 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 470 -30 600 -30 {lab=DA}
N 600 -30 700 -30 {lab=DA}
N 600 30 700 30 {lab=DB}
N 700 30 930 30 {lab=DB}
N 930 -30 930 30 {lab=DB}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R5 w=1e-6 l=146e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Rb 38 kohm, brings
the stage to 0 dB} 720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 0 0 0 {name=l31 sig_type=std_logic lab=S}
C {lab_pin.sym} 600 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {bypass, Ron well below Rf} 520 50 0 0 0.2 0.2 {}
N 140 100 140 70 {lab=IB}
N 140 70 180 70 {lab=IB}
N 180 70 280 70 {lab=IB}
N 180 40 180 70 {lab=IB}
C {lab_pin.sym} 180 40 0 0 {name=l33 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 100 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {IB diode, 5 uA} 30 120 0 0 0.2 0.2 {}
N 180 130 180 160 {lab=NF}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 190 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 190 0 0 {name=l35 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 180 190 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 220 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {footer, same drop as
the tail footers} 200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 100 0 0 {name=l38 sig_type=std_logic lab=PD}
C {lab_pin.sym} 280 100 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 130 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {diode node to VSS in PD} 300 110 0 0 0.2 0.2 {}
C {lab_wire.sym} 700 -400 0 0 {name=l50 sig_type=std_logic lab=HD}
C {lab_wire.sym} 200 -150 0 0 {name=l51 sig_type=std_logic lab=GP}
C {lab_wire.sym} 1200 -150 0 0 {name=l52 sig_type=std_logic lab=GN}
C {lab_wire.sym} 470 -120 0 0 {name=l53 sig_type=std_logic lab=SP}
C {lab_wire.sym} 930 -120 0 0 {name=l54 sig_type=std_logic lab=SN}
C {lab_wire.sym} 380 0 0 0 {name=l55 sig_type=std_logic lab=TP}
C {lab_wire.sym} 1020 0 0 0 {name=l56 sig_type=std_logic lab=TN}
C {lab_wire.sym} 600 -30 0 0 {name=l57 sig_type=std_logic lab=DA}
C {lab_wire.sym} 700 30 0 0 {name=l58 sig_type=std_logic lab=DB}
C {lab_wire.sym} 180 160 0 0 {name=l59 sig_type=std_logic lab=NF}
