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
in the device models. A value within 2x of its estimate stays.} 240 -600 0 0 0.2 0.2 {}
N 620 -600 620 -570 {lab=VDD}
N -400 -600 620 -600 {lab=VDD}
N 620 -510 620 -480 {lab=VH}
N 360 -480 440 -480 {lab=VH}
N 440 -480 620 -480 {lab=VH}
N 620 -480 820 -480 {lab=VH}
N 440 -480 440 -450 {lab=VH}
N 820 -480 820 -450 {lab=VH}
N 480 -420 500 -420 {lab=D1}
N 500 -420 780 -420 {lab=D1}
N 440 -390 440 -360 {lab=D1}
N 440 -360 500 -360 {lab=D1}
N 500 -360 500 -420 {lab=D1}
N 500 -360 560 -360 {lab=D1}
N 440 -360 440 -330 {lab=D1}
N 820 -390 820 -360 {lab=VOUT}
N 820 -360 820 -330 {lab=VOUT}
N 820 -360 1000 -360 {lab=VOUT}
N 1000 -360 1000 -330 {lab=VOUT}
N 1000 -360 1160 -360 {lab=VOUT}
N 1160 -360 1160 -330 {lab=VOUT}
N 1160 -360 1240 -360 {lab=VOUT}
N 360 -300 400 -300 {lab=VIN}
N 860 -300 900 -300 {lab=VFB}
N 440 -270 440 -240 {lab=T}
N 820 -270 820 -240 {lab=T}
N 440 -240 620 -240 {lab=T}
N 620 -240 720 -240 {lab=T}
N 720 -240 820 -240 {lab=T}
N 620 -240 620 -210 {lab=T}
N 620 -150 620 -110 {lab=F2}
N -320 -300 -320 -240 {lab=IB}
N -320 -240 -320 -210 {lab=IB}
N -320 -240 -200 -240 {lab=IB}
N -200 -240 -200 -180 {lab=IB}
N -280 -180 -200 -180 {lab=IB}
N -200 -180 -60 -180 {lab=IB}
N -60 -180 580 -180 {lab=IB}
N -60 -180 -60 -150 {lab=IB}
N -320 -150 -320 -110 {lab=F1}
N -320 -50 -320 0 {lab=VSS}
N -60 -90 -60 0 {lab=VSS}
N 620 -50 620 0 {lab=VSS}
N 1000 -270 1000 0 {lab=VSS}
N 1160 -270 1160 0 {lab=VSS}
N -400 0 -320 0 {lab=VSS}
N -320 0 -60 0 {lab=VSS}
N -60 0 620 0 {lab=VSS}
N 620 0 1000 0 {lab=VSS}
N 1000 0 1160 0 {lab=VSS}
C {ipin.sym} 360 -300 0 0 {name=p1 lab=VIN}
C {opin.sym} 1240 -360 0 0 {name=p2 lab=VOUT}
C {ipin.sym} 900 -300 0 1 {name=p8 lab=VFB}
C {iopin.sym} -320 -300 3 0 {name=p3 lab=IB}
C {ipin.sym} -440 -420 0 0 {name=p4 lab=PD}
C {ipin.sym} -440 -380 0 0 {name=p5 lab=PDB}
C {iopin.sym} -400 -600 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 0 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -180 0 1 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -180 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {IB diode, 5 uA from gieva_bias} -520 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -80 0 1 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l2 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -320 -80 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {footer} -440 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -120 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -120 0 0 {name=l4 sig_type=std_logic lab=PD}
C {lab_pin.sym} -60 -120 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {IB to VSS in PD} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=M4 l=1u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {tail, 12 diode units, 60 uA: after a supply ramp VCM must charge every coupled gate through the FAST switches, and at ss_cold 30 uA left the gates 13 mV short when FAST fell} 660 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=M5 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -80 0 0 {name=l7 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 620 -80 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {footer, wide for the tail} 660 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -300 0 0 {name=M6 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -300 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {pair at the replica's density,
so the tail keeps its Vds} 240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 1 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -300 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {feedback side, VFB joins VOUT
in the parent} 880 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -420 0 1 {name=M8 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -420 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -420 0 0 {name=M9 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -420 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {mirror, long for a low offset} 580 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -540 0 0 {name=M10 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -540 0 0 {name=l13 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 -540 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {header} 660 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -300 0 0 {name=l15 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1160 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {VOUT to VSS in PD} 1180 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {2.4 pF, dominant pole
and decoupling of VCM} 1020 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 -330 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {D1: 45 um route,
34 um of strips and
gate rows, 18 fF} 575 -355 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -300 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 -210 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
T {T: 40 um route,
drains of M4 and
sources of the pair,
48 um, about 23 fF} 735 -235 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -180 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 -450 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
T {VH: 24 um route,
21 um of strips,
about 11 fF} 375 -475 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -420 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 540 -480 0 0 {name=l20 sig_type=std_logic lab=VH}
C {lab_wire.sym} 640 -420 0 0 {name=l21 sig_type=std_logic lab=D1}
C {lab_wire.sym} 540 -240 0 0 {name=l22 sig_type=std_logic lab=T}
C {lab_wire.sym} -320 -130 0 0 {name=l23 sig_type=std_logic lab=F1}
C {lab_wire.sym} 620 -130 0 0 {name=l24 sig_type=std_logic lab=F2}
