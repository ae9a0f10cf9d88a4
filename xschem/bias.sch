v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm bias with cascoded sinks} -400 -800 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -640 0 0 {name=p3 lab=iout1}
C {opin.sym} -400 -610 0 0 {name=p4 lab=iout2}
C {opin.sym} -400 -580 0 0 {name=p5 lab=iout3}
C {opin.sym} -400 -550 0 0 {name=p6 lab=iout4}
C {opin.sym} -400 -520 0 0 {name=p7 lab=iout5}
C {opin.sym} -400 -490 0 0 {name=p8 lab=iout6}

T {core} -20 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=MP1 l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -450 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 -420 0 1 {name=l3 lab=vp}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=vdd}
T {core mirror, long for matching} -60 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MC2 l=1u w=80u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=vp}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=vc}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=vx}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
T {cascode, scaled like MN2} -60 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MN2 l=4u w=80u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=vx}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=vr}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=vss}
T {K = 4 against MN1} -60 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=R1 w=2e-6 l=121e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=vr}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=vss}
T {sets 5 uA core current} 60 -5 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -450 0 0 {name=MP2 l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 280 -450 0 0 {name=l16 lab=vp}
C {lab_pin.sym} 320 -420 0 1 {name=l17 lab=vc}
C {lab_pin.sym} 320 -450 0 1 {name=l18 lab=vdd}
T {matches MP1} 240 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MC1 l=1u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l19 lab=vc}
C {lab_pin.sym} 280 -300 0 0 {name=l20 lab=vc}
C {lab_pin.sym} 320 -270 0 1 {name=l21 lab=vn}
C {lab_pin.sym} 320 -300 0 1 {name=l22 lab=vss}
T {cascode diode, sets vc} 240 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=MN1 l=4u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l23 lab=vn}
C {lab_pin.sym} 280 -150 0 0 {name=l24 lab=vn}
C {lab_pin.sym} 320 -120 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=l26 lab=vss}
T {ten 0.5 uA unit fingers} 240 -105 0 0 0.2 0.2 {}

T {start-up} 580 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -450 0 0 {name=MS1 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 -450 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 620 -420 0 1 {name=l29 lab=start}
C {lab_pin.sym} 620 -450 0 1 {name=l30 lab=vdd}
T {weak pull-up near 0.8 uA} 540 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l31 lab=vp}
C {lab_pin.sym} 580 -300 0 0 {name=l32 lab=start}
C {lab_pin.sym} 620 -270 0 1 {name=l33 lab=vc}
C {lab_pin.sym} 620 -300 0 1 {name=l34 lab=vss}
T {injects from vp into vc} 540 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -150 0 0 {name=MS2 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l35 lab=start}
C {lab_pin.sym} 580 -150 0 0 {name=l36 lab=vn}
C {lab_pin.sym} 620 -120 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 -150 0 1 {name=l38 lab=vss}
T {half of MN1, trips early} 540 -105 0 0 0.2 0.2 {}

T {cascoded sinks} 880 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=MOC1 l=1u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l39 lab=iout1}
C {lab_pin.sym} 880 -300 0 0 {name=l40 lab=vc}
C {lab_pin.sym} 920 -270 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 920 -300 0 1 {name=l42 lab=vss}
T {cascode like MC1} 840 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=MO1 l=4u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l43 lab=s1}
C {lab_pin.sym} 880 -150 0 0 {name=l44 lab=vn}
C {lab_pin.sym} 920 -120 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 -150 0 1 {name=l46 lab=vss}
T {20 units, 10 uA for CD1} 840 -105 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=MOC2 l=1u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l47 lab=iout2}
C {lab_pin.sym} 1180 -300 0 0 {name=l48 lab=vc}
C {lab_pin.sym} 1220 -270 0 1 {name=l49 lab=s2}
C {lab_pin.sym} 1220 -300 0 1 {name=l50 lab=vss}
T {cascode like MC1} 1140 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -150 0 0 {name=MO2 l=4u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l51 lab=s2}
C {lab_pin.sym} 1180 -150 0 0 {name=l52 lab=vn}
C {lab_pin.sym} 1220 -120 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1220 -150 0 1 {name=l54 lab=vss}
T {20 units, 10 uA for CD2} 1140 -105 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -300 0 0 {name=MOC3 l=1u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l55 lab=iout3}
C {lab_pin.sym} 1480 -300 0 0 {name=l56 lab=vc}
C {lab_pin.sym} 1520 -270 0 1 {name=l57 lab=s3}
C {lab_pin.sym} 1520 -300 0 1 {name=l58 lab=vss}
T {cascode like MC1} 1440 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -150 0 0 {name=MO3 l=4u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l59 lab=s3}
C {lab_pin.sym} 1480 -150 0 0 {name=l60 lab=vn}
C {lab_pin.sym} 1520 -120 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1520 -150 0 1 {name=l62 lab=vss}
T {6 units, 3 uA for DSE} 1440 -105 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -300 0 0 {name=MOC4 l=1u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l63 lab=iout4}
C {lab_pin.sym} 1780 -300 0 0 {name=l64 lab=vc}
C {lab_pin.sym} 1820 -270 0 1 {name=l65 lab=s4}
C {lab_pin.sym} 1820 -300 0 1 {name=l66 lab=vss}
T {cascode like MC1} 1740 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -150 0 0 {name=MO4 l=4u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l67 lab=s4}
C {lab_pin.sym} 1780 -150 0 0 {name=l68 lab=vn}
C {lab_pin.sym} 1820 -120 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1820 -150 0 1 {name=l70 lab=vss}
T {20 units, 10 uA for REF} 1740 -105 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -300 0 0 {name=MOC5 l=1u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l71 lab=iout5}
C {lab_pin.sym} 2080 -300 0 0 {name=l72 lab=vc}
C {lab_pin.sym} 2120 -270 0 1 {name=l73 lab=s5}
C {lab_pin.sym} 2120 -300 0 1 {name=l74 lab=vss}
T {cascode like MC1} 2040 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -150 0 0 {name=MO5 l=4u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 1 {name=l75 lab=s5}
C {lab_pin.sym} 2080 -150 0 0 {name=l76 lab=vn}
C {lab_pin.sym} 2120 -120 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2120 -150 0 1 {name=l78 lab=vss}
T {5 units, 2.5 uA for AGND} 2040 -105 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 0 0 {name=MOC6 l=1u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l101 lab=iout6}
C {lab_pin.sym} 2380 -300 0 0 {name=l102 lab=vc}
C {lab_pin.sym} 2420 -270 0 1 {name=l103 lab=s6}
C {lab_pin.sym} 2420 -300 0 1 {name=l104 lab=vss}
T {cascode like MC1} 2340 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -150 0 0 {name=MO6 l=4u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=l105 lab=s6}
C {lab_pin.sym} 2380 -150 0 0 {name=l106 lab=vn}
C {lab_pin.sym} 2420 -120 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2420 -150 0 1 {name=l108 lab=vss}
T {5 units, 2.5 uA for the DSE ground} 2340 -105 0 0 0.2 0.2 {}

T {wire loads} 280 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 300 150 0 0 {name=C1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 300 120 0 1 {name=l79 lab=vn}
C {lab_pin.sym} 300 180 0 1 {name=l80 lab=vss}
T {vn across all sinks} 260 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 150 0 0 {name=C2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 500 120 0 1 {name=l81 lab=vc}
C {lab_pin.sym} 500 180 0 1 {name=l82 lab=vss}
T {vc across all sinks} 460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 150 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 700 120 0 1 {name=l83 lab=vp}
C {lab_pin.sym} 700 180 0 1 {name=l84 lab=vss}
T {vp in the core} 660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 150 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 120 0 1 {name=l85 lab=vx}
C {lab_pin.sym} 900 180 0 1 {name=l86 lab=vss}
T {vx, short} 860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 150 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 120 0 1 {name=l87 lab=vr}
C {lab_pin.sym} 1100 180 0 1 {name=l88 lab=vss}
T {vr to the resistor} 1060 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 150 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 120 0 1 {name=l89 lab=start}
C {lab_pin.sym} 1300 180 0 1 {name=l90 lab=vss}
T {start, short} 1260 200 0 0 0.2 0.2 {}
