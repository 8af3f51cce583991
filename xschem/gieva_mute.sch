v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 80 -180 420 -180 {lab=INP}
N 220 -180 220 -130 {lab=INP}
N 420 -180 420 -130 {lab=INP}
N 80 -20 420 -20 {lab=INN}
N 220 -70 220 -20 {lab=INN}
N 420 -70 420 -20 {lab=INN}
N 120 -100 180 -100 {lab=FAST}
N 320 -100 380 -100 {lab=FASTB}
C {ipin.sym} 80 -180 0 0 {name=p1 lab=INP}
C {ipin.sym} 80 -20 0 0 {name=p2 lab=INN}
C {ipin.sym} 120 -100 0 0 {name=p3 lab=FAST}
C {ipin.sym} 320 -100 0 0 {name=p4 lab=FASTB}
C {iopin.sym} 560 -260 0 0 {name=p5 lab=VDD}
C {iopin.sym} 560 -220 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M1 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -100 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M2 l=0.13u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -100 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {input mute, on while FAST re-zeroes the coupled nodes} 80 -320 0 0 0.3 0.3 {}
T {both halves: the input sits at 0.6 V, where neither
device alone has gate drive at ss_cold} 80 -290 0 0 0.2 0.2 {}
T {150 ohm at ss_cold, 7 ohm at ff_hot, against the
2 x 500 ohm source, so the coupled nodes settle to
their DC level and not to the tone's phase at release} 460 -140 0 0 0.2 0.2 {}
