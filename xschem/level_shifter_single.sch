v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level shifter, opening and closing group, one output} -300 -620 0 0 0.4 0.4 {}
T {The output inverter trips near 1 V, so the output opens soon after its delay node starts to rise and closes only once it has nearly fallen.} -300 -580 0 0 0.25 0.25 {}
T {weak latch} -260 -400 0 0 0.2 0.2 {}
T {in high pulls xb down} -260 -60 0 0 0.2 0.2 {}
T {in low pulls x down, gate on vddl} 230 -40 0 0 0.2 0.2 {}
T {opening delay, 29 kohm} 430 -420 0 0 0.2 0.2 {}
T {closing delay, 27 kohm} 430 -110 0 0 0.2 0.2 {}
T {1 pF} 500 -140 0 0 0.2 0.2 {}
T {strong NMOS, trips near 1 V} 630 -340 0 0 0.2 0.2 {}
N -200 100 -60 100 {}
N -200 160 140 160 {}
N -100 -440 -20 -440 {}
N -100 200 0 200 {}
N -60 -100 -60 100 {}
N -60 -100 -40 -100 {}
N -60 100 200 100 {}
N -20 -440 -20 -340 {}
N -20 -440 0 -440 {}
N -20 -340 0 -340 {}
N 0 -440 0 -370 {}
N 0 -440 200 -440 {}
N 0 -310 0 -250 {}
N 0 -250 0 -180 {}
N 0 -250 60 -250 {}
N 0 -180 0 -130 {}
N 0 -180 30 -180 {}
N 0 -100 20 -100 {}
N 0 -70 0 200 {}
N 0 200 20 200 {}
N 20 -100 20 200 {}
N 20 200 60 200 {}
N 30 -180 60 -180 {}
N 40 -340 100 -340 {}
N 60 -280 60 -250 {}
N 60 -280 140 -280 {}
N 60 -180 60 -160 {}
N 60 -100 60 200 {}
N 60 200 220 200 {}
N 100 -340 100 -220 {}
N 100 -220 200 -220 {}
N 140 -340 140 -280 {}
N 140 -340 160 -340 {}
N 140 -100 140 160 {}
N 140 -100 160 -100 {}
N 200 -440 200 -370 {}
N 200 -440 220 -440 {}
N 200 -340 220 -340 {}
N 200 -310 200 -220 {}
N 200 -220 200 -180 {}
N 200 -180 200 -130 {}
N 200 -180 230 -180 {}
N 200 -100 220 -100 {}
N 200 -70 200 100 {}
N 220 -440 220 -340 {}
N 220 -440 400 -440 {}
N 220 -100 220 200 {}
N 220 200 260 200 {}
N 230 -180 260 -180 {}
N 260 -180 260 -160 {}
N 260 -180 340 -180 {}
N 260 -100 260 200 {}
N 260 200 400 200 {}
N 340 -310 340 -220 {}
N 340 -310 360 -310 {}
N 340 -220 340 -180 {}
N 340 -220 360 -220 {}
N 400 -440 400 -420 {}
N 400 -440 420 -440 {}
N 400 -360 400 -350 {}
N 400 -350 400 -340 {}
N 400 -310 420 -310 {}
N 400 -280 400 -265 {}
N 400 -265 400 -250 {}
N 400 -265 440 -265 {}
N 400 -220 420 -220 {}
N 400 -190 400 -180 {}
N 400 -180 400 -170 {}
N 400 -110 400 200 {}
N 400 200 420 200 {}
N 420 -440 420 -310 {}
N 420 -440 600 -440 {}
N 420 -220 420 200 {}
N 420 200 480 200 {}
N 440 -265 480 -265 {}
N 480 -265 480 -210 {}
N 480 -265 540 -265 {}
N 480 -150 480 200 {}
N 480 200 600 200 {}
N 540 -300 540 -265 {}
N 540 -300 560 -300 {}
N 540 -265 540 -180 {}
N 540 -180 560 -180 {}
N 600 -440 600 -330 {}
N 600 -440 620 -440 {}
N 600 -300 620 -300 {}
N 600 -270 600 -240 {}
N 600 -240 600 -210 {}
N 600 -240 680 -240 {}
N 600 -180 620 -180 {}
N 600 -150 600 200 {}
N 600 200 620 200 {}
N 620 -440 620 -300 {}
N 620 -440 700 -440 {}
N 620 -180 620 200 {}
N 620 200 680 200 {}
N 680 -240 680 -160 {}
N 680 -240 720 -240 {}
N 680 -100 680 200 {}
N 680 200 700 200 {}
C {iopin.sym} -200 160 2 0 {name=p1 lab=vddl}
C {iopin.sym} -100 -440 2 0 {name=p2 lab=vdd}
C {iopin.sym} -100 200 2 0 {name=p3 lab=vss}
C {ipin.sym} -200 100 0 0 {name=p4 lab=in}
C {opin.sym} 720 -240 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -340 0 1 {name=M3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -100 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -340 0 0 {name=M4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -100 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 60 -130 0 0 {name=C21 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 260 -130 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 -390 0 0 {name=R1 w=0.5e-6 l=55.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -310 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -220 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 -140 0 0 {name=R2 w=0.5e-6 l=51.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 480 -180 0 0 {name=C1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -300 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -180 0 0 {name=M8 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 680 -130 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_wire.sym} 30 -180 0 0 {name=l1 sig_type=std_logic lab=xb}
C {lab_wire.sym} 230 -180 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_wire.sym} 400 -350 0 0 {name=l3 sig_type=std_logic lab=pa}
C {lab_wire.sym} 400 -180 0 0 {name=l4 sig_type=std_logic lab=na}
C {lab_wire.sym} 440 -265 0 0 {name=l5 sig_type=std_logic lab=ya}
