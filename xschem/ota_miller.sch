v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp, PMOS input, switched extra Miller capacitance} -300 -780 0 0 0.3 0.3 {}
T {PMOS mirrors, 10 uA per unit} -200 -700 0 0 0.3 0.3 {}
T {mirror reference, one unit} -280 -430 0 0 0.2 0.2 {}
T {tail 40 uA, four units} 150 -510 0 0 0.2 0.2 {}
T {input pair, bulk on tail} 150 -430 0 0 0.3 0.3 {}
T {gm1 near 0.3 mS, low offset} -120 -220 0 0 0.2 0.2 {}
T {matches M1} 250 -300 0 0 0.2 0.2 {}
T {NMOS mirror load and second stage} -100 100 0 0 0.3 0.3 {}
T {long for gain, Vgs matches M6} -140 -40 0 0 0.2 0.2 {}
T {matches M3} 250 -60 0 0 0.2 0.2 {}
T {Miller network} 460 -460 0 0 0.3 0.3 {}
T {nulling resistor, 455 ohm} 360 -140 0 0 0.2 0.2 {}
T {2.4 pF, 19 MHz GBW} 560 -240 0 0 0.2 0.2 {}
T {4.2 kohm, left-half-plane zero for auto-zero} 400 -420 0 0 0.2 0.2 {}
T {small next to R2} 720 -300 0 0 0.2 0.2 {}
T {7.35 pF, DSE settling sets it} 850 -320 0 0 0.2 0.2 {}
T {park switch} 850 -440 0 0 0.2 0.2 {}
T {While cz is low, nx is parked on vpk, a replica of out1, so C2 charges to
its new voltage as out moves and cz can rise again with little kick.} 470 -600 0 0 0.2 0.2 {}
T {output source 400 uA, 40 units} 1150 -510 0 0 0.2 0.2 {}
T {gm2 near 7 mS for the 170 pF} 1150 -60 0 0 0.2 0.2 {}
T {park replica feed, one unit} 1450 -510 0 0 0.2 0.2 {}
T {replica of out1, trimmed width} 1450 -60 0 0 0.2 0.2 {}
T {cz inverter} 1650 -260 0 0 0.2 0.2 {}
T {minimum size} 1650 -80 0 0 0.2 0.2 {}
N -300 -620 -200 -620 {}
N -300 -480 -180 -480 {}
N -300 -260 -20 -260 {}
N -300 60 0 60 {}
N -200 -620 -180 -620 {}
N -200 -540 -200 -620 {}
N -180 -620 120 -620 {}
N -180 -570 -180 -620 {}
N -180 -540 -200 -540 {}
N -180 -510 -180 -480 {}
N -180 -480 -140 -480 {}
N -140 -540 -140 -480 {}
N -140 -480 80 -480 {}
N 0 -100 0 60 {}
N 0 60 20 60 {}
N 20 -320 -60 -320 {}
N 20 -320 40 -320 {}
N 20 -290 20 -320 {}
N 20 -260 40 -260 {}
N 20 -230 20 -200 {}
N 20 -200 20 -180 {}
N 20 -180 -60 -180 {}
N 20 -180 20 -160 {}
N 20 -160 20 -130 {}
N 20 -160 120 -160 {}
N 20 -100 0 -100 {}
N 20 -70 20 60 {}
N 20 60 220 60 {}
N 40 -320 120 -320 {}
N 40 -260 40 -320 {}
N 60 -100 120 -100 {}
N 80 -540 80 -480 {}
N 80 -480 1080 -480 {}
N 120 -620 140 -620 {}
N 120 -570 120 -620 {}
N 120 -540 140 -540 {}
N 120 -510 120 -340 {}
N 120 -340 120 -320 {}
N 120 -320 200 -320 {}
N 120 -160 120 -100 {}
N 120 -100 180 -100 {}
N 140 -620 1120 -620 {}
N 140 -540 140 -620 {}
N 200 -320 220 -320 {}
N 200 -260 200 -320 {}
N 220 -290 220 -320 {}
N 220 -260 200 -260 {}
N 220 -230 220 -200 {}
N 220 -200 220 -130 {}
N 220 -200 280 -200 {}
N 220 -100 240 -100 {}
N 220 -70 220 60 {}
N 220 60 240 60 {}
N 240 -100 240 60 {}
N 240 60 340 60 {}
N 280 -200 340 -200 {}
N 340 -260 260 -260 {}
N 340 -200 460 -200 {}
N 340 -140 340 60 {}
N 340 60 1120 60 {}
N 460 -260 490 -260 {}
N 460 -200 1060 -200 {}
N 490 -260 520 -260 {}
N 520 -340 550 -340 {}
N 520 -260 520 -340 {}
N 520 -260 550 -260 {}
N 550 -260 570 -260 {}
N 610 -340 640 -340 {}
N 630 -260 1120 -260 {}
N 640 -340 670 -340 {}
N 700 -300 700 -280 {}
N 730 -340 760 -340 {}
N 760 -340 800 -340 {}
N 800 -370 800 -340 {}
N 800 -340 830 -340 {}
N 830 -340 850 -340 {}
N 840 -400 880 -400 {}
N 910 -340 1120 -340 {}
N 1060 -200 1060 -100 {}
N 1060 -100 1080 -100 {}
N 1080 -540 1080 -480 {}
N 1080 -480 1380 -480 {}
N 1120 -620 1140 -620 {}
N 1120 -570 1120 -620 {}
N 1120 -540 1140 -540 {}
N 1120 -510 1120 -420 {}
N 1120 -420 1120 -340 {}
N 1120 -420 1260 -420 {}
N 1120 -340 1120 -260 {}
N 1120 -260 1120 -130 {}
N 1120 -100 1140 -100 {}
N 1120 -70 1120 60 {}
N 1120 60 1140 60 {}
N 1140 -620 1420 -620 {}
N 1140 -540 1140 -620 {}
N 1140 -100 1140 60 {}
N 1140 60 1420 60 {}
N 1360 -160 1360 -100 {}
N 1360 -100 1380 -100 {}
N 1380 -540 1380 -480 {}
N 1420 -620 1440 -620 {}
N 1420 -570 1420 -620 {}
N 1420 -540 1440 -540 {}
N 1420 -510 1420 -360 {}
N 1420 -360 1420 -300 {}
N 1420 -360 1500 -360 {}
N 1420 -300 1420 -160 {}
N 1420 -160 1360 -160 {}
N 1420 -160 1420 -130 {}
N 1420 -100 1440 -100 {}
N 1420 -70 1420 60 {}
N 1420 60 1440 60 {}
N 1440 -620 1620 -620 {}
N 1440 -540 1440 -620 {}
N 1440 -100 1440 60 {}
N 1440 60 1500 60 {}
N 1500 -300 1500 60 {}
N 1500 60 1620 60 {}
N 1540 -170 1580 -170 {}
N 1580 -220 1580 -170 {}
N 1580 -170 1580 -120 {}
N 1620 -620 1640 -620 {}
N 1620 -250 1620 -620 {}
N 1620 -220 1640 -220 {}
N 1620 -190 1620 -170 {}
N 1620 -170 1620 -150 {}
N 1620 -170 1680 -170 {}
N 1620 -120 1640 -120 {}
N 1620 -90 1620 60 {}
N 1620 60 1640 60 {}
N 1640 -620 1720 -620 {}
N 1640 -220 1640 -620 {}
N 1640 -120 1640 60 {}
N 1640 60 1680 60 {}
N 1680 -170 1720 -170 {}
N 1680 -110 1680 60 {}
N 1680 60 1720 60 {}
C {iopin.sym} -300 -620 2 0 {name=p1 lab=vdd}
C {iopin.sym} -300 60 2 0 {name=p2 lab=vss}
C {ipin.sym} 340 -260 2 0 {name=p3 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p4 lab=inn}
C {opin.sym} 1260 -420 0 0 {name=p5 lab=out}
C {iopin.sym} -300 -480 2 0 {name=p6 lab=ibias}
C {ipin.sym} 1540 -170 0 0 {name=p7 lab=cz}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -540 0 1 {name=M0 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -540 0 0 {name=M5 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -540 0 0 {name=M7 l=1u w=320u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -540 0 0 {name=M9 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=M1 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -260 0 1 {name=M2 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -100 0 1 {name=M3 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M4 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=M6 l=0.6u w=800u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=M10 l=0.6u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 460 -230 2 0 {name=R1 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 600 -260 3 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 -340 3 0 {name=R2 w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -320 3 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 -340 3 0 {name=C2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -400 2 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -220 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -120 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -60 -350 2 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -60 -150 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 -170 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 490 -290 2 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 640 -370 2 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 -370 2 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1500 -330 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1680 -140 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_wire.sym} 120 -340 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_wire.sym} 20 -200 0 0 {name=l2 sig_type=std_logic lab=mir}
C {lab_pin.sym} -60 -380 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 280 -200 0 0 {name=l5 sig_type=std_logic lab=out1}
C {lab_wire.sym} 550 -260 0 0 {name=l6 sig_type=std_logic lab=nz}
C {lab_pin.sym} 490 -320 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 640 -340 0 0 {name=l8 sig_type=std_logic lab=ny}
C {lab_pin.sym} 700 -340 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -280 0 1 {name=l10 sig_type=std_logic lab=cz}
C {lab_pin.sym} 640 -400 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 830 -340 0 0 {name=l12 sig_type=std_logic lab=nx}
C {lab_pin.sym} 760 -400 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -430 0 1 {name=l14 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 800 -400 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -400 0 1 {name=l16 sig_type=std_logic lab=czb}
C {lab_wire.sym} 1420 -300 0 1 {name=l17 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1720 -170 0 1 {name=l18 sig_type=std_logic lab=czb}
