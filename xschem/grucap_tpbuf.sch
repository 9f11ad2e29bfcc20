v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TEST_EN low holds NX high and OUT low. MN1 sits above MN2 so that NM stays at VSS while IN toggles.} -400 -320 0 0 0.25 0.25 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=TEST_EN}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -80 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=NX}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDA}
T {MP1: 0.6u, IN load about one standard-cell input} 30 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -200 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -200 0 0 {name=l5 lab=TEST_EN}
C {lab_pin.sym} 140 -230 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 140 -170 0 0 {name=l7 lab=NX}
C {lab_pin.sym} 140 -200 0 0 {name=l8 lab=VDDA}
T {MP2: 0.6u, matches MP1} 150 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=TEST_EN}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=NX}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=NM}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
T {MN1: 0.6u, stack of two} 30 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 20 90 0 0 {name=l14 lab=NM}
C {lab_pin.sym} 20 150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l16 lab=VSS}
T {MN2: 0.6u, IN load about one standard-cell input} 30 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l17 lab=NX}
C {lab_pin.sym} 320 -230 0 0 {name=l18 lab=VDDA}
C {lab_pin.sym} 320 -170 0 0 {name=l19 lab=N1}
C {lab_pin.sym} 320 -200 0 0 {name=l20 lab=VDDA}
T {MP3: 1u, taper of 2} 330 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l21 lab=NX}
C {lab_pin.sym} 320 -30 0 0 {name=l22 lab=N1}
C {lab_pin.sym} 320 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=VSS}
T {MN3: 0.5u, taper of 2} 330 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l25 lab=N1}
C {lab_pin.sym} 520 -230 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 520 -170 0 0 {name=l27 lab=N2}
C {lab_pin.sym} 520 -200 0 0 {name=l28 lab=VDDA}
T {MP4: 2u, taper of 2} 530 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 520 -30 0 0 {name=l30 lab=N2}
C {lab_pin.sym} 520 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l32 lab=VSS}
T {MN4: 1u, taper of 2} 530 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l33 lab=N2}
C {lab_pin.sym} 720 -230 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 720 -170 0 0 {name=l35 lab=OUT}
C {lab_pin.sym} 720 -200 0 0 {name=l36 lab=VDDA}
T {MP5: 4u in 2 fingers, 5 pF plus pad rises in about 25 ns at ss, 0.9 V, and leaks little when off} 730 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l37 lab=N2}
C {lab_pin.sym} 720 -30 0 0 {name=l38 lab=OUT}
C {lab_pin.sym} 720 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l40 lab=VSS}
T {MN5: 2u, falls as fast as MP5 rises} 730 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 900 30 0 0 {name=l42 lab=VSS}
T {CW1: 20 fF, route to the pad ring} 910 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l43 lab=IN}
C {lab_pin.sym} 1000 30 0 0 {name=l44 lab=VSS}
T {CW2: 2 fF, short tap of the oscillator output} 1010 -10 0 0 0.15 0.15 {}
