v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every current device is one PMOS unit (W=1u L=10u) at PB. Bit k is a series stack of 2^(3-k) units, so bit 0 carries 1/8 of a unit and bit 3 a whole unit.} -400 -760 0 0 0.3 0.3 {}
T {With the 28-unit charger, code 8 gives 29 units and one LSB is 1/232 of that (0.43 %).} -400 -720 0 0 0.3 0.3 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=D3}
C {ipin.sym} -400 -440 0 0 {name=p6 lab=D2}
C {ipin.sym} -400 -400 0 0 {name=p7 lab=D1}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=D0}
C {iopin.sym} -400 -320 0 0 {name=p9 lab=T}
T {bit gates: Sk = NAND(EN, Dk) turns on MWk} 0 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MG3PA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=S3}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDA}
T {MG3PA: logic} 30 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -400 0 0 {name=MG3PB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 -400 0 0 {name=l5 lab=D3}
C {lab_pin.sym} 170 -430 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 170 -370 0 0 {name=l7 lab=S3}
C {lab_pin.sym} 170 -400 0 0 {name=l8 lab=VDDA}
T {MG3PB: logic} 180 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MG3NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 20 -280 0 0 {name=l10 lab=S3}
C {lab_pin.sym} 20 -220 0 0 {name=l11 lab=G3}
C {lab_pin.sym} 20 -250 0 0 {name=l12 lab=VSS}
T {MG3NA: logic} 30 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -250 0 0 {name=MG3NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 -250 0 0 {name=l13 lab=D3}
C {lab_pin.sym} 170 -280 0 0 {name=l14 lab=G3}
C {lab_pin.sym} 170 -220 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 170 -250 0 0 {name=l16 lab=VSS}
T {MG3NB: logic} 180 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MW3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l17 lab=S3}
C {lab_pin.sym} 320 -430 0 0 {name=l18 lab=VDDA}
C {lab_pin.sym} 320 -370 0 0 {name=l19 lab=A3}
C {lab_pin.sym} 320 -400 0 0 {name=l20 lab=VDDA}
T {MW3: long and narrow, so that its leakage at ff and 70 C stays far below one LSB} 330 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MG2PA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 520 -430 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} 520 -370 0 0 {name=l23 lab=S2}
C {lab_pin.sym} 520 -400 0 0 {name=l24 lab=VDDA}
T {MG2PA: logic} 530 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -400 0 0 {name=MG2PB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 630 -400 0 0 {name=l25 lab=D2}
C {lab_pin.sym} 670 -430 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 670 -370 0 0 {name=l27 lab=S2}
C {lab_pin.sym} 670 -400 0 0 {name=l28 lab=VDDA}
T {MG2PB: logic} 680 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=MG2NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -250 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 520 -280 0 0 {name=l30 lab=S2}
C {lab_pin.sym} 520 -220 0 0 {name=l31 lab=G2}
C {lab_pin.sym} 520 -250 0 0 {name=l32 lab=VSS}
T {MG2NA: logic} 530 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -250 0 0 {name=MG2NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 -250 0 0 {name=l33 lab=D2}
C {lab_pin.sym} 670 -280 0 0 {name=l34 lab=G2}
C {lab_pin.sym} 670 -220 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 670 -250 0 0 {name=l36 lab=VSS}
T {MG2NB: logic} 680 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MW2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l37 lab=S2}
C {lab_pin.sym} 820 -430 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 820 -370 0 0 {name=l39 lab=A2}
C {lab_pin.sym} 820 -400 0 0 {name=l40 lab=VDDA}
T {MW2: source switch} 830 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MG1PA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 1020 -430 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 1020 -370 0 0 {name=l43 lab=S1}
C {lab_pin.sym} 1020 -400 0 0 {name=l44 lab=VDDA}
T {MG1PA: logic} 1030 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -400 0 0 {name=MG1PB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1130 -400 0 0 {name=l45 lab=D1}
C {lab_pin.sym} 1170 -430 0 0 {name=l46 lab=VDDA}
C {lab_pin.sym} 1170 -370 0 0 {name=l47 lab=S1}
C {lab_pin.sym} 1170 -400 0 0 {name=l48 lab=VDDA}
T {MG1PB: logic} 1180 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=MG1NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -250 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 1020 -280 0 0 {name=l50 lab=S1}
C {lab_pin.sym} 1020 -220 0 0 {name=l51 lab=G1}
C {lab_pin.sym} 1020 -250 0 0 {name=l52 lab=VSS}
T {MG1NA: logic} 1030 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -250 0 0 {name=MG1NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 -250 0 0 {name=l53 lab=D1}
C {lab_pin.sym} 1170 -280 0 0 {name=l54 lab=G1}
C {lab_pin.sym} 1170 -220 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1170 -250 0 0 {name=l56 lab=VSS}
T {MG1NB: logic} 1180 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MW1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l57 lab=S1}
C {lab_pin.sym} 1320 -430 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 1320 -370 0 0 {name=l59 lab=A1}
C {lab_pin.sym} 1320 -400 0 0 {name=l60 lab=VDDA}
T {MW1: source switch} 1330 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MG0PA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 1520 -430 0 0 {name=l62 lab=VDDA}
C {lab_pin.sym} 1520 -370 0 0 {name=l63 lab=S0}
C {lab_pin.sym} 1520 -400 0 0 {name=l64 lab=VDDA}
T {MG0PA: logic} 1530 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -400 0 0 {name=MG0PB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 -400 0 0 {name=l65 lab=D0}
C {lab_pin.sym} 1670 -430 0 0 {name=l66 lab=VDDA}
C {lab_pin.sym} 1670 -370 0 0 {name=l67 lab=S0}
C {lab_pin.sym} 1670 -400 0 0 {name=l68 lab=VDDA}
T {MG0PB: logic} 1680 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=MG0NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -250 0 0 {name=l69 lab=EN}
C {lab_pin.sym} 1520 -280 0 0 {name=l70 lab=S0}
C {lab_pin.sym} 1520 -220 0 0 {name=l71 lab=G0}
C {lab_pin.sym} 1520 -250 0 0 {name=l72 lab=VSS}
T {MG0NA: logic} 1530 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -250 0 0 {name=MG0NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 -250 0 0 {name=l73 lab=D0}
C {lab_pin.sym} 1670 -280 0 0 {name=l74 lab=G0}
C {lab_pin.sym} 1670 -220 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1670 -250 0 0 {name=l76 lab=VSS}
T {MG0NB: logic} 1680 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MW0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l77 lab=S0}
C {lab_pin.sym} 1820 -430 0 0 {name=l78 lab=VDDA}
C {lab_pin.sym} 1820 -370 0 0 {name=l79 lab=A0}
C {lab_pin.sym} 1820 -400 0 0 {name=l80 lab=VDDA}
T {MW0: source switch} 1830 -470 0 0 0.15 0.15 {}
T {bit 3: one unit} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB3 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l81 lab=PB}
C {lab_pin.sym} 20 -30 0 0 {name=l82 lab=A3}
C {lab_pin.sym} 20 30 0 0 {name=l83 lab=T}
C {lab_pin.sym} 20 0 0 0 {name=l84 lab=VDDA}
T {MB3: unit, 8 LSB} 30 40 0 0 0.15 0.15 {}
T {bit 2: two units in series} 200 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB2A l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l85 lab=PB}
C {lab_pin.sym} 220 -30 0 0 {name=l86 lab=A2}
C {lab_pin.sym} 220 30 0 0 {name=l87 lab=B21}
C {lab_pin.sym} 220 0 0 0 {name=l88 lab=VDDA}
T {MB2A: unit} 230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 0 0 0 {name=MB2B l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 0 0 0 {name=l89 lab=PB}
C {lab_pin.sym} 370 -30 0 0 {name=l90 lab=B21}
C {lab_pin.sym} 370 30 0 0 {name=l91 lab=T}
C {lab_pin.sym} 370 0 0 0 {name=l92 lab=VDDA}
T {MB2B: unit} 380 40 0 0 0.15 0.15 {}
T {bit 1: four units in series} 550 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=MB1A l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 0 0 0 {name=l93 lab=PB}
C {lab_pin.sym} 570 -30 0 0 {name=l94 lab=A1}
C {lab_pin.sym} 570 30 0 0 {name=l95 lab=B11}
C {lab_pin.sym} 570 0 0 0 {name=l96 lab=VDDA}
T {MB1A: unit} 580 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MB1B l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l97 lab=PB}
C {lab_pin.sym} 720 -30 0 0 {name=l98 lab=B11}
C {lab_pin.sym} 720 30 0 0 {name=l99 lab=B12}
C {lab_pin.sym} 720 0 0 0 {name=l100 lab=VDDA}
T {MB1B: unit} 730 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=MB1C l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 830 0 0 0 {name=l101 lab=PB}
C {lab_pin.sym} 870 -30 0 0 {name=l102 lab=B12}
C {lab_pin.sym} 870 30 0 0 {name=l103 lab=B13}
C {lab_pin.sym} 870 0 0 0 {name=l104 lab=VDDA}
T {MB1C: unit} 880 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MB1D l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l105 lab=PB}
C {lab_pin.sym} 1020 -30 0 0 {name=l106 lab=B13}
C {lab_pin.sym} 1020 30 0 0 {name=l107 lab=T}
C {lab_pin.sym} 1020 0 0 0 {name=l108 lab=VDDA}
T {MB1D: unit} 1030 40 0 0 0.15 0.15 {}
T {bit 0: eight units in series} 0 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MB0A l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l109 lab=PB}
C {lab_pin.sym} 20 170 0 0 {name=l110 lab=A0}
C {lab_pin.sym} 20 230 0 0 {name=l111 lab=B01}
C {lab_pin.sym} 20 200 0 0 {name=l112 lab=VDDA}
T {MB0A: unit} 30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=MB0B l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 200 0 0 {name=l113 lab=PB}
C {lab_pin.sym} 170 170 0 0 {name=l114 lab=B01}
C {lab_pin.sym} 170 230 0 0 {name=l115 lab=B02}
C {lab_pin.sym} 170 200 0 0 {name=l116 lab=VDDA}
T {MB0B: unit} 180 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MB0C l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l117 lab=PB}
C {lab_pin.sym} 320 170 0 0 {name=l118 lab=B02}
C {lab_pin.sym} 320 230 0 0 {name=l119 lab=B03}
C {lab_pin.sym} 320 200 0 0 {name=l120 lab=VDDA}
T {MB0C: unit} 330 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 200 0 0 {name=MB0D l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 200 0 0 {name=l121 lab=PB}
C {lab_pin.sym} 470 170 0 0 {name=l122 lab=B03}
C {lab_pin.sym} 470 230 0 0 {name=l123 lab=B04}
C {lab_pin.sym} 470 200 0 0 {name=l124 lab=VDDA}
T {MB0D: unit} 480 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MB0E l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l125 lab=PB}
C {lab_pin.sym} 620 170 0 0 {name=l126 lab=B04}
C {lab_pin.sym} 620 230 0 0 {name=l127 lab=B05}
C {lab_pin.sym} 620 200 0 0 {name=l128 lab=VDDA}
T {MB0E: unit} 630 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=MB0F l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 200 0 0 {name=l129 lab=PB}
C {lab_pin.sym} 770 170 0 0 {name=l130 lab=B05}
C {lab_pin.sym} 770 230 0 0 {name=l131 lab=B06}
C {lab_pin.sym} 770 200 0 0 {name=l132 lab=VDDA}
T {MB0F: unit} 780 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MB0G l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l133 lab=PB}
C {lab_pin.sym} 920 170 0 0 {name=l134 lab=B06}
C {lab_pin.sym} 920 230 0 0 {name=l135 lab=B07}
C {lab_pin.sym} 920 200 0 0 {name=l136 lab=VDDA}
T {MB0G: unit} 930 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 200 0 0 {name=MB0H l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 200 0 0 {name=l137 lab=PB}
C {lab_pin.sym} 1070 170 0 0 {name=l138 lab=B07}
C {lab_pin.sym} 1070 230 0 0 {name=l139 lab=T}
C {lab_pin.sym} 1070 200 0 0 {name=l140 lab=VDDA}
T {MB0H: unit} 1080 240 0 0 0.15 0.15 {}
