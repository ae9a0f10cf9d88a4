v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp, PMOS input, switched extra Miller capacitance} -800 -720 0 0 0.3 0.3 {}
C {iopin.sym} -800 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -610 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -580 0 0 {name=p3 lab=inp}
C {ipin.sym} -800 -550 0 0 {name=p4 lab=inn}
C {opin.sym} -800 -520 0 0 {name=p5 lab=out}
C {iopin.sym} -800 -490 0 0 {name=p6 lab=ibias}
C {ipin.sym} -800 -460 0 0 {name=p7 lab=cz}
T {PMOS mirrors, 10 uA per unit} -460 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -440 0 0 {name=M0 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -470 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -420 -440 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -380 -410 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} -380 -440 0 1 {name=l4 lab=vdd}
T {mirror reference, one unit} -460 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -440 0 0 {name=M5 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -470 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -120 -440 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -80 -410 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -80 -440 0 1 {name=l8 lab=vdd}
T {tail 40 uA, four units} -160 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -440 0 0 {name=M7 l=1u w=320u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 680 -440 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 720 -410 0 1 {name=l11 lab=out}
C {lab_pin.sym} 720 -440 0 1 {name=l12 lab=vdd}
T {output source 400 uA, 40 units} 640 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -440 0 0 {name=M9 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 980 -440 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1020 -410 0 1 {name=l15 lab=vpk}
C {lab_pin.sym} 1020 -440 0 1 {name=l16 lab=vdd}
T {park replica feed, one unit} 940 -380 0 0 0.2 0.2 {}
T {input pair, bulk on tail} -260 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -180 0 0 {name=M1 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -210 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -220 -180 0 0 {name=l18 lab=inn}
C {lab_pin.sym} -180 -150 0 1 {name=l19 lab=mir}
C {lab_pin.sym} -180 -180 0 1 {name=l20 lab=tail}
T {gm1 near 0.3 mS, low offset} -260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -180 0 0 {name=M2 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 80 -180 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 120 -150 0 1 {name=l23 lab=out1}
C {lab_pin.sym} 120 -180 0 1 {name=l24 lab=tail}
T {matches M1} 40 -120 0 0 0.2 0.2 {}
T {NMOS mirror load and second stage} -260 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 120 0 0 {name=M3 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 90 0 1 {name=l25 lab=mir}
C {lab_pin.sym} -220 120 0 0 {name=l26 lab=mir}
C {lab_pin.sym} -180 150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -180 120 0 1 {name=l28 lab=vss}
T {long for gain, Vgs matches M6} -260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 120 0 0 {name=M4 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l29 lab=out1}
C {lab_pin.sym} 80 120 0 0 {name=l30 lab=mir}
C {lab_pin.sym} 120 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 120 0 1 {name=l32 lab=vss}
T {matches M3} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=M6 l=0.6u w=800u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l33 lab=out}
C {lab_pin.sym} 680 120 0 0 {name=l34 lab=out1}
C {lab_pin.sym} 720 150 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 120 0 1 {name=l36 lab=vss}
T {gm2 near 7 mS for the 170 pF} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 120 0 0 {name=M10 l=0.6u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l37 lab=vpk}
C {lab_pin.sym} 980 120 0 0 {name=l38 lab=vpk}
C {lab_pin.sym} 1020 150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 120 0 1 {name=l40 lab=vss}
T {replica of out1, trimmed width} 940 180 0 0 0.2 0.2 {}
T {Miller network} 300 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 360 -180 0 0 {name=R1 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -210 0 1 {name=l41 lab=out1}
C {lab_pin.sym} 360 -150 0 1 {name=l42 lab=nz}
T {nulling resistor, 455 ohm} 300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 120 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 90 0 1 {name=l43 lab=nz}
C {lab_pin.sym} 360 150 0 1 {name=l44 lab=out}
T {2.4 pF, 19 MHz GBW} 300 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -440 0 0 {name=R2 w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -470 0 1 {name=l45 lab=nz}
C {lab_pin.sym} 1300 -410 0 1 {name=l46 lab=ny}
T {4.2 kohm, left-half-plane zero for auto-zero} 1240 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -180 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 1 {name=l47 lab=ny}
C {lab_pin.sym} 1280 -180 0 0 {name=l48 lab=cz}
C {lab_pin.sym} 1320 -150 0 1 {name=l49 lab=nx}
C {lab_pin.sym} 1320 -180 0 1 {name=l50 lab=vss}
T {small next to R2} 1240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -180 0 0 {name=C2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -210 0 1 {name=l51 lab=nx}
C {lab_pin.sym} 1600 -150 0 1 {name=l52 lab=out}
T {7.35 pF, DSE settling sets it} 1540 -120 0 0 0.2 0.2 {}
T {While cz is low, nx is parked on vpk, a replica of out1, so C2 charges to
its new voltage as out moves and cz can rise again with little kick.} 1240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 120 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l53 lab=nx}
C {lab_pin.sym} 1280 120 0 0 {name=l54 lab=czb}
C {lab_pin.sym} 1320 150 0 1 {name=l55 lab=vpk}
C {lab_pin.sym} 1320 120 0 1 {name=l56 lab=vss}
T {park switch} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 40 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 10 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 40 0 0 {name=l58 lab=cz}
C {lab_pin.sym} 1620 70 0 1 {name=l59 lab=czb}
C {lab_pin.sym} 1620 40 0 1 {name=l60 lab=vdd}
T {cz inverter} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 180 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 150 0 1 {name=l61 lab=czb}
C {lab_pin.sym} 1580 180 0 0 {name=l62 lab=cz}
C {lab_pin.sym} 1620 210 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1620 180 0 1 {name=l64 lab=vss}
T {minimum size} 1660 180 0 0 0.2 0.2 {}
T {wire loads} -260 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -200 400 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -200 370 0 1 {name=l65 lab=tail}
C {lab_pin.sym} -200 430 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -50 400 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -50 370 0 1 {name=l67 lab=mir}
C {lab_pin.sym} -50 430 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l69 lab=out1}
C {lab_pin.sym} 100 430 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 400 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 250 370 0 1 {name=l71 lab=nz}
C {lab_pin.sym} 250 430 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l73 lab=ny}
C {lab_pin.sym} 400 430 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 400 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 550 370 0 1 {name=l75 lab=nx}
C {lab_pin.sym} 550 430 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 400 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l77 lab=vpk}
C {lab_pin.sym} 700 430 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 850 400 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 850 370 0 1 {name=l79 lab=czb}
C {lab_pin.sym} 850 430 0 1 {name=l80 lab=vss}
