v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback capacitor pair, 2 x 16 pF} -300 -420 0 0 0.4 0.4 {}
T {eight 2 pF units each, in a 4 x 4 array placed B B A A / A A B B / A A B B / B B A A} -300 -380 0 0 0.25 0.25 {}
T {top plate (a) to the summing node, bottom plate (b) to the driven side} -300 -350 0 0 0.25 0.25 {}
C {iopin.sym} -280 -300 0 0 {name=p1 lab=a1}
C {iopin.sym} -280 -280 0 0 {name=p2 lab=b1}
C {iopin.sym} -280 -260 0 0 {name=p3 lab=a2}
C {iopin.sym} -280 -240 0 0 {name=p4 lab=b2}
C {iopin.sym} -280 -220 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=a2}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=b2}
T {B, row 1 column 1} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l3 lab=a2}
C {lab_pin.sym} 160 30 0 1 {name=l4 lab=b2}
T {B, row 1 column 2} 180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=a1}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=b1}
T {A, row 1 column 3} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l7 lab=a1}
C {lab_pin.sym} 480 30 0 1 {name=l8 lab=b1}
T {A, row 1 column 4} 500 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=C5 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 110 0 1 {name=l9 lab=a1}
C {lab_pin.sym} 0 170 0 1 {name=l10 lab=b1}
T {A, row 2 column 1} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 140 0 0 {name=C6 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 110 0 1 {name=l11 lab=a1}
C {lab_pin.sym} 160 170 0 1 {name=l12 lab=b1}
T {A, row 2 column 2} 180 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 140 0 0 {name=C7 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 110 0 1 {name=l13 lab=a2}
C {lab_pin.sym} 320 170 0 1 {name=l14 lab=b2}
T {B, row 2 column 3} 340 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 140 0 0 {name=C8 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 110 0 1 {name=l15 lab=a2}
C {lab_pin.sym} 480 170 0 1 {name=l16 lab=b2}
T {B, row 2 column 4} 500 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=C9 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 1 {name=l17 lab=a1}
C {lab_pin.sym} 0 310 0 1 {name=l18 lab=b1}
T {A, row 3 column 1} 20 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 280 0 0 {name=C10 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 250 0 1 {name=l19 lab=a1}
C {lab_pin.sym} 160 310 0 1 {name=l20 lab=b1}
T {A, row 3 column 2} 180 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 280 0 0 {name=C11 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l21 lab=a2}
C {lab_pin.sym} 320 310 0 1 {name=l22 lab=b2}
T {B, row 3 column 3} 340 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 280 0 0 {name=C12 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 250 0 1 {name=l23 lab=a2}
C {lab_pin.sym} 480 310 0 1 {name=l24 lab=b2}
T {B, row 3 column 4} 500 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=C13 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l25 lab=a2}
C {lab_pin.sym} 0 450 0 1 {name=l26 lab=b2}
T {B, row 4 column 1} 20 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 420 0 0 {name=C14 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 390 0 1 {name=l27 lab=a2}
C {lab_pin.sym} 160 450 0 1 {name=l28 lab=b2}
T {B, row 4 column 2} 180 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 420 0 0 {name=C15 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 390 0 1 {name=l29 lab=a1}
C {lab_pin.sym} 320 450 0 1 {name=l30 lab=b1}
T {A, row 4 column 3} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 420 0 0 {name=C16 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 390 0 1 {name=l31 lab=a1}
C {lab_pin.sym} 480 450 0 1 {name=l32 lab=b1}
T {A, row 4 column 4} 500 410 0 0 0.2 0.2 {}
T {2 pF unit, one mismatch draw each} 0 -80 0 0 0.2 0.2 {}
T {a ring of 20 dummy units around the array, both plates on vss} 0 520 0 0 0.2 0.2 {}
T {A is CD1 (a1 b1), B is CD2 (a2 b2), mirrored about the vertical axis} -300 -330 0 0 0.25 0.25 {}
