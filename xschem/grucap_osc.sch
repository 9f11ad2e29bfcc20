v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {MC charges T through the cascode MCC. The pair MN1, MN2 compares T with VR, 3/7 of VDDA from a diode ladder, and the cross-coupled loads raise its gain. At the trip MCH fills CD, which starts the pulse, so RST turns on MR.} -400 -800 0 0 0.3 0.3 {}
T {CD then runs down with the MNM current, mirrored from PB units, and the pulse ends when CD passes the MDP, MDN inverter near VDDA/2. The pulse therefore follows the MIM corner. CD is the only memory, and it has one rest state, empty.} -400 -740 0 0 0.3 0.3 {}
T {EN low holds T and CD at 0 V with OUT low and the charger off.} -400 -680 0 0 0.3 0.3 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=NB}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -400 0 0 {name=p8 lab=CM}
C {iopin.sym} -400 -380 0 0 {name=p6 lab=T}
C {opin.sym} -400 -340 0 0 {name=p7 lab=OUT}
T {enable and charger} 0 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDA}
T {MI1P: logic inverter} 30 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 20 -170 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 -110 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -140 0 0 {name=l8 lab=VSS}
T {MI1N: logic inverter} 30 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MCS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 320 -430 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=CS}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=VDDA}
T {MCS: source switch, drops under 1 mV at Icharge} 330 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=MC l=10u w=28u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -140 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 320 -170 0 0 {name=l14 lab=CS}
C {lab_pin.sym} 320 -110 0 0 {name=l15 lab=CM}
C {lab_pin.sym} 320 -140 0 0 {name=l16 lab=VDDA}
T {MC: 28 PMOS units, 28/29 of Icharge at trim code 8, long for mismatch and flicker} 330 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MCC l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l17 lab=VCP}
C {lab_pin.sym} 620 -430 0 0 {name=l18 lab=CM}
C {lab_pin.sym} 620 -370 0 0 {name=l19 lab=T}
C {lab_pin.sym} 620 -400 0 0 {name=l20 lab=VDDA}
T {MCC: cascode, keeps the T steps off PB; two fingers share one drain on T} 630 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=MCB l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -140 0 0 {name=l21 lab=VCP}
C {lab_pin.sym} 620 -170 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} 620 -110 0 0 {name=l23 lab=VCP}
C {lab_pin.sym} 620 -140 0 0 {name=l24 lab=VDDA}
T {MCB: narrow diode, leaves MC about 0.15 V} 630 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MCN l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 920 -430 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 920 -370 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 920 -400 0 0 {name=l28 lab=VSS}
T {MCN: two NB units for the cascode bias} 930 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -140 0 0 {name=MCK l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -140 0 0 {name=l29 lab=VCP}
C {lab_pin.sym} 920 -170 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 920 -110 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 920 -140 0 0 {name=l32 lab=VDDA}
T {MCK: gate capacitance, holds VCP against the T steps} 930 -210 0 0 0.15 0.15 {}
T {reset} 1500 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MR l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l33 lab=RST}
C {lab_pin.sym} 1520 -430 0 0 {name=l34 lab=T}
C {lab_pin.sym} 1520 -370 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1520 -400 0 0 {name=l36 lab=VSS}
T {MR: two fingers around one drain, a few hundred ohms against the 1k sensor series} 1530 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -140 0 0 {name=CT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 -170 0 0 {name=l37 lab=T}
C {lab_pin.sym} 1500 -110 0 0 {name=l38 lab=VSS}
T {CT: estimated T wiring} 1530 -210 0 0 0.15 0.15 {}
T {trip level} 2100 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=MV1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -400 0 0 {name=l39 lab=V1}
C {lab_pin.sym} 2120 -430 0 0 {name=l40 lab=VDDA}
C {lab_pin.sym} 2120 -370 0 0 {name=l41 lab=V1}
C {lab_pin.sym} 2120 -400 0 0 {name=l42 lab=VDDA}
T {MV1: ladder of seven equal diodes, each in its own well, 8 um2 for matching} 2130 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -140 0 0 {name=MV2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -140 0 0 {name=l43 lab=V2}
C {lab_pin.sym} 2120 -170 0 0 {name=l44 lab=V1}
C {lab_pin.sym} 2120 -110 0 0 {name=l45 lab=V2}
C {lab_pin.sym} 2120 -140 0 0 {name=l46 lab=V1}
T {MV2: ladder diode} 2130 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MV3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l47 lab=V3}
C {lab_pin.sym} 2420 -430 0 0 {name=l48 lab=V2}
C {lab_pin.sym} 2420 -370 0 0 {name=l49 lab=V3}
C {lab_pin.sym} 2420 -400 0 0 {name=l50 lab=V2}
T {MV3: ladder diode} 2430 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -140 0 0 {name=MV4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -140 0 0 {name=l51 lab=VR}
C {lab_pin.sym} 2420 -170 0 0 {name=l52 lab=V3}
C {lab_pin.sym} 2420 -110 0 0 {name=l53 lab=VR}
C {lab_pin.sym} 2420 -140 0 0 {name=l54 lab=V3}
T {MV4: ladder diode} 2430 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=MV5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -400 0 0 {name=l55 lab=V5}
C {lab_pin.sym} 2720 -430 0 0 {name=l56 lab=VR}
C {lab_pin.sym} 2720 -370 0 0 {name=l57 lab=V5}
C {lab_pin.sym} 2720 -400 0 0 {name=l58 lab=VR}
T {MV5: ladder diode} 2730 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -140 0 0 {name=MV6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -140 0 0 {name=l59 lab=V6}
C {lab_pin.sym} 2720 -170 0 0 {name=l60 lab=V5}
C {lab_pin.sym} 2720 -110 0 0 {name=l61 lab=V6}
C {lab_pin.sym} 2720 -140 0 0 {name=l62 lab=V5}
T {MV6: ladder diode} 2730 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MV7 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -400 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 3020 -430 0 0 {name=l64 lab=V6}
C {lab_pin.sym} 3020 -370 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 3020 -400 0 0 {name=l66 lab=V6}
T {MV7: ladder diode} 3030 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -140 0 0 {name=CVT model=cap_cmim w=6.9u l=6.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -170 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 3000 -110 0 0 {name=l68 lab=VR}
T {CVT: three parts of the MIM divider, VR follows supply steps at once} 3030 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -400 0 0 {name=CVB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -430 0 0 {name=l69 lab=VR}
C {lab_pin.sym} 3300 -370 0 0 {name=l70 lab=VSS}
T {CVB: four parts of the MIM divider} 3330 -470 0 0 0.15 0.15 {}
T {trip detector} 3900 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -400 0 0 {name=MN1 l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 -400 0 0 {name=l71 lab=T}
C {lab_pin.sym} 3920 -430 0 0 {name=l72 lab=A}
C {lab_pin.sym} 3920 -370 0 0 {name=l73 lab=TS}
C {lab_pin.sym} 3920 -400 0 0 {name=l74 lab=VSS}
T {MN1: input, 3 um2: matching against the gate load on T} 3930 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -140 0 0 {name=MN2 l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 -140 0 0 {name=l75 lab=VR}
C {lab_pin.sym} 3920 -170 0 0 {name=l76 lab=B}
C {lab_pin.sym} 3920 -110 0 0 {name=l77 lab=TS}
C {lab_pin.sym} 3920 -140 0 0 {name=l78 lab=VSS}
T {MN2: copy of MN1 on VR} 3930 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -400 0 0 {name=MTL l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -400 0 0 {name=l79 lab=NB}
C {lab_pin.sym} 4220 -430 0 0 {name=l80 lab=TS}
C {lab_pin.sym} 4220 -370 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 4220 -400 0 0 {name=l82 lab=VSS}
T {MTL: 32 NB units, about 620 nA, for a trip delay near 1% of the Cref period at slow} 4230 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -140 0 0 {name=MP3 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -140 0 0 {name=l83 lab=A}
C {lab_pin.sym} 4220 -170 0 0 {name=l84 lab=VDDA}
C {lab_pin.sym} 4220 -110 0 0 {name=l85 lab=A}
C {lab_pin.sym} 4220 -140 0 0 {name=l86 lab=VDDA}
T {MP3: load diode, long and narrow: low gm against the pair for matching, light A node} 4230 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -400 0 0 {name=MP4 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -400 0 0 {name=l87 lab=B}
C {lab_pin.sym} 4520 -430 0 0 {name=l88 lab=VDDA}
C {lab_pin.sym} 4520 -370 0 0 {name=l89 lab=B}
C {lab_pin.sym} 4520 -400 0 0 {name=l90 lab=VDDA}
T {MP4: load diode, copy of MP3} 4530 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -140 0 0 {name=MP5 l=1.2u w=0.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -140 0 0 {name=l91 lab=A}
C {lab_pin.sym} 4520 -170 0 0 {name=l92 lab=VDDA}
C {lab_pin.sym} 4520 -110 0 0 {name=l93 lab=B}
C {lab_pin.sym} 4520 -140 0 0 {name=l94 lab=VDDA}
T {MP5: cross-coupled at 0.8 of the diode: five times the gain and no hysteresis} 4530 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -400 0 0 {name=MP6 l=1.2u w=0.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -400 0 0 {name=l95 lab=B}
C {lab_pin.sym} 4820 -430 0 0 {name=l96 lab=VDDA}
C {lab_pin.sym} 4820 -370 0 0 {name=l97 lab=A}
C {lab_pin.sym} 4820 -400 0 0 {name=l98 lab=VDDA}
T {MP6: cross-coupled at 0.8 of the diode: five times the gain and no hysteresis} 4830 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -140 0 0 {name=MP7 l=1.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -140 0 0 {name=l99 lab=A}
C {lab_pin.sym} 4820 -170 0 0 {name=l100 lab=VDDA}
C {lab_pin.sym} 4820 -110 0 0 {name=l101 lab=TX}
C {lab_pin.sym} 4820 -140 0 0 {name=l102 lab=VDDA}
T {MP7: twice MP3, fast rise of TX} 4830 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -400 0 0 {name=MP8 l=2.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5080 -400 0 0 {name=l103 lab=B}
C {lab_pin.sym} 5120 -430 0 0 {name=l104 lab=VDDA}
C {lab_pin.sym} 5120 -370 0 0 {name=l105 lab=C}
C {lab_pin.sym} 5120 -400 0 0 {name=l106 lab=VDDA}
T {MP8: quarter of MP4, same W/L scaling through a longer gate} 5130 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -140 0 0 {name=MN8 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5080 -140 0 0 {name=l107 lab=C}
C {lab_pin.sym} 5120 -170 0 0 {name=l108 lab=C}
C {lab_pin.sym} 5120 -110 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 5120 -140 0 0 {name=l110 lab=VSS}
T {MN8: mirror diode, long for matching} 5130 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -400 0 0 {name=MN7 l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 -400 0 0 {name=l111 lab=C}
C {lab_pin.sym} 5420 -430 0 0 {name=l112 lab=TX}
C {lab_pin.sym} 5420 -370 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 5420 -400 0 0 {name=l114 lab=VSS}
T {MN7: eight times MN8, so TX turns at the balance of the pair} 5430 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5400 -140 0 0 {name=CTX model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5400 -170 0 0 {name=l115 lab=TX}
C {lab_pin.sym} 5400 -110 0 0 {name=l116 lab=VSS}
T {CTX: estimated TX wiring} 5430 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -400 0 0 {name=MI2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5680 -400 0 0 {name=l117 lab=TX}
C {lab_pin.sym} 5720 -430 0 0 {name=l118 lab=VDDA}
C {lab_pin.sym} 5720 -370 0 0 {name=l119 lab=TY}
C {lab_pin.sym} 5720 -400 0 0 {name=l120 lab=VDDA}
T {MI2P: logic inverter} 5730 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -140 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5680 -140 0 0 {name=l121 lab=TX}
C {lab_pin.sym} 5720 -170 0 0 {name=l122 lab=TY}
C {lab_pin.sym} 5720 -110 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 5720 -140 0 0 {name=l124 lab=VSS}
T {MI2N: logic inverter} 5730 -210 0 0 0.15 0.15 {}
T {pulse timer} 6300 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -400 0 0 {name=MCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6280 -400 0 0 {name=l125 lab=TY}
C {lab_pin.sym} 6320 -430 0 0 {name=l126 lab=VDDA}
C {lab_pin.sym} 6320 -370 0 0 {name=l127 lab=CD}
C {lab_pin.sym} 6320 -400 0 0 {name=l128 lab=VDDA}
T {MCH: fills CD within a few ns of the trip} 6330 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -140 0 0 {name=MT l=10u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6280 -140 0 0 {name=l129 lab=PB}
C {lab_pin.sym} 6320 -170 0 0 {name=l130 lab=VDDA}
C {lab_pin.sym} 6320 -110 0 0 {name=l131 lab=TN}
C {lab_pin.sym} 6320 -140 0 0 {name=l132 lab=VDDA}
T {MT: PB units, about 32 nA, the timer reference} 6330 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -400 0 0 {name=MND l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6580 -400 0 0 {name=l133 lab=TN}
C {lab_pin.sym} 6620 -430 0 0 {name=l134 lab=TN}
C {lab_pin.sym} 6620 -370 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 6620 -400 0 0 {name=l136 lab=VSS}
T {MND: mirror diode} 6630 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -140 0 0 {name=MNM l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6580 -140 0 0 {name=l137 lab=TN}
C {lab_pin.sym} 6620 -170 0 0 {name=l138 lab=CD}
C {lab_pin.sym} 6620 -110 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 6620 -140 0 0 {name=l140 lab=VSS}
T {MNM: six times the diode, empties CD} 6630 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 6900 -400 0 0 {name=CD model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 6900 -430 0 0 {name=l141 lab=CD}
C {lab_pin.sym} 6900 -370 0 0 {name=l142 lab=VSS}
T {CD: timer cap, 58 fF of MIM, twice its wiring, so that the pulse follows the MIM} 6930 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 6900 -140 0 0 {name=CCD model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 6900 -170 0 0 {name=l143 lab=CD}
C {lab_pin.sym} 6900 -110 0 0 {name=l144 lab=VSS}
T {CCD: CD wiring of the drawn core} 6930 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 -400 0 0 {name=MDE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7180 -400 0 0 {name=l145 lab=ENB}
C {lab_pin.sym} 7220 -430 0 0 {name=l146 lab=CD}
C {lab_pin.sym} 7220 -370 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 7220 -400 0 0 {name=l148 lab=VSS}
T {MDE: empties CD while EN is low} 7230 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -140 0 0 {name=MDP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7180 -140 0 0 {name=l149 lab=CD}
C {lab_pin.sym} 7220 -170 0 0 {name=l150 lab=VDDA}
C {lab_pin.sym} 7220 -110 0 0 {name=l151 lab=DX}
C {lab_pin.sym} 7220 -140 0 0 {name=l152 lab=VDDA}
T {MDP: long inverter, ends the pulse near VDDA/2 and limits the crowbar while CD runs down} 7230 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7500 -400 0 0 {name=MDN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7480 -400 0 0 {name=l153 lab=CD}
C {lab_pin.sym} 7520 -430 0 0 {name=l154 lab=DX}
C {lab_pin.sym} 7520 -370 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 7520 -400 0 0 {name=l156 lab=VSS}
T {MDN: long inverter, ends the pulse near VDDA/2 and limits the crowbar while CD runs down} 7530 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7500 -140 0 0 {name=MI3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7480 -140 0 0 {name=l157 lab=DX}
C {lab_pin.sym} 7520 -170 0 0 {name=l158 lab=VDDA}
C {lab_pin.sym} 7520 -110 0 0 {name=l159 lab=DY}
C {lab_pin.sym} 7520 -140 0 0 {name=l160 lab=VDDA}
T {MI3P: logic inverter} 7530 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 -400 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7780 -400 0 0 {name=l161 lab=DX}
C {lab_pin.sym} 7820 -430 0 0 {name=l162 lab=DY}
C {lab_pin.sym} 7820 -370 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 7820 -400 0 0 {name=l164 lab=VSS}
T {MI3N: logic inverter} 7830 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 -140 0 0 {name=MI4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7780 -140 0 0 {name=l165 lab=DY}
C {lab_pin.sym} 7820 -170 0 0 {name=l166 lab=VDDA}
C {lab_pin.sym} 7820 -110 0 0 {name=l167 lab=DZ}
C {lab_pin.sym} 7820 -140 0 0 {name=l168 lab=VDDA}
T {MI4P: logic inverter} 7830 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 -400 0 0 {name=MI4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8080 -400 0 0 {name=l169 lab=DY}
C {lab_pin.sym} 8120 -430 0 0 {name=l170 lab=DZ}
C {lab_pin.sym} 8120 -370 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 8120 -400 0 0 {name=l172 lab=VSS}
T {MI4N: logic inverter} 8130 -470 0 0 0.15 0.15 {}
T {reset driver and output} 8700 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8700 -400 0 0 {name=MR1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8680 -400 0 0 {name=l173 lab=DZ}
C {lab_pin.sym} 8720 -430 0 0 {name=l174 lab=VDDA}
C {lab_pin.sym} 8720 -370 0 0 {name=l175 lab=RST}
C {lab_pin.sym} 8720 -400 0 0 {name=l176 lab=VDDA}
T {MR1P: NAND2 driving MR} 8730 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8700 -140 0 0 {name=MR2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8680 -140 0 0 {name=l177 lab=EN}
C {lab_pin.sym} 8720 -170 0 0 {name=l178 lab=VDDA}
C {lab_pin.sym} 8720 -110 0 0 {name=l179 lab=RST}
C {lab_pin.sym} 8720 -140 0 0 {name=l180 lab=VDDA}
T {MR2P: NAND2 driving MR} 8730 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 -400 0 0 {name=MR1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8980 -400 0 0 {name=l181 lab=DZ}
C {lab_pin.sym} 9020 -430 0 0 {name=l182 lab=RST}
C {lab_pin.sym} 9020 -370 0 0 {name=l183 lab=RN}
C {lab_pin.sym} 9020 -400 0 0 {name=l184 lab=VSS}
T {MR1N: NAND2 driving MR} 9030 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 -140 0 0 {name=MR2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8980 -140 0 0 {name=l185 lab=EN}
C {lab_pin.sym} 9020 -170 0 0 {name=l186 lab=RN}
C {lab_pin.sym} 9020 -110 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 9020 -140 0 0 {name=l188 lab=VSS}
T {MR2N: NAND2 driving MR} 9030 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9300 -400 0 0 {name=MO1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9280 -400 0 0 {name=l189 lab=DZ}
C {lab_pin.sym} 9320 -430 0 0 {name=l190 lab=VDDA}
C {lab_pin.sym} 9320 -370 0 0 {name=l191 lab=ON}
C {lab_pin.sym} 9320 -400 0 0 {name=l192 lab=VDDA}
T {MO1P: NOR2 for a cell input and the test buffer} 9330 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9300 -140 0 0 {name=MO2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9280 -140 0 0 {name=l193 lab=ENB}
C {lab_pin.sym} 9320 -170 0 0 {name=l194 lab=ON}
C {lab_pin.sym} 9320 -110 0 0 {name=l195 lab=OUT}
C {lab_pin.sym} 9320 -140 0 0 {name=l196 lab=VDDA}
T {MO2P: NOR2 for a cell input and the test buffer} 9330 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 -400 0 0 {name=MO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9580 -400 0 0 {name=l197 lab=DZ}
C {lab_pin.sym} 9620 -430 0 0 {name=l198 lab=OUT}
C {lab_pin.sym} 9620 -370 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 9620 -400 0 0 {name=l200 lab=VSS}
T {MO1N: NOR2 for a cell input and the test buffer} 9630 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 -140 0 0 {name=MO2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9580 -140 0 0 {name=l201 lab=ENB}
C {lab_pin.sym} 9620 -170 0 0 {name=l202 lab=OUT}
C {lab_pin.sym} 9620 -110 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 9620 -140 0 0 {name=l204 lab=VSS}
T {MO2N: NOR2 for a cell input and the test buffer} 9630 -210 0 0 0.15 0.15 {}
