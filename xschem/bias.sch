v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm bias with cascoded sinks} -400 -700 0 0 0.4 0.4 {}
T {core} -40 -600 0 0 0.3 0.3 {}
T {core mirror, long for matching} -380 -460 0 0 0.2 0.2 {}
T {matches MP1} 350 -470 0 0 0.2 0.2 {}
T {cascode, scaled like MN2} -380 -310 0 0 0.2 0.2 {}
T {K = 4 against MN1} -380 -140 0 0 0.2 0.2 {}
T {sets 5 uA core current} 40 -70 0 0 0.2 0.2 {}
T {cascode diode, sets vc} 350 -320 0 0 0.2 0.2 {}
T {ten 0.5 uA unit fingers} 350 -170 0 0 0.2 0.2 {}
T {injects from vp into vc} 100 -500 0 0 0.2 0.2 {}
T {vp in the core} -200 -430 0 0 0.2 0.2 {}
T {vx, short} -180 -250 0 0 0.2 0.2 {}
T {vr to the resistor} -230 -20 0 0 0.2 0.2 {}
T {vc across all sinks} 440 -420 0 0 0.2 0.2 {}
T {vn across all sinks} 440 60 0 0 0.2 0.2 {}
T {cascoded sinks} 600 -600 0 0 0.3 0.3 {}
T {cascode like MC1} 660 -330 0 0 0.2 0.2 {}
T {20 units, 10 uA for CD1} 660 -110 0 0 0.2 0.2 {}
T {cascode like MC1} 1000 -330 0 0 0.2 0.2 {}
T {20 units, 10 uA for CD2} 1000 -110 0 0 0.2 0.2 {}
T {cascode like MC1} 1340 -330 0 0 0.2 0.2 {}
T {6 units, 3 uA for DSE} 1340 -110 0 0 0.2 0.2 {}
T {cascode like MC1} 1680 -330 0 0 0.2 0.2 {}
T {20 units, 10 uA for REF} 1680 -110 0 0 0.2 0.2 {}
T {cascode like MC1} 2020 -330 0 0 0.2 0.2 {}
T {5 units, 2.5 uA for AGND} 2020 -110 0 0 0.2 0.2 {}
T {cascode like MC1} 2360 -330 0 0 0.2 0.2 {}
T {5 units, 2.5 uA for the DSE ground} 2360 -110 0 0 0.2 0.2 {}
T {start-up} 2680 -600 0 0 0.3 0.3 {}
T {weak pull-up near 0.8 uA} 2770 -470 0 0 0.2 0.2 {}
T {half of MN1, trips early} 2800 -110 0 0 0.2 0.2 {}
T {start, short} 2840 -250 0 0 0.2 0.2 {}
N -400 -520 0 -520 {}
N -400 40 -80 40 {}
N -80 -45 -80 40 {}
N -80 40 20 40 {}
N 0 -520 20 -520 {}
N 0 -450 0 -520 {}
N 20 -520 300 -520 {}
N 20 -480 20 -520 {}
N 20 -450 0 -450 {}
N 20 -420 20 -400 {}
N 20 -400 -80 -400 {}
N 20 -400 20 -390 {}
N 20 -390 20 -360 {}
N 20 -390 80 -390 {}
N 20 -360 20 -330 {}
N 20 -300 0 -300 {}
N 20 -270 20 -250 {}
N 20 -250 20 -225 {}
N 20 -225 -80 -225 {}
N 20 -225 20 -180 {}
N 20 -150 0 -150 {}
N 20 -120 20 -105 {}
N 20 -105 -80 -105 {}
N 20 -105 20 -90 {}
N 20 -30 20 40 {}
N 20 40 300 40 {}
N 60 -450 80 -450 {}
N 60 -300 180 -300 {}
N 60 -150 240 -150 {}
N 80 -450 180 -450 {}
N 80 -390 80 -450 {}
N 180 -450 260 -450 {}
N 180 -405 180 -450 {}
N 180 -375 200 -375 {}
N 180 -345 180 -300 {}
N 180 -300 240 -300 {}
N 240 -360 240 -300 {}
N 240 -300 260 -300 {}
N 240 -210 240 -150 {}
N 240 -150 260 -150 {}
N 300 -520 320 -520 {}
N 300 -480 300 -520 {}
N 300 -450 320 -450 {}
N 300 -420 300 -400 {}
N 300 -400 300 -390 {}
N 300 -390 300 -360 {}
N 300 -390 540 -390 {}
N 300 -360 240 -360 {}
N 300 -360 300 -330 {}
N 300 -300 320 -300 {}
N 300 -270 300 -250 {}
N 300 -250 300 -230 {}
N 300 -230 300 -210 {}
N 300 -230 540 -230 {}
N 300 -210 240 -210 {}
N 300 -210 300 -180 {}
N 300 -150 320 -150 {}
N 300 -120 300 40 {}
N 300 40 320 40 {}
N 320 -520 2740 -520 {}
N 320 -450 320 -520 {}
N 320 -150 320 40 {}
N 320 40 540 40 {}
N 540 -390 580 -390 {}
N 540 -230 580 -230 {}
N 540 -170 540 40 {}
N 540 40 620 40 {}
N 580 -390 920 -390 {}
N 580 -300 580 -390 {}
N 580 -230 920 -230 {}
N 580 -150 580 -230 {}
N 620 -330 620 -440 {}
N 620 -300 640 -300 {}
N 620 -270 620 -200 {}
N 620 -200 620 -180 {}
N 620 -150 640 -150 {}
N 620 -120 620 40 {}
N 620 40 640 40 {}
N 640 -150 640 40 {}
N 640 40 960 40 {}
N 920 -390 1260 -390 {}
N 920 -300 920 -390 {}
N 920 -230 1260 -230 {}
N 920 -150 920 -230 {}
N 960 -330 960 -440 {}
N 960 -300 980 -300 {}
N 960 -270 960 -200 {}
N 960 -200 960 -180 {}
N 960 -150 980 -150 {}
N 960 -120 960 40 {}
N 960 40 980 40 {}
N 980 -150 980 40 {}
N 980 40 1300 40 {}
N 1260 -390 1600 -390 {}
N 1260 -300 1260 -390 {}
N 1260 -230 1600 -230 {}
N 1260 -150 1260 -230 {}
N 1300 -330 1300 -440 {}
N 1300 -300 1320 -300 {}
N 1300 -270 1300 -200 {}
N 1300 -200 1300 -180 {}
N 1300 -150 1320 -150 {}
N 1300 -120 1300 40 {}
N 1300 40 1320 40 {}
N 1320 -150 1320 40 {}
N 1320 40 1640 40 {}
N 1600 -390 1940 -390 {}
N 1600 -300 1600 -390 {}
N 1600 -230 1940 -230 {}
N 1600 -150 1600 -230 {}
N 1640 -330 1640 -440 {}
N 1640 -300 1660 -300 {}
N 1640 -270 1640 -200 {}
N 1640 -200 1640 -180 {}
N 1640 -150 1660 -150 {}
N 1640 -120 1640 40 {}
N 1640 40 1660 40 {}
N 1660 -150 1660 40 {}
N 1660 40 1980 40 {}
N 1940 -390 2280 -390 {}
N 1940 -300 1940 -390 {}
N 1940 -230 2280 -230 {}
N 1940 -150 1940 -230 {}
N 1980 -330 1980 -440 {}
N 1980 -300 2000 -300 {}
N 1980 -270 1980 -200 {}
N 1980 -200 1980 -180 {}
N 1980 -150 2000 -150 {}
N 1980 -120 1980 40 {}
N 1980 40 2000 40 {}
N 2000 -150 2000 40 {}
N 2000 40 2320 40 {}
N 2280 -300 2280 -390 {}
N 2280 -230 2740 -230 {}
N 2280 -150 2280 -230 {}
N 2320 -330 2320 -440 {}
N 2320 -300 2340 -300 {}
N 2320 -270 2320 -200 {}
N 2320 -200 2320 -180 {}
N 2320 -150 2340 -150 {}
N 2320 -120 2320 40 {}
N 2320 40 2340 40 {}
N 2340 -150 2340 40 {}
N 2340 40 2780 40 {}
N 2740 -520 2760 -520 {}
N 2740 -480 2740 -520 {}
N 2740 -450 2760 -450 {}
N 2740 -420 2740 -300 {}
N 2740 -300 2760 -300 {}
N 2740 -230 2740 -150 {}
N 2760 -520 2840 -520 {}
N 2760 -450 2760 -520 {}
N 2760 -300 2780 -300 {}
N 2780 -300 2780 -180 {}
N 2780 -300 2820 -300 {}
N 2780 -150 2800 -150 {}
N 2780 -120 2780 40 {}
N 2780 40 2800 40 {}
N 2800 -150 2800 40 {}
N 2800 40 2820 40 {}
N 2820 -240 2820 40 {}
N 2820 40 2840 40 {}
C {iopin.sym} -400 -520 2 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 2 0 {name=p2 lab=vss}
C {opin.sym} 620 -440 3 0 {name=p3 lab=iout1}
C {opin.sym} 960 -440 3 0 {name=p4 lab=iout2}
C {opin.sym} 1300 -440 3 0 {name=p5 lab=iout3}
C {opin.sym} 1640 -440 3 0 {name=p6 lab=iout4}
C {opin.sym} 1980 -440 3 0 {name=p7 lab=iout5}
C {opin.sym} 2320 -440 3 0 {name=p8 lab=iout6}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -450 0 1 {name=MP1 l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -300 0 1 {name=MC2 l=1u w=80u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -150 0 1 {name=MN2 l=4u w=80u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -60 0 0 {name=R1 w=2e-6 l=121e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -450 0 0 {name=MP2 l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -300 0 0 {name=MC1 l=1u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -150 0 0 {name=MN1 l=4u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 -450 0 0 {name=MS1 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -375 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 -150 0 0 {name=MS2 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MOC1 l=1u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -150 0 0 {name=MO1 l=4u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -300 0 0 {name=MOC2 l=1u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -150 0 0 {name=MO2 l=4u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -300 0 0 {name=MOC3 l=1u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -150 0 0 {name=MO3 l=4u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -300 0 0 {name=MOC4 l=1u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -150 0 0 {name=MO4 l=4u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -300 0 0 {name=MOC5 l=1u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -150 0 0 {name=MO5 l=4u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -300 0 0 {name=MOC6 l=1u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -150 0 0 {name=MO6 l=4u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 -200 0 0 {name=C1 model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 -360 0 0 {name=C2 model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -80 -370 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -80 -195 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -80 -75 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2820 -270 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 -300 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -150 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 -360 0 0 {name=l4 sig_type=std_logic lab=vp}
C {lab_wire.sym} 20 -250 0 0 {name=l5 sig_type=std_logic lab=vx}
C {lab_wire.sym} 20 -105 0 0 {name=l6 sig_type=std_logic lab=vr}
C {lab_wire.sym} 300 -400 0 1 {name=l7 sig_type=std_logic lab=vc}
C {lab_wire.sym} 300 -250 0 1 {name=l8 sig_type=std_logic lab=vn}
C {lab_pin.sym} 140 -375 0 0 {name=l9 sig_type=std_logic lab=start}
C {lab_pin.sym} 200 -375 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -340 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -165 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -330 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 620 -200 0 1 {name=l14 sig_type=std_logic lab=s1}
C {lab_pin.sym} 640 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 960 -200 0 1 {name=l16 sig_type=std_logic lab=s2}
C {lab_pin.sym} 980 -300 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 -200 0 1 {name=l18 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1320 -300 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1640 -200 0 1 {name=l20 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1660 -300 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1980 -200 0 1 {name=l22 sig_type=std_logic lab=s5}
C {lab_pin.sym} 2000 -300 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2320 -200 0 1 {name=l24 sig_type=std_logic lab=s6}
C {lab_pin.sym} 2340 -300 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 -450 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2760 -300 0 0 {name=l27 sig_type=std_logic lab=start}
