v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SWAP low: T1-CX and T2-CREF. SWAP high: T1-CREF and T2-CX.} -400 -560 0 0 0.3 0.3 {}
T {SWAP inverter, static during a conversion, so minimum size; the PMOS is doubled to keep the threshold near mid-rail} -20 -520 0 0 0.2 0.2 {}
T {Transmission gates 2u/4u: about 22 mV drop at 90 nA near VDDA/2 at ss, 0.9 V, 0 C, for about 21 fF at T1 with CX. A 50k small-signal Ron there needs 6u/12u and over 60 fF.} 180 -140 0 0 0.2 0.2 {}
T {Wire loads: about 30 um of Metal2 from each oscillator and from the pad route to the matrix on the axis} 980 -120 0 0 0.2 0.2 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=SWAP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=T1}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=T2}
C {iopin.sym} -400 -260 0 0 {name=p6 lab=CX}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=CREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=SWAP}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=SWAP_B}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=SWAP}
C {lab_pin.sym} 20 -330 0 0 {name=l6 lab=SWAP_B}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
T {MI1: minimum-size inverter NMOS} 40 -310 0 0 0.2 0.2 {}
T {MI2: 2x PMOS for a mid-rail threshold} 40 -410 0 0 0.2 0.2 {}
T {T1-CX, on while SWAP is low} 160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=SWAP_B}
C {lab_pin.sym} 220 -30 0 0 {name=l10 lab=T1}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=CX}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l13 lab=SWAP}
C {lab_pin.sym} 220 170 0 0 {name=l14 lab=T1}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=CX}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VDDA}
T {MA1: 2u, Ron and C trade-off} 240 -10 0 0 0.2 0.2 {}
T {MA2: 4u, top of the ramp} 240 190 0 0 0.2 0.2 {}
T {T2-CREF, on while SWAP is low} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=SWAP_B}
C {lab_pin.sym} 420 -30 0 0 {name=l18 lab=T2}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=CREF}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l21 lab=SWAP}
C {lab_pin.sym} 420 170 0 0 {name=l22 lab=T2}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=CREF}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=VDDA}
T {MB1: same as MA1, matched path} 440 -10 0 0 0.2 0.2 {}
T {MB2: same as MA2, matched path} 440 190 0 0 0.2 0.2 {}
T {T1-CREF, on while SWAP is high} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=SWAP}
C {lab_pin.sym} 620 -30 0 0 {name=l26 lab=T1}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=CREF}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MC2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=SWAP_B}
C {lab_pin.sym} 620 170 0 0 {name=l30 lab=T1}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=CREF}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VDDA}
T {MC1: same as MA1, matched path} 640 -10 0 0 0.2 0.2 {}
T {MC2: same as MA2, matched path} 640 190 0 0 0.2 0.2 {}
T {T2-CX, on while SWAP is high} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=SWAP}
C {lab_pin.sym} 820 -30 0 0 {name=l34 lab=T2}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=CX}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l37 lab=SWAP_B}
C {lab_pin.sym} 820 170 0 0 {name=l38 lab=T2}
C {lab_pin.sym} 820 230 0 0 {name=l39 lab=CX}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=VDDA}
T {MD1: same as MA1, matched path} 840 -10 0 0 0.2 0.2 {}
T {MD2: same as MA2, matched path} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l41 lab=T1}
C {lab_pin.sym} 1000 30 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l43 lab=T2}
C {lab_pin.sym} 1100 30 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l45 lab=CX}
C {lab_pin.sym} 1200 30 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l47 lab=CREF}
C {lab_pin.sym} 1300 30 0 0 {name=l48 lab=VSS}
T {CW1-CW4: 3 fF, 30 um of Metal2} 1000 50 0 0 0.2 0.2 {}
