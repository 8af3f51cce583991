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
in the device models. A value within 2x of its estimate stays.} 1300 -840 0 0 0.2 0.2 {}
T {Active peak detector: PKP and PKN hold the peaks of OUTP and OUTN above VM, so their mean ignores a differential offset} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -680 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=VM}
C {opin.sym} -400 -625 0 0 {name=p4 lab=PKP}
C {opin.sym} -400 -615 0 0 {name=p12 lab=PKN}
C {ipin.sym} -400 -600 0 0 {name=p5 lab=PKRST}
C {ipin.sym} -400 -580 0 0 {name=p6 lab=FAST}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=IB}
C {ipin.sym} -400 -540 0 0 {name=p8 lab=PD}
C {ipin.sym} -400 -520 0 0 {name=p9 lab=PDB}
C {iopin.sym} -400 -500 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p11 lab=VSS}
T {AC coupling: 1 pF into 1 Mohm, 160 kHz; output offset never reaches the detector} -200 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -650 0 0 {name=CCP model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -680 0 0 {name=l1 lab=DP}
C {lab_pin.sym} -200 -620 0 0 {name=l2 lab=FP}
C {sg13g2_pr/cap_cmim.sym} -100 -650 0 0 {name=CCN model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -680 0 0 {name=l3 lab=DN}
C {lab_pin.sym} -100 -620 0 0 {name=l4 lab=FN}
C {sg13g2_pr/rhigh.sym} -200 -500 0 0 {name=RBP w=0.5e-6 l=338e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -530 0 0 {name=l5 lab=DP}
C {lab_pin.sym} -200 -470 0 0 {name=l6 lab=VM}
C {sg13g2_pr/rhigh.sym} -100 -500 0 0 {name=RBN w=0.5e-6 l=338e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -530 0 0 {name=l7 lab=DN}
C {lab_pin.sym} -100 -470 0 0 {name=l8 lab=VM}
T {FAST snaps the coupled nodes while the channel is quiet} -200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -350 0 0 {name=MNFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -380 0 0 {name=l9 lab=DP}
C {lab_pin.sym} -220 -350 0 0 {name=l10 lab=FAST}
C {lab_pin.sym} -180 -320 0 0 {name=l11 lab=VM}
C {lab_pin.sym} -180 -350 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -350 0 0 {name=MNFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -380 0 0 {name=l13 lab=DN}
C {lab_pin.sym} -120 -350 0 0 {name=l14 lab=FAST}
C {lab_pin.sym} -80 -320 0 0 {name=l15 lab=VM}
C {lab_pin.sym} -80 -350 0 0 {name=l16 lab=VSS}
T {bias: 5 uA in, 1 uA to the PMOS diode} -200 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -180 0 0 {name=MN0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -210 0 0 {name=l17 lab=IB}
C {lab_pin.sym} -220 -180 0 0 {name=l18 lab=IB}
C {lab_pin.sym} -180 -150 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -180 -180 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -180 0 0 {name=MN1 l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -210 0 0 {name=l21 lab=BP}
C {lab_pin.sym} -120 -180 0 0 {name=l22 lab=IB}
C {lab_pin.sym} -80 -150 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -80 -180 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l25 lab=IB}
C {lab_pin.sym} -20 -180 0 0 {name=l26 lab=PD}
C {lab_pin.sym} 20 -150 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 -180 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -650 0 0 {name=MP0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -680 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 80 -650 0 0 {name=l30 lab=BP}
C {lab_pin.sym} 120 -620 0 0 {name=l31 lab=BP}
C {lab_pin.sym} 120 -650 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -520 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -550 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 80 -520 0 0 {name=l34 lab=PDB}
C {lab_pin.sym} 120 -490 0 0 {name=l35 lab=BP}
C {lab_pin.sym} 120 -520 0 0 {name=l36 lab=VDD}
T {OTA A on OUTP: 4 uA tail, XA rises while DP is above PK. Long pair and mirror, since the OTA's gain sets how far the hold settles from the peak as the charger's threshold moves over corners. Pair wells on VDD, not on TA: TA follows DP down by up to 0.2 V each cycle, and through the off device's gate-to-well capacitance a TA well pulled the hold down by 10 mV} 250 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -650 0 0 {name=MPTA l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -680 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 230 -650 0 0 {name=l38 lab=BP}
C {lab_pin.sym} 270 -620 0 0 {name=l39 lab=TA}
C {lab_pin.sym} 270 -650 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -500 0 0 {name=MPA1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -530 0 0 {name=l41 lab=TA}
C {lab_pin.sym} 230 -500 0 0 {name=l42 lab=DP}
C {lab_pin.sym} 270 -470 0 0 {name=l43 lab=DA}
C {lab_pin.sym} 270 -500 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MPA2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l45 lab=TA}
C {lab_pin.sym} 380 -500 0 0 {name=l46 lab=PKP}
C {lab_pin.sym} 420 -470 0 0 {name=l47 lab=XA}
C {lab_pin.sym} 420 -500 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -350 0 0 {name=MNA1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -380 0 0 {name=l49 lab=DA}
C {lab_pin.sym} 230 -350 0 0 {name=l50 lab=DA}
C {lab_pin.sym} 270 -320 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 270 -350 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -350 0 0 {name=MNA2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l53 lab=XA}
C {lab_pin.sym} 380 -350 0 0 {name=l54 lab=DA}
C {lab_pin.sym} 420 -320 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 -350 0 0 {name=l56 lab=VSS}
T {charger: pulls PKP up only. W/L of 1/2 so it is firmly off a few mV below the peak even at ff, 85 C, where a wider one kept charging PKP above the peak; small Cgs, so little kick after each peak} 550 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -650 0 0 {name=MNCA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -680 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 530 -650 0 0 {name=l58 lab=XA}
C {lab_pin.sym} 570 -620 0 0 {name=l59 lab=PKP}
C {lab_pin.sym} 570 -650 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -350 0 0 {name=MNXA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -380 0 0 {name=l61 lab=XA}
C {lab_pin.sym} 530 -350 0 0 {name=l62 lab=PD}
C {lab_pin.sym} 570 -320 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 570 -350 0 0 {name=l64 lab=VSS}
T {OTA B on OUTN, the same} 700 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -650 0 0 {name=MPTB l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -680 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 680 -650 0 0 {name=l66 lab=BP}
C {lab_pin.sym} 720 -620 0 0 {name=l67 lab=TB}
C {lab_pin.sym} 720 -650 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=MPB1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l69 lab=TB}
C {lab_pin.sym} 680 -500 0 0 {name=l70 lab=DN}
C {lab_pin.sym} 720 -470 0 0 {name=l71 lab=DB}
C {lab_pin.sym} 720 -500 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -500 0 0 {name=MPB2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -530 0 0 {name=l73 lab=TB}
C {lab_pin.sym} 830 -500 0 0 {name=l74 lab=PKN}
C {lab_pin.sym} 870 -470 0 0 {name=l75 lab=XB}
C {lab_pin.sym} 870 -500 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -350 0 0 {name=MNB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 0 {name=l77 lab=DB}
C {lab_pin.sym} 680 -350 0 0 {name=l78 lab=DB}
C {lab_pin.sym} 720 -320 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 720 -350 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -350 0 0 {name=MNB2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -380 0 0 {name=l81 lab=XB}
C {lab_pin.sym} 830 -350 0 0 {name=l82 lab=DB}
C {lab_pin.sym} 870 -320 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 870 -350 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -650 0 0 {name=MNCB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -680 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 980 -650 0 0 {name=l86 lab=XB}
C {lab_pin.sym} 1020 -620 0 0 {name=l87 lab=PKN}
C {lab_pin.sym} 1020 -650 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -350 0 0 {name=MNXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 0 {name=l89 lab=XB}
C {lab_pin.sym} 980 -350 0 0 {name=l90 lab=PD}
C {lab_pin.sym} 1020 -320 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1020 -350 0 0 {name=l92 lab=VSS}
T {hold 0.5 pF each; PKRST returns them to VM in one clock} 1150 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1150 -650 0 0 {name=CPKP model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 -680 0 0 {name=l93 lab=PKP}
C {lab_pin.sym} 1150 -620 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -500 0 0 {name=MNRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -530 0 0 {name=l95 lab=PKP}
C {lab_pin.sym} 1130 -500 0 0 {name=l96 lab=PKRST}
C {lab_pin.sym} 1170 -470 0 0 {name=l97 lab=VM}
C {lab_pin.sym} 1170 -500 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -650 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
T {DP: 90 um route,
14 um of strips
and gate row,
about 15 fF} 1312 -675 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -680 0 0 {name=l99 lab=DP}
C {lab_pin.sym} 1300 -620 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -650 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {DN: as DP,
about 15 fF} 1412 -675 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -680 0 0 {name=l101 lab=DN}
C {lab_pin.sym} 1400 -620 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -500 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {XA: 40 um route,
14 um of strips
and gate row,
about 10 fF} 1312 -525 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -530 0 0 {name=l103 lab=XA}
C {lab_pin.sym} 1300 -470 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -500 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
T {XB: as XA,
about 10 fF} 1412 -525 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -530 0 0 {name=l105 lab=XB}
C {lab_pin.sym} 1400 -470 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 -500 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
T {PKP: 380 um to
and along the five
comparators, 40 um
here, gate rows
56 um, about 65 fF} 1512 -525 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -530 0 0 {name=l107 lab=PKP}
C {lab_pin.sym} 1500 -470 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1250 -650 0 0 {name=CPKN model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -680 0 0 {name=l109 lab=PKN}
C {lab_pin.sym} 1250 -620 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -400 0 0 {name=MNRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 0 {name=l111 lab=PKN}
C {lab_pin.sym} 1230 -400 0 0 {name=l112 lab=PKRST}
C {lab_pin.sym} 1270 -370 0 0 {name=l113 lab=VM}
C {lab_pin.sym} 1270 -400 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 -500 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
T {PKN: as PKP,
about 65 fF} 1612 -525 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -530 0 0 {name=l115 lab=PKN}
C {lab_pin.sym} 1600 -470 0 0 {name=l116 lab=VSS}
T {input filter: 10 kohm and 1 pF, 16 MHz. Takes the ADC's sampling spikes off the output before the detector can hold them, at 0.03 dB of the 2 MHz tone} 1800 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -650 0 0 {name=RFP w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -680 0 0 {name=l117 lab=OUTP}
C {lab_pin.sym} 1800 -620 0 0 {name=l118 lab=FP}
C {sg13g2_pr/rppd.sym} 1900 -650 0 0 {name=RFN w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -680 0 0 {name=l119 lab=OUTN}
C {lab_pin.sym} 1900 -620 0 0 {name=l120 lab=FN}
C {sg13g2_pr/cap_cmim.sym} 1800 -500 0 0 {name=CFP model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -530 0 0 {name=l121 lab=FP}
C {lab_pin.sym} 1800 -470 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 -500 0 0 {name=CFN model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -530 0 0 {name=l123 lab=FN}
C {lab_pin.sym} 1900 -470 0 0 {name=l124 lab=VSS}
