v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier in weak inversion: Iref = n UT ln(8) / R1, about 100 nA typical.} -400 -640 0 0 0.3 0.3 {}
T {Unit PMOS at PB: W=1u L=10u, source at VDDA, carries Iref/24 (about 4.2 nA typical).} -400 -600 0 0 0.3 0.3 {}
T {Unit NMOS at NB: W=1u L=4u, source at VSS, carries Iref/8 (about 12.5 nA typical).} -400 -560 0 0 0.3 0.3 {}
T {EN low clamps PB to VDDA and NB to VSS and opens MRS under M2, so only leakage is left. EN high releases the clamps and the start-up pulls PB down until NB pulls X low.} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -320 0 0 {name=p4 lab=PB}
C {opin.sym} -400 -280 0 0 {name=p5 lab=NB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDA}
T {MI1P: minimum inverter for ENB} 30 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 20 -230 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VSS}
T {MI1N: minimum inverter for ENB} 30 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M3 l=10u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 320 -430 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=VDDA}
T {M3: 24 PMOS units, long for matching and flicker noise at PB} 330 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M4 l=10u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 520 -430 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 520 -370 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 520 -400 0 0 {name=l16 lab=VDDA}
T {M4: copy of M3, 1:1 mirror} 530 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M1 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 320 -230 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 320 -170 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 -200 0 0 {name=l20 lab=VSS}
T {M1: 8 NMOS units, W/L=2 keeps 100 nA in weak inversion} 330 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M2 l=4u w=64u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 520 -230 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 520 -170 0 0 {name=l23 lab=RM}
C {lab_pin.sym} 520 -200 0 0 {name=l24 lab=VSS}
T {M2: 64 NMOS units, K=8 against M1 gives 70 mV across R1} 530 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 700 -200 0 0 {name=R1 w=0.5e-6 l=228e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -230 0 0 {name=l25 lab=RS}
C {lab_pin.sym} 700 -170 0 0 {name=l26 lab=VSS}
T {R1: about 675 kOhm sets Iref near 100 nA} 710 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 920 -430 0 0 {name=l28 lab=VDDA}
C {lab_pin.sym} 920 -370 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 920 -400 0 0 {name=l30 lab=VDDA}
T {MSP: PB clamp, fast enough for the PB load} 930 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l31 lab=ENB}
C {lab_pin.sym} 920 -230 0 0 {name=l32 lab=NB}
C {lab_pin.sym} 920 -170 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 920 -200 0 0 {name=l34 lab=VSS}
T {MSN: NB clamp} 930 -150 0 0 0.15 0.15 {}
T {MU1 to MU12: twelve long PMOS in series limit the start-up pull-up to about 50 nA} 1100 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MU1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -400 0 0 {name=l35 lab=ENB}
C {lab_pin.sym} 1120 -430 0 0 {name=l36 lab=VDDA}
C {lab_pin.sym} 1120 -370 0 0 {name=l37 lab=U1}
C {lab_pin.sym} 1120 -400 0 0 {name=l38 lab=VDDA}
T {MU1: weak pull-up} 1130 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -400 0 0 {name=MU2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 -400 0 0 {name=l39 lab=ENB}
C {lab_pin.sym} 1270 -430 0 0 {name=l40 lab=U1}
C {lab_pin.sym} 1270 -370 0 0 {name=l41 lab=U2}
C {lab_pin.sym} 1270 -400 0 0 {name=l42 lab=VDDA}
T {MU2: weak pull-up} 1280 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MU3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l43 lab=ENB}
C {lab_pin.sym} 1420 -430 0 0 {name=l44 lab=U2}
C {lab_pin.sym} 1420 -370 0 0 {name=l45 lab=U3}
C {lab_pin.sym} 1420 -400 0 0 {name=l46 lab=VDDA}
T {MU3: weak pull-up} 1430 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -400 0 0 {name=MU4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1530 -400 0 0 {name=l47 lab=ENB}
C {lab_pin.sym} 1570 -430 0 0 {name=l48 lab=U3}
C {lab_pin.sym} 1570 -370 0 0 {name=l49 lab=U4}
C {lab_pin.sym} 1570 -400 0 0 {name=l50 lab=VDDA}
T {MU4: weak pull-up} 1580 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=MU5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -400 0 0 {name=l51 lab=ENB}
C {lab_pin.sym} 1720 -430 0 0 {name=l52 lab=U4}
C {lab_pin.sym} 1720 -370 0 0 {name=l53 lab=U5}
C {lab_pin.sym} 1720 -400 0 0 {name=l54 lab=VDDA}
T {MU5: weak pull-up} 1730 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -400 0 0 {name=MU6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1830 -400 0 0 {name=l55 lab=ENB}
C {lab_pin.sym} 1870 -430 0 0 {name=l56 lab=U5}
C {lab_pin.sym} 1870 -370 0 0 {name=l57 lab=U6}
C {lab_pin.sym} 1870 -400 0 0 {name=l58 lab=VDDA}
T {MU6: weak pull-up} 1880 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MU7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=l59 lab=ENB}
C {lab_pin.sym} 2020 -430 0 0 {name=l60 lab=U6}
C {lab_pin.sym} 2020 -370 0 0 {name=l61 lab=U7}
C {lab_pin.sym} 2020 -400 0 0 {name=l62 lab=VDDA}
T {MU7: weak pull-up} 2030 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -400 0 0 {name=MU8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 -400 0 0 {name=l63 lab=ENB}
C {lab_pin.sym} 2170 -430 0 0 {name=l64 lab=U7}
C {lab_pin.sym} 2170 -370 0 0 {name=l65 lab=U8}
C {lab_pin.sym} 2170 -400 0 0 {name=l66 lab=VDDA}
T {MU8: weak pull-up} 2180 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -400 0 0 {name=MU9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -400 0 0 {name=l67 lab=ENB}
C {lab_pin.sym} 2320 -430 0 0 {name=l68 lab=U8}
C {lab_pin.sym} 2320 -370 0 0 {name=l69 lab=U9}
C {lab_pin.sym} 2320 -400 0 0 {name=l70 lab=VDDA}
T {MU9: weak pull-up} 2330 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -400 0 0 {name=MU10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2430 -400 0 0 {name=l71 lab=ENB}
C {lab_pin.sym} 2470 -430 0 0 {name=l72 lab=U9}
C {lab_pin.sym} 2470 -370 0 0 {name=l73 lab=U10}
C {lab_pin.sym} 2470 -400 0 0 {name=l74 lab=VDDA}
T {MU10: weak pull-up} 2480 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MU11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -400 0 0 {name=l75 lab=ENB}
C {lab_pin.sym} 2620 -430 0 0 {name=l76 lab=U10}
C {lab_pin.sym} 2620 -370 0 0 {name=l77 lab=U11}
C {lab_pin.sym} 2620 -400 0 0 {name=l78 lab=VDDA}
T {MU11: weak pull-up} 2630 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -400 0 0 {name=MU12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 -400 0 0 {name=l79 lab=ENB}
C {lab_pin.sym} 2770 -430 0 0 {name=l80 lab=U11}
C {lab_pin.sym} 2770 -370 0 0 {name=l81 lab=X}
C {lab_pin.sym} 2770 -400 0 0 {name=l82 lab=VDDA}
T {MU12: weak pull-up} 2780 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MSK l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -200 0 0 {name=l83 lab=NB}
C {lab_pin.sym} 1120 -230 0 0 {name=l84 lab=X}
C {lab_pin.sym} 1120 -170 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1120 -200 0 0 {name=l86 lab=VSS}
T {MSK: 8 NMOS units sink Iref, about twice the pull-up} 1130 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MSR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l87 lab=ENB}
C {lab_pin.sym} 1320 -230 0 0 {name=l88 lab=X}
C {lab_pin.sym} 1320 -170 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1320 -200 0 0 {name=l90 lab=VSS}
T {MSR: holds X low while EN is low} 1330 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MSS l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l91 lab=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l92 lab=PB}
C {lab_pin.sym} 1520 -170 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1520 -200 0 0 {name=l94 lab=VSS}
T {MSS: start-up kick, pulls a few uA from PB} 1530 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -200 0 0 {name=CPB model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l95 lab=PB}
C {lab_pin.sym} 1700 -170 0 0 {name=l96 lab=VSS}
T {CPB: estimated PB route to both oscillators} 1710 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -200 0 0 {name=CNB model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 0 {name=l97 lab=NB}
C {lab_pin.sym} 1900 -170 0 0 {name=l98 lab=VSS}
T {CNB: estimated NB route to both oscillators} 1910 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1160 -250 0 0 {name=CU1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1160 -280 0 0 {name=lcu1a lab=U1}
C {lab_pin.sym} 1160 -220 0 0 {name=lcu1b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1310 -250 0 0 {name=CU2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1310 -280 0 0 {name=lcu2a lab=U2}
C {lab_pin.sym} 1310 -220 0 0 {name=lcu2b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 -250 0 0 {name=CU3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1460 -280 0 0 {name=lcu3a lab=U3}
C {lab_pin.sym} 1460 -220 0 0 {name=lcu3b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1610 -250 0 0 {name=CU4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1610 -280 0 0 {name=lcu4a lab=U4}
C {lab_pin.sym} 1610 -220 0 0 {name=lcu4b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 -250 0 0 {name=CU5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 -280 0 0 {name=lcu5a lab=U5}
C {lab_pin.sym} 1760 -220 0 0 {name=lcu5b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1910 -250 0 0 {name=CU6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1910 -280 0 0 {name=lcu6a lab=U6}
C {lab_pin.sym} 1910 -220 0 0 {name=lcu6b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2060 -250 0 0 {name=CU7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2060 -280 0 0 {name=lcu7a lab=U7}
C {lab_pin.sym} 2060 -220 0 0 {name=lcu7b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2210 -250 0 0 {name=CU8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2210 -280 0 0 {name=lcu8a lab=U8}
C {lab_pin.sym} 2210 -220 0 0 {name=lcu8b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2360 -250 0 0 {name=CU9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2360 -280 0 0 {name=lcu9a lab=U9}
C {lab_pin.sym} 2360 -220 0 0 {name=lcu9b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2510 -250 0 0 {name=CU10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2510 -280 0 0 {name=lcu10a lab=U10}
C {lab_pin.sym} 2510 -220 0 0 {name=lcu10b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2660 -250 0 0 {name=CU11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2660 -280 0 0 {name=lcu11a lab=U11}
C {lab_pin.sym} 2660 -220 0 0 {name=lcu11b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2810 -250 0 0 {name=CU12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2810 -280 0 0 {name=lcu12a lab=X}
C {lab_pin.sym} 2810 -220 0 0 {name=lcu12b lab=VSS}
T {CU1 to CU12: wire loads of the pull-up chain; without them ngspice stalls at oscillator trips} 1100 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=MRS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -400 0 0 {name=l99 lab=EN}
C {lab_pin.sym} 720 -430 0 0 {name=l100 lab=RM}
C {lab_pin.sym} 720 -370 0 0 {name=l101 lab=RS}
C {lab_pin.sym} 720 -400 0 0 {name=l102 lab=VSS}
T {MRS: opens the M2 path with EN low, where M2 leaks about 9 nA at typical with the full supply across it; under 2 kOhm on, small against R1} 730 -460 0 0 0.15 0.15 {}
