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
0.6 of that at 0.8 V.} 0 -820 0 0 0.2 0.2 {}
T {gieva_fbnet: input followers and tapped feedback strings of the fine stage} 0 -860 0 0 0.4 0.4 {}
C {ipin.sym} 0 30 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 1010 0 0 {name=p2 lab=INN}
C {opin.sym} 2920 -510 0 0 {name=p3 lab=SUMP}
C {opin.sym} 2920 1490 0 0 {name=p4 lab=SUMN}
C {ipin.sym} 2920 980 0 1 {name=p5 lab=OUTP}
C {ipin.sym} 2920 0 0 1 {name=p6 lab=OUTN}
C {ipin.sym} 80 -700 0 0 {name=p7 lab=T0}
C {ipin.sym} 80 -670 0 0 {name=p8 lab=T1}
C {ipin.sym} 80 -640 0 0 {name=p9 lab=T2}
C {ipin.sym} 80 -610 0 0 {name=p10 lab=FASTB}
C {ipin.sym} 0 520 0 0 {name=p11 lab=IB}
C {ipin.sym} 80 -580 0 0 {name=p12 lab=PD}
C {ipin.sym} 80 -550 0 0 {name=p13 lab=PDB}
C {iopin.sym} 80 -740 0 1 {name=p14 lab=VDD}
C {iopin.sym} 80 -500 0 1 {name=p15 lab=VSS}
N 0 30 70 30 {}
N 0 520 160 520 {}
N 0 1010 70 1010 {}
N 80 -740 320 -740 {}
N 80 -500 320 -500 {}
N 130 30 220 30 {}
N 130 1010 220 1010 {}
N 160 120 220 120 {}
N 160 520 300 520 {}
N 160 1100 220 1100 {}
N 220 -620 260 -620 {}
N 220 30 220 60 {}
N 220 30 300 30 {}
N 220 120 460 120 {}
N 220 1010 220 1040 {}
N 220 1010 300 1010 {}
N 220 1100 460 1100 {}
N 260 -680 260 -620 {}
N 260 -680 280 -680 {}
N 260 -620 260 -560 {}
N 260 -560 280 -560 {}
N 300 30 460 30 {}
N 300 520 300 550 {}
N 300 520 380 520 {}
N 300 610 300 635 {}
N 300 635 300 640 {}
N 300 1010 460 1010 {}
N 320 -740 320 -710 {}
N 320 -740 560 -740 {}
N 320 -650 320 -620 {}
N 320 -620 320 -590 {}
N 320 -620 360 -620 {}
N 320 -530 320 -500 {}
N 320 -500 560 -500 {}
N 340 580 380 580 {}
N 380 520 380 580 {}
N 380 580 460 580 {}
N 440 460 440 510 {}
N 440 460 460 460 {}
N 440 510 500 510 {}
N 460 -620 500 -620 {}
N 460 30 460 60 {}
N 460 30 560 30 {}
N 460 320 500 320 {}
N 460 1010 460 1040 {}
N 460 1010 560 1010 {}
N 500 -680 500 -620 {}
N 500 -680 520 -680 {}
N 500 -620 500 -560 {}
N 500 -560 520 -560 {}
N 500 320 500 340 {}
N 500 320 800 320 {}
N 500 400 500 415 {}
N 500 415 500 430 {}
N 500 490 500 510 {}
N 500 510 500 530 {}
N 500 530 500 550 {}
N 500 530 640 530 {}
N 500 610 500 635 {}
N 500 635 500 640 {}
N 560 -740 560 -710 {}
N 560 -740 800 -740 {}
N 560 -650 560 -620 {}
N 560 -620 560 -590 {}
N 560 -620 600 -620 {}
N 560 -530 560 -500 {}
N 560 -500 800 -500 {}
N 560 30 680 30 {}
N 560 1010 680 1010 {}
N 640 530 800 530 {}
N 700 -620 740 -620 {}
N 720 -120 720 -105 {}
N 720 -105 720 -90 {}
N 720 -30 720 0 {}
N 720 0 760 0 {}
N 720 860 720 875 {}
N 720 875 720 890 {}
N 720 950 720 980 {}
N 720 980 760 980 {}
N 740 -680 740 -620 {}
N 740 -680 760 -680 {}
N 740 -620 740 -560 {}
N 740 -560 760 -560 {}
N 760 0 800 0 {}
N 760 980 800 980 {}
N 800 -740 800 -710 {}
N 800 -740 1040 -740 {}
N 800 -650 800 -620 {}
N 800 -620 800 -590 {}
N 800 -620 840 -620 {}
N 800 -530 800 -500 {}
N 800 -500 1040 -500 {}
N 800 0 930 0 {}
N 800 320 800 340 {}
N 800 400 800 530 {}
N 800 980 930 980 {}
N 940 -620 980 -620 {}
N 980 -680 980 -620 {}
N 980 -680 1000 -680 {}
N 980 -620 980 -560 {}
N 980 -560 1000 -560 {}
N 990 0 1060 0 {}
N 990 980 1060 980 {}
N 1020 280 1020 460 {}
N 1020 280 1260 280 {}
N 1020 460 1040 460 {}
N 1040 -740 1040 -710 {}
N 1040 -650 1040 -620 {}
N 1040 -620 1040 -590 {}
N 1040 -620 1080 -620 {}
N 1040 -530 1040 -500 {}
N 1060 -190 1060 -160 {}
N 1060 -190 1160 -190 {}
N 1060 -100 1060 0 {}
N 1060 0 1130 0 {}
N 1060 980 1060 1080 {}
N 1060 980 1130 980 {}
N 1060 1140 1060 1170 {}
N 1060 1170 1160 1170 {}
N 1080 490 1080 520 {}
N 1080 520 1080 550 {}
N 1080 520 1160 520 {}
N 1080 610 1080 625 {}
N 1080 625 1080 640 {}
N 1160 -350 1160 -320 {}
N 1160 -350 1360 -350 {}
N 1160 -260 1160 -190 {}
N 1160 -190 1260 -190 {}
N 1160 520 1260 520 {}
N 1160 1170 1160 1240 {}
N 1160 1170 1260 1170 {}
N 1160 1300 1160 1330 {}
N 1160 1330 1360 1330 {}
N 1190 0 1260 0 {}
N 1190 980 1260 980 {}
N 1260 -190 1260 -160 {}
N 1260 -100 1260 0 {}
N 1260 0 1330 0 {}
N 1260 280 1800 280 {}
N 1260 520 1380 520 {}
N 1260 980 1260 1080 {}
N 1260 980 1330 980 {}
N 1260 1140 1260 1170 {}
N 1360 -510 1360 -480 {}
N 1360 -510 2160 -510 {}
N 1360 -420 1360 -350 {}
N 1360 -350 1560 -350 {}
N 1360 1330 1360 1400 {}
N 1360 1330 1560 1330 {}
N 1360 1460 1360 1490 {}
N 1360 1490 2160 1490 {}
N 1380 520 1480 520 {}
N 1390 0 1460 0 {}
N 1390 980 1460 980 {}
N 1460 -190 1460 -160 {}
N 1460 -190 1560 -190 {}
N 1460 -100 1460 0 {}
N 1460 0 1530 0 {}
N 1460 980 1460 1080 {}
N 1460 980 1530 980 {}
N 1460 1140 1460 1170 {}
N 1460 1170 1560 1170 {}
N 1480 520 1580 520 {}
N 1560 -350 1560 -320 {}
N 1560 -260 1560 -190 {}
N 1560 -190 1660 -190 {}
N 1560 1170 1560 1240 {}
N 1560 1170 1660 1170 {}
N 1560 1300 1560 1330 {}
N 1580 520 1580 580 {}
N 1580 580 1620 580 {}
N 1590 0 1660 0 {}
N 1590 980 1660 980 {}
N 1660 -190 1660 -160 {}
N 1660 -100 1660 0 {}
N 1660 0 1730 0 {}
N 1660 400 1660 415 {}
N 1660 415 1660 430 {}
N 1660 490 1660 520 {}
N 1660 520 1660 550 {}
N 1660 520 1720 520 {}
N 1660 980 1660 1080 {}
N 1660 980 1730 980 {}
N 1660 1140 1660 1170 {}
N 1720 520 1800 520 {}
N 1790 0 1860 0 {}
N 1790 980 1860 980 {}
N 1800 280 1900 280 {}
N 1800 520 2160 520 {}
N 1860 -190 1860 -160 {}
N 1860 -190 1960 -190 {}
N 1860 -100 1860 0 {}
N 1860 0 1930 0 {}
N 1860 980 1860 1080 {}
N 1860 980 1930 980 {}
N 1860 1140 1860 1170 {}
N 1860 1170 1960 1170 {}
N 1900 280 2000 280 {}
N 1960 -350 1960 -320 {}
N 1960 -350 2160 -350 {}
N 1960 -260 1960 -190 {}
N 1960 -190 2060 -190 {}
N 1960 1170 1960 1240 {}
N 1960 1170 2060 1170 {}
N 1960 1300 1960 1330 {}
N 1960 1330 2160 1330 {}
N 1990 0 2060 0 {}
N 1990 980 2060 980 {}
N 2000 280 2100 280 {}
N 2060 -190 2060 -160 {}
N 2060 -100 2060 0 {}
N 2060 0 2130 0 {}
N 2060 980 2060 1080 {}
N 2060 980 2130 980 {}
N 2060 1140 2060 1170 {}
N 2100 280 2100 475 {}
N 2100 475 2200 475 {}
N 2160 -510 2160 -480 {}
N 2160 -510 2560 -510 {}
N 2160 -420 2160 -350 {}
N 2160 -350 2360 -350 {}
N 2160 1330 2160 1400 {}
N 2160 1330 2360 1330 {}
N 2160 1460 2160 1490 {}
N 2160 1490 2560 1490 {}
N 2190 0 2260 0 {}
N 2190 980 2260 980 {}
N 2200 370 2200 400 {}
N 2200 370 2360 370 {}
N 2200 460 2200 475 {}
N 2200 475 2200 490 {}
N 2200 550 2200 580 {}
N 2200 580 2280 580 {}
N 2240 430 2300 430 {}
N 2260 -190 2260 -160 {}
N 2260 -190 2360 -190 {}
N 2260 -100 2260 0 {}
N 2260 0 2330 0 {}
N 2260 980 2260 1080 {}
N 2260 980 2330 980 {}
N 2260 1140 2260 1170 {}
N 2260 1170 2360 1170 {}
N 2280 580 2320 580 {}
N 2280 640 2280 655 {}
N 2280 655 2280 670 {}
N 2300 430 2300 475 {}
N 2300 430 2320 430 {}
N 2300 475 2360 475 {}
N 2320 580 2360 580 {}
N 2360 -350 2360 -320 {}
N 2360 -260 2360 -190 {}
N 2360 -190 2460 -190 {}
N 2360 370 2360 400 {}
N 2360 370 2560 370 {}
N 2360 460 2360 475 {}
N 2360 475 2360 490 {}
N 2360 475 2480 475 {}
N 2360 550 2360 580 {}
N 2360 1170 2360 1240 {}
N 2360 1170 2460 1170 {}
N 2360 1300 2360 1330 {}
N 2390 0 2460 0 {}
N 2390 980 2460 980 {}
N 2400 520 2600 520 {}
N 2460 -190 2460 -160 {}
N 2460 -100 2460 0 {}
N 2460 0 2530 0 {}
N 2460 980 2460 1080 {}
N 2460 980 2530 980 {}
N 2460 1140 2460 1170 {}
N 2480 475 2560 475 {}
N 2560 -510 2920 -510 {}
N 2560 370 2560 400 {}
N 2560 460 2560 475 {}
N 2560 1490 2920 1490 {}
N 2590 0 2760 0 {}
N 2590 980 2760 980 {}
N 2600 520 2680 520 {}
N 2680 520 2760 520 {}
N 2760 0 2760 410 {}
N 2760 0 2920 0 {}
N 2760 470 2760 520 {}
N 2760 520 2760 570 {}
N 2760 630 2760 980 {}
N 2760 980 2920 980 {}
C {sg13g2_pr/cap_cmim.sym} 100 30 3 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 220 90 0 0 {name=R1 w=0.5e-6 l=169e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 90 0 0 {name=M30 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l1 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 460 90 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 60 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
T {GP: 80 um route, 16 um of
strips and gate row, top
plate lead 2 fF, about 16 fF.
C3 is to be drawn with its
top plate on GP, as in
gieva_coarse. Its bottom
plate would add 13 fF here.} 540 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 90 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 30 0 0 {name=M11 l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 120 0 0 {name=l4 sig_type=std_logic lab=VG}
C {lab_wire.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=BP}
C {lab_pin.sym} 720 60 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=M10 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -60 0 0 {name=l8 sig_type=std_logic lab=PB}
C {lab_pin.sym} 720 -60 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=M9 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -150 0 0 {name=l10 sig_type=std_logic lab=PD}
C {lab_pin.sym} 720 -150 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -180 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 720 -105 0 0 {name=l13 sig_type=std_logic lab=HP}
C {sg13g2_pr/cap_cpara.sym} 800 30 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
T {BP: 30 um route,
26 um of strips,
well of M11 9 fF,
about 22 fF} 780 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 60 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 960 0 3 1 {name=R3 w=1e-6 l=2.919e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 0 3 1 {name=R4 w=1e-6 l=7.987e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1360 0 3 1 {name=R5 w=1e-6 l=9.203e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1560 0 3 1 {name=R6 w=1e-6 l=1.040e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1760 0 3 1 {name=R7 w=1e-6 l=1.151e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1960 0 3 1 {name=R8 w=1e-6 l=1.244e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2160 0 3 1 {name=R9 w=1e-6 l=1.312e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2360 0 3 1 {name=R10 w=1e-6 l=1.348e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2560 0 3 1 {name=R11 w=1e-6 l=1.197e-04 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=BP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -130 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l16 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1060 -130 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=TP7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -130 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l19 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1260 -130 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1260 0 0 0 {name=l21 sig_type=std_logic lab=TP6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -130 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l22 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1460 -130 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1460 0 0 0 {name=l24 sig_type=std_logic lab=TP5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -130 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l25 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1660 -130 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1660 0 0 0 {name=l27 sig_type=std_logic lab=TP4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -130 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l28 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1860 -130 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1860 0 0 0 {name=l30 sig_type=std_logic lab=TP3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -130 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l31 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2060 -130 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2060 0 0 0 {name=l33 sig_type=std_logic lab=TP2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -130 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l34 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 2260 -130 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2260 0 0 0 {name=l36 sig_type=std_logic lab=TP1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -130 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l37 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2460 -130 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2460 0 0 0 {name=l39 sig_type=std_logic lab=TP0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -290 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -290 0 0 {name=l40 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1160 -290 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1160 -190 0 0 {name=l42 sig_type=std_logic lab=AP3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -290 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 0 {name=l43 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1560 -290 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1560 -190 0 0 {name=l45 sig_type=std_logic lab=AP2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -290 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -290 0 0 {name=l46 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1960 -290 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1960 -190 0 0 {name=l48 sig_type=std_logic lab=AP1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -290 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -290 0 0 {name=l49 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2360 -290 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2360 -190 0 0 {name=l51 sig_type=std_logic lab=AP0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -450 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -450 0 0 {name=l52 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1360 -450 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1360 -350 0 0 {name=l54 sig_type=std_logic lab=BP1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -450 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -450 0 0 {name=l55 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2160 -450 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2160 -350 0 0 {name=l57 sig_type=std_logic lab=BP0}
C {sg13g2_pr/cap_cpara.sym} 2560 -480 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
T {SUMP: 80 um to the OTA
pair, its gate row and
strips 13 um, about 13 fF} 2540 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 -450 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 1010 3 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 220 1070 0 0 {name=R2 w=0.5e-6 l=169e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1070 0 0 {name=M31 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l59 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 460 1070 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 1040 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
T {GN: as GP,
about 16 fF} 540 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 1070 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1010 0 0 {name=M14 l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1100 0 0 {name=l62 sig_type=std_logic lab=VG}
C {lab_wire.sym} 300 1010 0 0 {name=l63 sig_type=std_logic lab=GN}
C {lab_pin.sym} 720 1010 0 1 {name=l64 sig_type=std_logic lab=BN}
C {lab_pin.sym} 720 1040 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 920 0 0 {name=M13 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 920 0 0 {name=l66 sig_type=std_logic lab=PB}
C {lab_pin.sym} 720 920 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 830 0 0 {name=M12 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 830 0 0 {name=l68 sig_type=std_logic lab=PD}
C {lab_pin.sym} 720 830 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 800 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 720 875 0 0 {name=l71 sig_type=std_logic lab=HN}
C {sg13g2_pr/cap_cpara.sym} 800 1010 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
T {BN: as BP,
about 22 fF} 780 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1040 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 960 980 3 0 {name=R12 w=1e-6 l=2.919e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 980 3 0 {name=R13 w=1e-6 l=7.987e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1360 980 3 0 {name=R14 w=1e-6 l=9.203e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1560 980 3 0 {name=R15 w=1e-6 l=1.040e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1760 980 3 0 {name=R16 w=1e-6 l=1.151e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1960 980 3 0 {name=R17 w=1e-6 l=1.244e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2160 980 3 0 {name=R18 w=1e-6 l=1.312e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2360 980 3 0 {name=R19 w=1e-6 l=1.348e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2560 980 3 0 {name=R20 w=1e-6 l=1.197e-04 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 760 980 0 0 {name=l73 sig_type=std_logic lab=BN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1110 2 1 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1110 0 0 {name=l74 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1060 1110 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1060 980 0 0 {name=l76 sig_type=std_logic lab=TN7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1110 2 1 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1110 0 0 {name=l77 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1260 1110 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1260 980 0 0 {name=l79 sig_type=std_logic lab=TN6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1110 2 1 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1110 0 0 {name=l80 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1460 1110 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1460 980 0 0 {name=l82 sig_type=std_logic lab=TN5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1110 2 1 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1110 0 0 {name=l83 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1660 1110 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1660 980 0 0 {name=l85 sig_type=std_logic lab=TN4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1110 2 1 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1110 0 0 {name=l86 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1860 1110 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1860 980 0 0 {name=l88 sig_type=std_logic lab=TN3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1110 2 1 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1110 0 0 {name=l89 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2060 1110 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2060 980 0 0 {name=l91 sig_type=std_logic lab=TN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1110 2 1 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1110 0 0 {name=l92 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 2260 1110 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2260 980 0 0 {name=l94 sig_type=std_logic lab=TN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1110 2 1 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1110 0 0 {name=l95 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2460 1110 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2460 980 0 0 {name=l97 sig_type=std_logic lab=TN0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1270 2 1 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 0 {name=l98 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1160 1270 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1160 1170 0 0 {name=l100 sig_type=std_logic lab=AN3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1270 2 1 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l101 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1560 1270 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1560 1170 0 0 {name=l103 sig_type=std_logic lab=AN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1270 2 1 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 0 {name=l104 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1960 1270 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1960 1170 0 0 {name=l106 sig_type=std_logic lab=AN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1270 2 1 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 0 {name=l107 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2360 1270 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2360 1170 0 0 {name=l109 sig_type=std_logic lab=AN0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1430 2 1 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1430 0 0 {name=l110 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1360 1430 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1360 1330 0 0 {name=l112 sig_type=std_logic lab=BN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1430 2 1 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1430 0 0 {name=l113 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2160 1430 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2160 1330 0 0 {name=l115 sig_type=std_logic lab=BN0}
C {sg13g2_pr/cap_cpara.sym} 2560 1520 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
T {SUMN: as SUMP,
about 13 fF} 2540 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 1550 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 550 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 0 {name=l117 sig_type=std_logic lab=PD}
C {lab_pin.sym} 160 550 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 580 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 580 0 1 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 580 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 670 0 1 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l121 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 300 670 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 700 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 580 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 580 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 670 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 670 0 0 {name=l125 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 500 670 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 700 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 635 0 0 {name=l128 sig_type=std_logic lab=BF}
C {lab_wire.sym} 500 635 0 0 {name=l129 sig_type=std_logic lab=MF}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 460 0 0 {name=M6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 460 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 370 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l131 sig_type=std_logic lab=PD}
C {lab_pin.sym} 500 370 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 500 415 0 0 {name=l133 sig_type=std_logic lab=DH}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 370 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 370 0 0 {name=l134 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 800 370 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 640 530 0 0 {name=l136 sig_type=std_logic lab=PB}
C {lab_pin.sym} 460 320 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 460 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 430 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 460 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 580 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 580 0 0 {name=l140 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1080 580 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 670 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 670 0 0 {name=l142 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1080 670 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 700 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1080 625 0 0 {name=l145 sig_type=std_logic lab=KF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 550 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l146 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1260 550 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 580 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1380 550 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 580 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1480 550 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
T {VG: 230 um route
over both inputs,
19 um of strips,
about 32 fF} 1460 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 580 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 370 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l151 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1660 370 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 340 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 460 0 0 {name=M16 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 460 0 0 {name=l154 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1660 460 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 580 0 0 {name=M17 l=0.2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 580 0 1 {name=l156 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1660 610 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1660 415 0 0 {name=l158 sig_type=std_logic lab=RH}
C {lab_wire.sym} 1160 520 0 0 {name=l159 sig_type=std_logic lab=VG}
C {sg13g2_pr/cap_cpara.sym} 1800 550 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
T {SR: 27 um route,
13 um of strips,
well of M17 7 fF,
about 15 fF} 1780 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 580 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 520 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 520 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 520 0 1 {name=M20 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 520 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1720 520 0 0 {name=l163 sig_type=std_logic lab=SR}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 610 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 610 0 0 {name=l164 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2280 610 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 700 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 700 0 0 {name=l166 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2280 700 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 730 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2320 580 0 0 {name=l169 sig_type=std_logic lab=ST}
C {lab_wire.sym} 2280 655 0 0 {name=l170 sig_type=std_logic lab=SF}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 430 0 1 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 430 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 430 0 0 {name=M22 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 430 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 430 0 1 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 430 0 1 {name=l173 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2560 430 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2480 475 0 0 {name=l175 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2200 370 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 310 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 310 0 0 {name=l177 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1800 310 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 340 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 310 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 340 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 310 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
T {Y: 45 um route,
10 um of strips,
about 9 fF} 1980 355 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 340 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1260 280 0 0 {name=l182 sig_type=std_logic lab=Y}
C {sg13g2_pr/rhigh.sym} 2760 440 0 0 {name=R22 w=0.5e-6 l=41.8e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {sg13g2_pr/rhigh.sym} 2760 600 2 1 {name=R21 w=0.5e-6 l=41.8e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {sg13g2_pr/cap_cmim.sym} 2680 550 0 0 {name=C14 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2680 580 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2600 520 0 0 {name=l184 sig_type=std_logic lab=CMO}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -680 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -560 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -680 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -560 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -620 0 1 {name=l187 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 220 -620 0 0 {name=l188 sig_type=std_logic lab=FASTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -680 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -560 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -680 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -560 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -620 0 1 {name=l191 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 460 -620 0 0 {name=l192 sig_type=std_logic lab=T0}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -680 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -560 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -680 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -560 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -620 0 1 {name=l195 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 700 -620 0 0 {name=l196 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -680 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -560 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -680 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -560 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -620 0 1 {name=l199 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 940 -620 0 0 {name=l200 sig_type=std_logic lab=T2}
T {input coupling} 40 50 0 0 0.2 0.2 {}
T {Rp, 1 Mohm: with 2 pF the input
recovers from an overload or a
snap in 2 us} 100 140 0 0 0.2 0.2 {}
T {snap switch, gates near 0.2 V need NMOS;
small, because its channel charge lands
on GP at release and the 1 Mohm return
takes 3 us to drain it} 330 140 0 0 0.2 0.2 {}
T {header} 620 -160 0 1 0.2 0.2 {}
T {buffer source, 4 units, 23 uA} 620 -70 0 1 0.2 0.2 {}
T {follower, body on source
for gain near 1 and low Ro} 660 -20 0 1 0.2 0.2 {}
T {input leg, buffer Ro included} 900 140 0 0 0.2 0.2 {}
T {feedback leg} 2530 140 0 0 0.2 0.2 {}
T {tap switch, carries
no DC current} 2480 -70 0 0 0.2 0.2 {}
T {inverter} 395 -695 0 0 0.2 0.2 {}
T {bias gate to VSS in PD} 60 610 0 0 0.2 0.2 {}
T {IB diode,
5 uA unit} 350 595 0 0 0.2 0.2 {}
T {footer} 350 685 0 0 0.2 0.2 {}
T {5 uA into the
PMOS diode} 585 575 0 0 0.2 0.2 {}
T {footer} 585 665 0 0 0.2 0.2 {}
T {PMOS diode,
5 uA unit} 585 455 0 0 0.2 0.2 {}
T {header, matches
the source legs} 585 365 0 0 0.2 0.2 {}
T {bias gate to
VDD in PD} 860 365 0 0 0.2 0.2 {}
T {level shift, sources the
gate kick at wake-up} 1155 440 0 0 0.2 0.2 {}
T {level shift
sink, 5 uA} 1000 575 0 1 0.2 0.2 {}
T {footer} 1000 665 0 1 0.2 0.2 {}
T {gate bias to
VSS in PD} 1210 595 0 0 0.2 0.2 {}
T {holds VG
during the snap} 1350 595 0 0 0.2 0.2 {}
T {header} 1580 365 0 1 0.2 0.2 {}
T {replica source, 5 uA} 1580 455 0 1 0.2 0.2 {}
T {replica follower at the
buffer current density} 1600 640 0 0 0.2 0.2 {}
T {off in PD} 1760 355 0 0 0.2 0.2 {}
T {servo
dominant pole} 1875 355 0 0 0.2 0.2 {}
T {servo pair, holds SR
at the output CM} 2420 535 0 0 0.2 0.2 {}
T {mirror load} 2330 345 0 0 0.2 0.2 {}
T {off in PD} 2640 425 0 0 0.2 0.2 {}
T {servo tail, 5 uA} 2350 605 0 0 0.2 0.2 {}
T {footer} 2350 695 0 0 0.2 0.2 {}
T {output CM, 250 k, the
OTA holds it at VREF} 2740 400 0 1 0.2 0.2 {}
