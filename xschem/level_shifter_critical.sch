v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level shifter, critical group} -400 -620 0 0 0.4 0.4 {}
T {The output starts to fall at the edge with a controlled slope. x rises through R1 onto C1, and the output closes once x passes about 2 V.} -400 -580 0 0 0.25 0.25 {}
T {xb does the same through R3 onto C2 for outb.} -400 -550 0 0 0.25 0.25 {}
T {x1 runs on vddl} -240 130 0 0 0.2 0.2 {}
T {closing delay, 173 kohm} -240 -400 0 0 0.2 0.2 {}
T {in high pulls xb down} -240 -50 0 0 0.2 0.2 {}
T {closing delay, 173 kohm} 240 -420 0 0 0.2 0.2 {}
T {inb high pulls x down at once} 240 30 0 0 0.2 0.2 {}
T {0.15 pF} 320 -110 0 0 0.2 0.2 {}
T {trips near 2 V} 460 -340 0 0 0.2 0.2 {}
T {controlled fall, 28 kohm into 0.15 pF} 620 -30 0 0 0.2 0.2 {}
T {trips near 2 V} 920 -340 0 0 0.2 0.2 {}
T {controlled fall, 28 kohm into 0.15 pF} 1080 -30 0 0 0.2 0.2 {}
N -300 100 -260 100 {}
N -260 -100 -260 100 {}
N -260 -100 -40 -100 {}
N -260 100 -220 100 {}
N -140 100 -100 100 {}
N -100 -440 -20 -440 {}
N -100 100 140 100 {}
N -100 200 0 200 {}
N -80 -150 -80 170 {}
N -80 -150 0 -150 {}
N -80 170 820 170 {}
N -20 -440 -20 -340 {}
N -20 -440 0 -440 {}
N -20 -340 0 -340 {}
N 0 -440 200 -440 {}
N 0 -380 0 -375 {}
N 0 -375 0 -370 {}
N 0 -310 0 -250 {}
N 0 -250 0 -180 {}
N 0 -250 60 -250 {}
N 0 -180 0 -150 {}
N 0 -180 30 -180 {}
N 0 -150 0 -130 {}
N 0 -100 20 -100 {}
N 0 -70 0 200 {}
N 0 200 20 200 {}
N 20 -100 20 200 {}
N 20 200 60 200 {}
N 30 -180 60 -180 {}
N 40 -340 100 -340 {}
N 60 -300 60 -250 {}
N 60 -300 160 -300 {}
N 60 -180 60 -130 {}
N 60 -70 60 200 {}
N 60 200 200 200 {}
N 100 -340 100 -220 {}
N 100 -220 200 -220 {}
N 140 -20 140 100 {}
N 140 -20 160 -20 {}
N 200 -440 200 -420 {}
N 200 -440 220 -440 {}
N 200 -360 200 -345 {}
N 200 -345 200 -330 {}
N 200 -300 220 -300 {}
N 200 -270 200 -220 {}
N 200 -220 200 -180 {}
N 200 -180 200 -50 {}
N 200 -180 250 -180 {}
N 200 -20 220 -20 {}
N 200 10 200 200 {}
N 200 200 220 200 {}
N 220 -440 220 -300 {}
N 220 -440 440 -440 {}
N 220 -20 220 200 {}
N 220 200 300 200 {}
N 250 -180 300 -180 {}
N 300 -180 360 -180 {}
N 300 -120 300 200 {}
N 300 200 440 200 {}
N 360 -300 360 -180 {}
N 360 -300 400 -300 {}
N 360 -180 400 -180 {}
N 440 -440 440 -330 {}
N 440 -440 460 -440 {}
N 440 -300 460 -300 {}
N 440 -270 440 -240 {}
N 440 -240 440 -210 {}
N 440 -240 470 -240 {}
N 440 -180 460 -180 {}
N 440 -150 440 200 {}
N 440 200 460 200 {}
N 460 -440 460 -300 {}
N 460 -440 600 -440 {}
N 460 -180 460 200 {}
N 460 200 500 200 {}
N 470 -240 500 -240 {}
N 500 -240 500 -160 {}
N 500 -240 540 -240 {}
N 500 -100 500 200 {}
N 500 200 600 200 {}
N 540 -300 540 -240 {}
N 540 -300 560 -300 {}
N 540 -240 540 -180 {}
N 540 -180 560 -180 {}
N 600 -440 600 -330 {}
N 600 -440 620 -440 {}
N 600 -300 620 -300 {}
N 600 -270 600 -240 {}
N 600 -240 600 -210 {}
N 600 -240 680 -240 {}
N 600 -180 620 -180 {}
N 600 -150 600 -135 {}
N 600 -135 600 -120 {}
N 600 -60 600 200 {}
N 600 200 620 200 {}
N 620 -440 620 -300 {}
N 620 -440 900 -440 {}
N 620 -180 620 200 {}
N 620 200 680 200 {}
N 680 -240 680 -180 {}
N 680 -240 730 -240 {}
N 680 -120 680 200 {}
N 680 200 730 200 {}
N 730 -240 730 -160 {}
N 730 -240 760 -240 {}
N 730 -100 730 200 {}
N 730 200 900 200 {}
N 820 -300 820 -180 {}
N 820 -300 860 -300 {}
N 820 -180 820 170 {}
N 820 -180 860 -180 {}
N 900 -440 900 -330 {}
N 900 -440 920 -440 {}
N 900 -300 920 -300 {}
N 900 -270 900 -240 {}
N 900 -240 900 -210 {}
N 900 -240 930 -240 {}
N 900 -180 920 -180 {}
N 900 -150 900 200 {}
N 900 200 920 200 {}
N 920 -440 920 -300 {}
N 920 -440 1060 -440 {}
N 920 -180 920 200 {}
N 920 200 960 200 {}
N 930 -240 960 -240 {}
N 960 -240 960 -160 {}
N 960 -240 1000 -240 {}
N 960 -100 960 200 {}
N 960 200 1060 200 {}
N 1000 -300 1000 -240 {}
N 1000 -300 1020 -300 {}
N 1000 -240 1000 -180 {}
N 1000 -180 1020 -180 {}
N 1060 -440 1060 -330 {}
N 1060 -440 1080 -440 {}
N 1060 -300 1080 -300 {}
N 1060 -270 1060 -240 {}
N 1060 -240 1060 -210 {}
N 1060 -240 1140 -240 {}
N 1060 -180 1080 -180 {}
N 1060 -150 1060 -135 {}
N 1060 -135 1060 -120 {}
N 1060 -60 1060 200 {}
N 1060 200 1080 200 {}
N 1080 -440 1080 -300 {}
N 1080 -440 1240 -440 {}
N 1080 -180 1080 200 {}
N 1080 200 1140 200 {}
N 1140 -240 1140 -180 {}
N 1140 -240 1190 -240 {}
N 1140 -120 1140 200 {}
N 1140 200 1190 200 {}
N 1190 -240 1190 -160 {}
N 1190 -240 1220 -240 {}
N 1190 -100 1190 200 {}
N 1190 200 1240 200 {}
C {iopin.sym} -300 180 2 0 {name=p1 lab=vddl}
C {iopin.sym} -100 -440 2 0 {name=p2 lab=vdd}
C {iopin.sym} -100 200 2 0 {name=p3 lab=vss}
C {ipin.sym} -300 100 0 0 {name=p4 lab=in}
C {opin.sym} 760 -240 0 0 {name=p5 lab=out}
C {opin.sym} 1220 -240 0 0 {name=p6 lab=outb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -180 100 0 0 {name=x1 VDD=vddl VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -340 0 1 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -100 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -410 0 0 {name=R3 w=0.5e-6 l=333e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -390 0 0 {name=R1 w=0.5e-6 l=333e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -300 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -20 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 60 -100 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -300 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -180 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 -130 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -300 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -180 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 -90 0 0 {name=R2 w=0.5e-6 l=54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 680 -150 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 730 -130 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -300 0 0 {name=M9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -180 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 -130 0 0 {name=C24 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -300 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -180 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1060 -90 0 0 {name=R4 w=0.5e-6 l=54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1140 -150 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1190 -130 0 0 {name=C14 model=cparasitic C=20f spiceprefix=X}
C {lab_wire.sym} 0 -375 0 0 {name=l1 sig_type=std_logic lab=pb}
C {lab_wire.sym} 200 -345 0 0 {name=l2 sig_type=std_logic lab=pa}
C {lab_wire.sym} -100 100 0 0 {name=l3 sig_type=std_logic lab=inb}
C {lab_wire.sym} 30 -180 0 0 {name=l4 sig_type=std_logic lab=xb}
C {lab_wire.sym} 250 -180 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_wire.sym} 470 -240 0 0 {name=l6 sig_type=std_logic lab=ga}
C {lab_wire.sym} 600 -135 0 0 {name=l7 sig_type=std_logic lab=fa}
C {lab_wire.sym} 930 -240 0 0 {name=l8 sig_type=std_logic lab=gb}
C {lab_wire.sym} 1060 -135 0 0 {name=l9 sig_type=std_logic lab=fb}
