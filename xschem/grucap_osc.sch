v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MC charges T until the Schmitt trigger on T (MP1, MP2, MN1 with feedback MPF and MNF1) pulls TX low. TY and TZ square the edge, the latch sets Q, MR resets T and MT ramps CD. When CD passes the inverter MDP, MDN, DZ clears the latch, T is released and MD clears CD.} -400 -800 0 0 0.3 0.3 {}
T {The pulse lasts CD VD / IT, so its share of C0 follows the MIM corner. MT only runs during the pulse, and EN low holds T and CD at 0 V with OUT low and the charger off.} -400 -740 0 0 0.3 0.3 {}
T {Trip level: VT = VDDA - VSG of the MP1, MP2 stack at the NB tail current, about 0.64 V at 1.2 V.} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=NB}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=T}
C {opin.sym} -400 -360 0 0 {name=p7 lab=OUT}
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
C {lab_pin.sym} 320 -110 0 0 {name=l15 lab=T}
C {lab_pin.sym} 320 -140 0 0 {name=l16 lab=VDDA}
T {MC: 28 PMOS units, 28/29 of Icharge at trim code 8, long for mismatch and flicker} 330 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l17 lab=RST}
C {lab_pin.sym} 620 -430 0 0 {name=l18 lab=T}
C {lab_pin.sym} 620 -370 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -400 0 0 {name=l20 lab=VSS}
T {MR: a few hundred ohms, small against the 1k sensor series} 630 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 -140 0 0 {name=CT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -170 0 0 {name=l21 lab=T}
C {lab_pin.sym} 600 -110 0 0 {name=l22 lab=VSS}
T {CT: estimated T wiring} 630 -210 0 0 0.15 0.15 {}
T {Schmitt trigger on T} 1200 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPT1 l=10u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l23 lab=PB}
C {lab_pin.sym} 1220 -430 0 0 {name=l24 lab=VDDA}
C {lab_pin.sym} 1220 -370 0 0 {name=l25 lab=TP}
C {lab_pin.sym} 1220 -400 0 0 {name=l26 lab=VDDA}
T {MPT1: top tail, 16 units, above both NB tails so the MP1, MP2 stack sets the trip} 1230 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -140 0 0 {name=MP1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -140 0 0 {name=l27 lab=T}
C {lab_pin.sym} 1220 -170 0 0 {name=l28 lab=TP}
C {lab_pin.sym} 1220 -110 0 0 {name=l29 lab=PM}
C {lab_pin.sym} 1220 -140 0 0 {name=l30 lab=VDDA}
T {MP1: long and narrow: large VSG at 50 nA puts the trip near 0.64 V, 0.3 um2 of gate on T} 1230 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MP2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l31 lab=T}
C {lab_pin.sym} 1520 -430 0 0 {name=l32 lab=PM}
C {lab_pin.sym} 1520 -370 0 0 {name=l33 lab=TX}
C {lab_pin.sym} 1520 -400 0 0 {name=l34 lab=VDDA}
T {MP2: copy of MP1, MPF pulls their midpoint} 1530 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -140 0 0 {name=MPF l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -140 0 0 {name=l35 lab=TX}
C {lab_pin.sym} 1520 -170 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1520 -110 0 0 {name=l37 lab=PM}
C {lab_pin.sym} 1520 -140 0 0 {name=l38 lab=VDDA}
T {MPF: feedback: once TX falls it drains PM, so MP2 lets go} 1530 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MN1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l39 lab=T}
C {lab_pin.sym} 1820 -430 0 0 {name=l40 lab=TX}
C {lab_pin.sym} 1820 -370 0 0 {name=l41 lab=TN}
C {lab_pin.sym} 1820 -400 0 0 {name=l42 lab=VSS}
T {MN1: switch to the NB tails, off below 0.3 V so the trigger draws nothing during reset} 1830 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -140 0 0 {name=MNT1 l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -140 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 1820 -170 0 0 {name=l44 lab=TN}
C {lab_pin.sym} 1820 -110 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1820 -140 0 0 {name=l46 lab=VSS}
T {MNT1: bottom tail, 4 NB units (50 nA) for a short trip delay} 1830 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=MNF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -400 0 0 {name=l47 lab=TY}
C {lab_pin.sym} 2120 -430 0 0 {name=l48 lab=TN}
C {lab_pin.sym} 2120 -370 0 0 {name=l49 lab=TF}
C {lab_pin.sym} 2120 -400 0 0 {name=l50 lab=VSS}
T {MNF1: feedback switch for the second tail} 2130 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -140 0 0 {name=MNT2 l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -140 0 0 {name=l51 lab=NB}
C {lab_pin.sym} 2120 -170 0 0 {name=l52 lab=TF}
C {lab_pin.sym} 2120 -110 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 2120 -140 0 0 {name=l54 lab=VSS}
T {MNT2: second tail, doubles the pull-down once TY rises} 2130 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -400 0 0 {name=CTX model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 -430 0 0 {name=l55 lab=TX}
C {lab_pin.sym} 2400 -370 0 0 {name=l56 lab=VSS}
T {CTX: estimated TX wiring} 2430 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -140 0 0 {name=MI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -140 0 0 {name=l57 lab=TX}
C {lab_pin.sym} 2420 -170 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 2420 -110 0 0 {name=l59 lab=TY}
C {lab_pin.sym} 2420 -140 0 0 {name=l60 lab=VDDA}
T {MI2P: small inverter, light load on TX} 2430 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -400 0 0 {name=MI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -400 0 0 {name=l61 lab=TX}
C {lab_pin.sym} 2720 -430 0 0 {name=l62 lab=TY}
C {lab_pin.sym} 2720 -370 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2720 -400 0 0 {name=l64 lab=VSS}
T {MI2N: small inverter, light load on TX} 2730 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -140 0 0 {name=MI3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -140 0 0 {name=l65 lab=TY}
C {lab_pin.sym} 2720 -170 0 0 {name=l66 lab=VDDA}
C {lab_pin.sym} 2720 -110 0 0 {name=l67 lab=TZ}
C {lab_pin.sym} 2720 -140 0 0 {name=l68 lab=VDDA}
T {MI3P: logic inverter, sharp set edge for the latch} 2730 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -400 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -400 0 0 {name=l69 lab=TY}
C {lab_pin.sym} 3020 -430 0 0 {name=l70 lab=TZ}
C {lab_pin.sym} 3020 -370 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 3020 -400 0 0 {name=l72 lab=VSS}
T {MI3N: logic inverter, sharp set edge for the latch} 3030 -470 0 0 0.15 0.15 {}
T {pulse timer} 3300 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -400 0 0 {name=MTS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -400 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 3320 -430 0 0 {name=l74 lab=VDDA}
C {lab_pin.sym} 3320 -370 0 0 {name=l75 lab=TS}
C {lab_pin.sym} 3320 -400 0 0 {name=l76 lab=VDDA}
T {MTS: timer switch, on only while QB is low} 3330 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -140 0 0 {name=MT l=10u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -140 0 0 {name=l77 lab=PB}
C {lab_pin.sym} 3320 -170 0 0 {name=l78 lab=TS}
C {lab_pin.sym} 3320 -110 0 0 {name=l79 lab=CD}
C {lab_pin.sym} 3320 -140 0 0 {name=l80 lab=VDDA}
T {MT: 16 units in 8 fingers (about 65 nA), fewer drain junctions on CD} 3330 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -400 0 0 {name=CD model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -430 0 0 {name=l81 lab=CD}
C {lab_pin.sym} 3600 -370 0 0 {name=l82 lab=VSS}
T {CD: timer cap, about 29 fF of MIM for a pulse near 0.45 us} 3630 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3600 -140 0 0 {name=CCD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 -170 0 0 {name=l83 lab=CD}
C {lab_pin.sym} 3600 -110 0 0 {name=l84 lab=VSS}
T {CCD: estimated CD wiring} 3630 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -400 0 0 {name=MD l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 -400 0 0 {name=l85 lab=QB}
C {lab_pin.sym} 3920 -430 0 0 {name=l86 lab=CD}
C {lab_pin.sym} 3920 -370 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 3920 -400 0 0 {name=l88 lab=VSS}
T {MD: clears CD in a few ns, slow enough that the latch flips first} 3930 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -140 0 0 {name=MDP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -140 0 0 {name=l89 lab=CD}
C {lab_pin.sym} 3920 -170 0 0 {name=l90 lab=VDDA}
C {lab_pin.sym} 3920 -110 0 0 {name=l91 lab=DX}
C {lab_pin.sym} 3920 -140 0 0 {name=l92 lab=VDDA}
T {MDP: long inverter: CD crosses mid-rail at about 2 V/us, L=1u limits the crowbar current} 3930 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -400 0 0 {name=MDN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -400 0 0 {name=l93 lab=CD}
C {lab_pin.sym} 4220 -430 0 0 {name=l94 lab=DX}
C {lab_pin.sym} 4220 -370 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 4220 -400 0 0 {name=l96 lab=VSS}
T {MDN: long inverter, trips well before MT leaves saturation} 4230 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -140 0 0 {name=MI4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -140 0 0 {name=l97 lab=DX}
C {lab_pin.sym} 4220 -170 0 0 {name=l98 lab=VDDA}
C {lab_pin.sym} 4220 -110 0 0 {name=l99 lab=DY}
C {lab_pin.sym} 4220 -140 0 0 {name=l100 lab=VDDA}
T {MI4P: logic inverter} 4230 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -400 0 0 {name=MI4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 -400 0 0 {name=l101 lab=DX}
C {lab_pin.sym} 4520 -430 0 0 {name=l102 lab=DY}
C {lab_pin.sym} 4520 -370 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 4520 -400 0 0 {name=l104 lab=VSS}
T {MI4N: logic inverter} 4530 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -140 0 0 {name=MI5P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -140 0 0 {name=l105 lab=DY}
C {lab_pin.sym} 4520 -170 0 0 {name=l106 lab=VDDA}
C {lab_pin.sym} 4520 -110 0 0 {name=l107 lab=DZ}
C {lab_pin.sym} 4520 -140 0 0 {name=l108 lab=VDDA}
T {MI5P: logic inverter, sharp clear edge for the latch} 4530 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -400 0 0 {name=MI5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -400 0 0 {name=l109 lab=DY}
C {lab_pin.sym} 4820 -430 0 0 {name=l110 lab=DZ}
C {lab_pin.sym} 4820 -370 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 4820 -400 0 0 {name=l112 lab=VSS}
T {MI5N: logic inverter, sharp clear edge for the latch} 4830 -470 0 0 0.15 0.15 {}
T {latch, reset driver and output} 5100 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -400 0 0 {name=ML1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5080 -400 0 0 {name=l113 lab=TZ}
C {lab_pin.sym} 5120 -430 0 0 {name=l114 lab=VDDA}
C {lab_pin.sym} 5120 -370 0 0 {name=l115 lab=Q}
C {lab_pin.sym} 5120 -400 0 0 {name=l116 lab=VDDA}
T {ML1P: NAND2, minimum logic} 5130 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -140 0 0 {name=ML2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5080 -140 0 0 {name=l117 lab=QB}
C {lab_pin.sym} 5120 -170 0 0 {name=l118 lab=VDDA}
C {lab_pin.sym} 5120 -110 0 0 {name=l119 lab=Q}
C {lab_pin.sym} 5120 -140 0 0 {name=l120 lab=VDDA}
T {ML2P: NAND2, minimum logic} 5130 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -400 0 0 {name=ML1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 -400 0 0 {name=l121 lab=TZ}
C {lab_pin.sym} 5420 -430 0 0 {name=l122 lab=Q}
C {lab_pin.sym} 5420 -370 0 0 {name=l123 lab=QN}
C {lab_pin.sym} 5420 -400 0 0 {name=l124 lab=VSS}
T {ML1N: NAND2, minimum logic} 5430 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -140 0 0 {name=ML2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 -140 0 0 {name=l125 lab=QB}
C {lab_pin.sym} 5420 -170 0 0 {name=l126 lab=QN}
C {lab_pin.sym} 5420 -110 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 5420 -140 0 0 {name=l128 lab=VSS}
T {ML2N: NAND2, minimum logic} 5430 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -400 0 0 {name=ML3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5680 -400 0 0 {name=l129 lab=Q}
C {lab_pin.sym} 5720 -430 0 0 {name=l130 lab=VDDA}
C {lab_pin.sym} 5720 -370 0 0 {name=l131 lab=QB}
C {lab_pin.sym} 5720 -400 0 0 {name=l132 lab=VDDA}
T {ML3P: NAND3, minimum logic} 5730 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -140 0 0 {name=ML4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5680 -140 0 0 {name=l133 lab=DZ}
C {lab_pin.sym} 5720 -170 0 0 {name=l134 lab=VDDA}
C {lab_pin.sym} 5720 -110 0 0 {name=l135 lab=QB}
C {lab_pin.sym} 5720 -140 0 0 {name=l136 lab=VDDA}
T {ML4P: NAND3, minimum logic} 5730 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -400 0 0 {name=ML5P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 -400 0 0 {name=l137 lab=EN}
C {lab_pin.sym} 6020 -430 0 0 {name=l138 lab=VDDA}
C {lab_pin.sym} 6020 -370 0 0 {name=l139 lab=QB}
C {lab_pin.sym} 6020 -400 0 0 {name=l140 lab=VDDA}
T {ML5P: NAND3, minimum logic} 6030 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -140 0 0 {name=ML3N l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 -140 0 0 {name=l141 lab=Q}
C {lab_pin.sym} 6020 -170 0 0 {name=l142 lab=QB}
C {lab_pin.sym} 6020 -110 0 0 {name=l143 lab=BN1}
C {lab_pin.sym} 6020 -140 0 0 {name=l144 lab=VSS}
T {ML3N: NAND3, stack of three widened} 6030 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -400 0 0 {name=ML4N l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6280 -400 0 0 {name=l145 lab=DZ}
C {lab_pin.sym} 6320 -430 0 0 {name=l146 lab=BN1}
C {lab_pin.sym} 6320 -370 0 0 {name=l147 lab=BN2}
C {lab_pin.sym} 6320 -400 0 0 {name=l148 lab=VSS}
T {ML4N: NAND3, stack of three widened} 6330 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -140 0 0 {name=ML5N l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6280 -140 0 0 {name=l149 lab=EN}
C {lab_pin.sym} 6320 -170 0 0 {name=l150 lab=BN2}
C {lab_pin.sym} 6320 -110 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 6320 -140 0 0 {name=l152 lab=VSS}
T {ML5N: NAND3, stack of three widened} 6330 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -400 0 0 {name=MR1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6580 -400 0 0 {name=l153 lab=QB}
C {lab_pin.sym} 6620 -430 0 0 {name=l154 lab=VDDA}
C {lab_pin.sym} 6620 -370 0 0 {name=l155 lab=RST}
C {lab_pin.sym} 6620 -400 0 0 {name=l156 lab=VDDA}
T {MR1P: NAND2 driving MR} 6630 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -140 0 0 {name=MR2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6580 -140 0 0 {name=l157 lab=EN}
C {lab_pin.sym} 6620 -170 0 0 {name=l158 lab=VDDA}
C {lab_pin.sym} 6620 -110 0 0 {name=l159 lab=RST}
C {lab_pin.sym} 6620 -140 0 0 {name=l160 lab=VDDA}
T {MR2P: NAND2 driving MR} 6630 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 -400 0 0 {name=MR1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6880 -400 0 0 {name=l161 lab=QB}
C {lab_pin.sym} 6920 -430 0 0 {name=l162 lab=RST}
C {lab_pin.sym} 6920 -370 0 0 {name=l163 lab=RN}
C {lab_pin.sym} 6920 -400 0 0 {name=l164 lab=VSS}
T {MR1N: NAND2 driving MR} 6930 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 -140 0 0 {name=MR2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6880 -140 0 0 {name=l165 lab=EN}
C {lab_pin.sym} 6920 -170 0 0 {name=l166 lab=RN}
C {lab_pin.sym} 6920 -110 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 6920 -140 0 0 {name=l168 lab=VSS}
T {MR2N: NAND2 driving MR} 6930 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -400 0 0 {name=MO1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7180 -400 0 0 {name=l169 lab=QB}
C {lab_pin.sym} 7220 -430 0 0 {name=l170 lab=VDDA}
C {lab_pin.sym} 7220 -370 0 0 {name=l171 lab=OUT}
C {lab_pin.sym} 7220 -400 0 0 {name=l172 lab=VDDA}
T {MO1P: output inverter for a cell input and the test buffer} 7230 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 -140 0 0 {name=MO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7180 -140 0 0 {name=l173 lab=QB}
C {lab_pin.sym} 7220 -170 0 0 {name=l174 lab=OUT}
C {lab_pin.sym} 7220 -110 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 7220 -140 0 0 {name=l176 lab=VSS}
T {MO1N: output inverter for a cell input and the test buffer} 7230 -210 0 0 0.15 0.15 {}
