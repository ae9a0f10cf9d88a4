v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level shifter, opening and closing group} -200 -420 0 0 0.4 0.4 {}
T {opens about 30 ns and closes about 45 ns after the edge} -200 -380 0 0 0.25 0.25 {}
T {x1 runs on vddl} -190 190 0 0 0.2 0.2 {}
T {complement on vddl} -80 150 0 0 0.2 0.2 {}
T {weak latch} 110 -250 0 0 0.2 0.2 {}
T {beats the latch at 1.08 V} -20 20 0 0 0.2 0.2 {}
T {out follows in} 380 -340 0 0 0.25 0.25 {}
T {opening delay, 19 kohm} 450 -260 0 0 0.2 0.2 {}
T {closing delay, 36 kohm} 450 -40 0 0 0.2 0.2 {}
T {1 pF sets both delays} 510 -100 0 0 0.2 0.2 {}
T {small, to limit crowbar current} 660 -40 0 0 0.2 0.2 {}
T {outb follows the complement} 920 -340 0 0 0.25 0.25 {}
T {opening delay, 19 kohm} 990 -260 0 0 0.2 0.2 {}
T {closing delay, 36 kohm} 990 -40 0 0 0.2 0.2 {}
N -200 -40 -140 -40 {}
N -140 -40 -140 130 {}
N -140 -40 40 -40 {}
N -140 130 -80 130 {}
N -100 -280 60 -280 {}
N -100 60 80 60 {}
N 0 130 120 130 {}
N 60 -280 80 -280 {}
N 60 -200 60 -280 {}
N 80 -280 220 -280 {}
N 80 -230 80 -280 {}
N 80 -200 60 -200 {}
N 80 -170 80 -150 {}
N 80 -150 80 -140 {}
N 80 -140 0 -140 {}
N 80 -140 80 -110 {}
N 80 -110 80 -70 {}
N 80 -40 100 -40 {}
N 80 -10 80 60 {}
N 80 60 100 60 {}
N 100 -40 100 60 {}
N 100 60 200 60 {}
N 120 -200 140 -200 {}
N 120 130 280 130 {}
N 140 -200 140 -130 {}
N 140 -130 220 -130 {}
N 160 -200 160 -110 {}
N 160 -110 80 -110 {}
N 180 -200 160 -200 {}
N 200 -40 200 60 {}
N 200 60 220 60 {}
N 220 -280 240 -280 {}
N 220 -230 220 -280 {}
N 220 -200 240 -200 {}
N 220 -170 220 -150 {}
N 220 -150 220 -130 {}
N 220 -130 220 -70 {}
N 220 -130 320 -130 {}
N 220 -40 200 -40 {}
N 220 -10 220 60 {}
N 220 60 320 60 {}
N 240 -280 420 -280 {}
N 240 -200 240 -280 {}
N 280 -40 260 -40 {}
N 280 130 280 -40 {}
N 320 -130 380 -130 {}
N 320 -70 320 60 {}
N 320 60 420 60 {}
N 380 -190 380 -130 {}
N 380 -130 380 -110 {}
N 420 -280 440 -280 {}
N 420 -190 440 -190 {}
N 420 -160 420 -150 {}
N 420 -150 420 -140 {}
N 420 -150 450 -150 {}
N 420 -110 440 -110 {}
N 420 -20 420 60 {}
N 420 60 440 60 {}
N 440 -280 640 -280 {}
N 440 -190 440 -280 {}
N 440 -110 440 60 {}
N 440 60 480 60 {}
N 450 -150 480 -150 {}
N 480 -150 600 -150 {}
N 480 -90 480 60 {}
N 480 60 640 60 {}
N 600 -190 600 -150 {}
N 600 -150 600 -110 {}
N 640 -280 660 -280 {}
N 640 -220 640 -280 {}
N 640 -190 660 -190 {}
N 640 -160 640 -150 {}
N 640 -150 640 -140 {}
N 640 -150 720 -150 {}
N 640 -110 660 -110 {}
N 640 -80 640 60 {}
N 640 60 660 60 {}
N 660 -280 960 -280 {}
N 660 -190 660 -280 {}
N 660 -110 660 60 {}
N 660 60 720 60 {}
N 720 -150 760 -150 {}
N 720 -90 720 60 {}
N 720 60 960 60 {}
N 880 -130 920 -130 {}
N 920 -190 920 -130 {}
N 920 -130 920 -110 {}
N 960 -280 980 -280 {}
N 960 -190 980 -190 {}
N 960 -160 960 -150 {}
N 960 -150 960 -140 {}
N 960 -150 990 -150 {}
N 960 -110 980 -110 {}
N 960 -20 960 60 {}
N 960 60 980 60 {}
N 980 -280 1180 -280 {}
N 980 -190 980 -280 {}
N 980 -110 980 60 {}
N 980 60 1020 60 {}
N 990 -150 1020 -150 {}
N 1020 -150 1140 -150 {}
N 1020 -90 1020 60 {}
N 1020 60 1180 60 {}
N 1140 -190 1140 -150 {}
N 1140 -150 1140 -110 {}
N 1180 -280 1200 -280 {}
N 1180 -220 1180 -280 {}
N 1180 -190 1200 -190 {}
N 1180 -160 1180 -150 {}
N 1180 -150 1180 -140 {}
N 1180 -150 1260 -150 {}
N 1180 -110 1200 -110 {}
N 1180 -80 1180 60 {}
N 1180 60 1200 60 {}
N 1200 -280 1300 -280 {}
N 1200 -190 1200 -280 {}
N 1200 -110 1200 60 {}
N 1200 60 1260 60 {}
N 1260 -150 1300 -150 {}
N 1260 -90 1260 60 {}
N 1260 60 1300 60 {}
C {iopin.sym} -200 180 2 0 {name=p1 lab=vddl}
C {iopin.sym} -100 -280 2 0 {name=p2 lab=vdd}
C {iopin.sym} -100 60 2 0 {name=p3 lab=vss}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=in}
C {opin.sym} 760 -150 0 0 {name=p5 lab=out}
C {opin.sym} 1300 -150 0 0 {name=p6 lab=outb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -40 130 0 0 {name=x1 VDD=vddl VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 1 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -40 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -40 0 1 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 -100 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 -110 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 -250 0 0 {name=R1 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -190 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -110 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 -50 0 0 {name=R2 w=0.5e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 480 -120 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -190 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -110 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 -120 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 960 -250 0 0 {name=R3 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -190 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -110 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 960 -50 0 0 {name=R4 w=0.5e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1020 -120 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -190 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -110 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1260 -120 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_wire.sym} 120 130 0 0 {name=l1 sig_type=std_logic lab=inb}
C {lab_wire.sym} 80 -150 0 0 {name=l2 sig_type=std_logic lab=xb}
C {lab_wire.sym} 220 -150 0 0 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 -80 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 -220 0 1 {name=l5 sig_type=std_logic lab=pa}
C {lab_wire.sym} 420 -80 0 1 {name=l6 sig_type=std_logic lab=na}
C {lab_wire.sym} 450 -150 0 0 {name=l7 sig_type=std_logic lab=ya}
C {lab_wire.sym} 960 -220 0 1 {name=l8 sig_type=std_logic lab=pb}
C {lab_wire.sym} 960 -80 0 1 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 -130 0 0 {name=l10 sig_type=std_logic lab=xb}
C {lab_wire.sym} 990 -150 0 0 {name=l11 sig_type=std_logic lab=yb}
