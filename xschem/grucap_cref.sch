v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference: 16 units of 9.1 x 9.1 um, 125.7 fF each (1.5 fF/um2 area, 40 aF/um perimeter), 2.011 pF in all} -200 -160 0 0 0.3 0.3 {}
T {Top plate (c0) on CREF to keep the bottom plate's substrate capacitance off the timing node} -200 -120 0 0 0.2 0.2 {}
T {Dummy ring of the 4 x 4 array: 20 units with both plates on VSS, same size so edge etch matches} 560 -120 0 0 0.2 0.2 {}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=CREF}
C {iopin.sym} -200 -20 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=CREF}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {unit, 125.7 fF} 10 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=CREF}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=VSS}
T {unit, 125.7 fF} 130 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C3 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=CREF}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=VSS}
T {unit, 125.7 fF} 250 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C4 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=CREF}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=VSS}
T {unit, 125.7 fF} 370 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C5 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l9 lab=CREF}
C {lab_pin.sym} 0 190 0 0 {name=l10 lab=VSS}
T {unit, 125.7 fF} 10 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 120 160 0 0 {name=C6 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l11 lab=CREF}
C {lab_pin.sym} 120 190 0 0 {name=l12 lab=VSS}
T {unit, 125.7 fF} 130 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 160 0 0 {name=C7 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l13 lab=CREF}
C {lab_pin.sym} 240 190 0 0 {name=l14 lab=VSS}
T {unit, 125.7 fF} 250 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 160 0 0 {name=C8 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l15 lab=CREF}
C {lab_pin.sym} 360 190 0 0 {name=l16 lab=VSS}
T {unit, 125.7 fF} 370 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C9 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l17 lab=CREF}
C {lab_pin.sym} 0 350 0 0 {name=l18 lab=VSS}
T {unit, 125.7 fF} 10 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 120 320 0 0 {name=C10 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l19 lab=CREF}
C {lab_pin.sym} 120 350 0 0 {name=l20 lab=VSS}
T {unit, 125.7 fF} 130 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 320 0 0 {name=C11 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=l21 lab=CREF}
C {lab_pin.sym} 240 350 0 0 {name=l22 lab=VSS}
T {unit, 125.7 fF} 250 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 320 0 0 {name=C12 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l23 lab=CREF}
C {lab_pin.sym} 360 350 0 0 {name=l24 lab=VSS}
T {unit, 125.7 fF} 370 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C13 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l25 lab=CREF}
C {lab_pin.sym} 0 510 0 0 {name=l26 lab=VSS}
T {unit, 125.7 fF} 10 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 120 480 0 0 {name=C14 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 450 0 0 {name=l27 lab=CREF}
C {lab_pin.sym} 120 510 0 0 {name=l28 lab=VSS}
T {unit, 125.7 fF} 130 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 480 0 0 {name=C15 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l29 lab=CREF}
C {lab_pin.sym} 240 510 0 0 {name=l30 lab=VSS}
T {unit, 125.7 fF} 250 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 480 0 0 {name=C16 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 450 0 0 {name=l31 lab=CREF}
C {lab_pin.sym} 360 510 0 0 {name=l32 lab=VSS}
T {unit, 125.7 fF} 370 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -100 160 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -100 130 0 0 {name=l33 lab=CREF}
C {lab_pin.sym} -100 190 0 0 {name=l34 lab=VSS}
T {CW1: 4 fF, top-plate bus across the array} -180 220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CD1 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 600 30 0 0 {name=l36 lab=VSS}
T {dummy, unit size} 610 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CD2 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 720 30 0 0 {name=l38 lab=VSS}
T {dummy, unit size} 730 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CD3 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 840 30 0 0 {name=l40 lab=VSS}
T {dummy, unit size} 850 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CD4 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 960 30 0 0 {name=l42 lab=VSS}
T {dummy, unit size} 970 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=CD5 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1080 30 0 0 {name=l44 lab=VSS}
T {dummy, unit size} 1090 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 160 0 0 {name=CD6 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 130 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 600 190 0 0 {name=l46 lab=VSS}
T {dummy, unit size} 610 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 160 0 0 {name=CD7 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 720 190 0 0 {name=l48 lab=VSS}
T {dummy, unit size} 730 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 160 0 0 {name=CD8 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 130 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 840 190 0 0 {name=l50 lab=VSS}
T {dummy, unit size} 850 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 160 0 0 {name=CD9 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 960 190 0 0 {name=l52 lab=VSS}
T {dummy, unit size} 970 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 160 0 0 {name=CD10 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 130 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1080 190 0 0 {name=l54 lab=VSS}
T {dummy, unit size} 1090 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 320 0 0 {name=CD11 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 290 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 600 350 0 0 {name=l56 lab=VSS}
T {dummy, unit size} 610 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 320 0 0 {name=CD12 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 720 350 0 0 {name=l58 lab=VSS}
T {dummy, unit size} 730 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 320 0 0 {name=CD13 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 290 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 840 350 0 0 {name=l60 lab=VSS}
T {dummy, unit size} 850 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 320 0 0 {name=CD14 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 960 350 0 0 {name=l62 lab=VSS}
T {dummy, unit size} 970 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 320 0 0 {name=CD15 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 290 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1080 350 0 0 {name=l64 lab=VSS}
T {dummy, unit size} 1090 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 480 0 0 {name=CD16 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 450 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 600 510 0 0 {name=l66 lab=VSS}
T {dummy, unit size} 610 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 480 0 0 {name=CD17 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 720 510 0 0 {name=l68 lab=VSS}
T {dummy, unit size} 730 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 480 0 0 {name=CD18 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 450 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 840 510 0 0 {name=l70 lab=VSS}
T {dummy, unit size} 850 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 480 0 0 {name=CD19 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 450 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 960 510 0 0 {name=l72 lab=VSS}
T {dummy, unit size} 970 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 480 0 0 {name=CD20 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1080 510 0 0 {name=l74 lab=VSS}
T {dummy, unit size} 1090 470 0 0 0.15 0.15 {}
