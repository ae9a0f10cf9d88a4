v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback capacitor pair, 2 x 16 pF} -300 -420 0 0 0.4 0.4 {}
T {eight 2 pF units each, in a 4 x 4 array placed B B A A / A A B B / A A B B / B B A A} -300 -380 0 0 0.25 0.25 {}
T {top plate (a) to the summing node, bottom plate (b) to the driven side} -300 -350 0 0 0.25 0.25 {}
T {A is CD1 (a1 b1), B is CD2 (a2 b2), mirrored about the vertical axis} -300 -320 0 0 0.25 0.25 {}
T {A, row 1 column 3} 8 -144 0 0 0.2 0.2 {}
T {A, row 1 column 4} 148 -144 0 0 0.2 0.2 {}
T {A, row 2 column 1} 288 -144 0 0 0.2 0.2 {}
T {A, row 2 column 2} 428 -144 0 0 0.2 0.2 {}
T {A, row 3 column 1} 568 -144 0 0 0.2 0.2 {}
T {A, row 3 column 2} 708 -144 0 0 0.2 0.2 {}
T {A, row 4 column 3} 848 -144 0 0 0.2 0.2 {}
T {A, row 4 column 4} 988 -144 0 0 0.2 0.2 {}
T {B, row 1 column 1} 8 156 0 0 0.2 0.2 {}
T {B, row 1 column 2} 148 156 0 0 0.2 0.2 {}
T {B, row 2 column 3} 288 156 0 0 0.2 0.2 {}
T {B, row 2 column 4} 428 156 0 0 0.2 0.2 {}
T {B, row 3 column 3} 568 156 0 0 0.2 0.2 {}
T {B, row 3 column 4} 708 156 0 0 0.2 0.2 {}
T {B, row 4 column 1} 848 156 0 0 0.2 0.2 {}
T {B, row 4 column 2} 988 156 0 0 0.2 0.2 {}
T {2 pF unit, one mismatch draw each} -140 -260 0 0 0.2 0.2 {}
T {a ring of 20 dummy units around the array, both plates on vss} -140 330 0 0 0.2 0.2 {}
N -160 -210 0 -210 {}
N -160 -90 0 -90 {}
N -160 90 0 90 {}
N -160 210 0 210 {}
N 0 -210 140 -210 {}
N 0 -180 0 -210 {}
N 0 -120 0 -90 {}
N 0 -90 140 -90 {}
N 0 90 140 90 {}
N 0 120 0 90 {}
N 0 180 0 210 {}
N 0 210 140 210 {}
N 140 -210 280 -210 {}
N 140 -180 140 -210 {}
N 140 -120 140 -90 {}
N 140 -90 280 -90 {}
N 140 90 280 90 {}
N 140 120 140 90 {}
N 140 180 140 210 {}
N 140 210 280 210 {}
N 280 -210 420 -210 {}
N 280 -180 280 -210 {}
N 280 -120 280 -90 {}
N 280 -90 420 -90 {}
N 280 90 420 90 {}
N 280 120 280 90 {}
N 280 180 280 210 {}
N 280 210 420 210 {}
N 420 -210 560 -210 {}
N 420 -180 420 -210 {}
N 420 -120 420 -90 {}
N 420 -90 560 -90 {}
N 420 90 560 90 {}
N 420 120 420 90 {}
N 420 180 420 210 {}
N 420 210 560 210 {}
N 560 -210 700 -210 {}
N 560 -180 560 -210 {}
N 560 -120 560 -90 {}
N 560 -90 700 -90 {}
N 560 90 700 90 {}
N 560 120 560 90 {}
N 560 180 560 210 {}
N 560 210 700 210 {}
N 700 -210 840 -210 {}
N 700 -180 700 -210 {}
N 700 -120 700 -90 {}
N 700 -90 840 -90 {}
N 700 90 840 90 {}
N 700 120 700 90 {}
N 700 180 700 210 {}
N 700 210 840 210 {}
N 840 -210 980 -210 {}
N 840 -180 840 -210 {}
N 840 -120 840 -90 {}
N 840 -90 980 -90 {}
N 840 90 980 90 {}
N 840 120 840 90 {}
N 840 180 840 210 {}
N 840 210 980 210 {}
N 980 -180 980 -210 {}
N 980 -120 980 -90 {}
N 980 120 980 90 {}
N 980 180 980 210 {}
C {iopin.sym} -160 -210 2 0 {name=p1 lab=a1}
C {iopin.sym} -160 -90 2 0 {name=p2 lab=b1}
C {iopin.sym} -160 90 2 0 {name=p3 lab=a2}
C {iopin.sym} -160 210 2 0 {name=p4 lab=b2}
C {iopin.sym} -160 320 2 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 140 150 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 140 -150 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 -150 0 0 {name=C5 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 -150 0 0 {name=C6 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 150 0 0 {name=C7 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 150 0 0 {name=C8 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -150 0 0 {name=C9 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -150 0 0 {name=C10 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 150 0 0 {name=C11 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 150 0 0 {name=C12 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 150 0 0 {name=C13 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 150 0 0 {name=C14 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 -150 0 0 {name=C15 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 -150 0 0 {name=C16 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
