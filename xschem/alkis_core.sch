v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -400 0 0 {name=p2 lab=vss}
C {iopin.sym} -1400 -380 0 0 {name=p3 lab=agnd}
C {iopin.sym} -1400 -360 0 0 {name=p4 lab=det}
C {iopin.sym} -1400 -340 0 0 {name=p5 lab=ibias1}
C {iopin.sym} -1400 -320 0 0 {name=p6 lab=ibias2}
C {ipin.sym} -1400 -300 0 0 {name=p7 lab=fb1}
C {ipin.sym} -1400 -280 0 0 {name=p8 lab=ca1}
C {ipin.sym} -1400 -260 0 0 {name=p9 lab=co1}
C {ipin.sym} -1400 -240 0 0 {name=p10 lab=sn1}
C {ipin.sym} -1400 -220 0 0 {name=p11 lab=fb2}
C {ipin.sym} -1400 -200 0 0 {name=p12 lab=ca2}
C {ipin.sym} -1400 -180 0 0 {name=p13 lab=co2}
C {ipin.sym} -1400 -160 0 0 {name=p14 lab=sn2}
C {opin.sym} -1400 -140 0 0 {name=p15 lab=out1}
C {opin.sym} -1400 -120 0 0 {name=p16 lab=outf1}
C {opin.sym} -1400 -100 0 0 {name=p17 lab=out2}
C {opin.sym} -1400 -80 0 0 {name=p18 lab=outf2}
C {iopin.sym} -1400 -60 0 0 {name=p19 lab=cfa1}
C {iopin.sym} -1400 -40 0 0 {name=p20 lab=cfa2}
C {cf_pair.sym} 0 -300 0 0 {name=xcf}
T {ALKIS core: the detector pair and its feedback capacitors} -1400 -560 0 0 0.4 0.4 {}
T {CD1 on the left, CD2 mirrored on the right, Cf pair between them} -1400 -510 0 0 0.25 0.25 {}
T {out and outf are joined one level up; the loop bench breaks the loop between them} -1400 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 420 0 1 {name=l0 lab=det}
C {lab_pin.sym} 0 -230 0 1 {name=l00 lab=vss}
C {ota_miller.sym} -560 200 0 0 {name=xamp1 }
N -640 170 -760 170 {lab=cfa1}
N -640 230 -680 230 {lab=agnd}
C {lab_pin.sym} -680 230 0 0 {name=l1 lab=agnd}
N -480 200 -400 200 {lab=out1}
C {lab_pin.sym} -400 200 0 1 {name=l2 lab=out1}
N -560 140 -560 80 {lab=vdd}
C {lab_pin.sym} -560 80 0 1 {name=l3 lab=vdd}
N -580 140 -580 110 {lab=cz1}
C {lab_pin.sym} -580 110 0 0 {name=l4 lab=cz1}
N -560 260 -560 330 {lab=vss}
C {lab_pin.sym} -560 330 0 1 {name=l5 lab=vss}
N -580 260 -580 300 {lab=ibias1}
C {lab_pin.sym} -580 300 0 0 {name=l6 lab=ibias1}
N -760 270 -760 170 {lab=cfa1}
N -760 170 -760 -100 {lab=cfa1}
N -760 -100 -760 -320 {lab=cfa1}
N -760 -320 -80 -320 {lab=cfa1}
C {lab_pin.sym} -760 -320 0 0 {name=l7 lab=cfa1}
C {sg13g2_pr/sg13_hv_nmos.sym} -740 300 2 0 {name=Msn1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -720 300 0 1 {name=l8 lab=sn1}
C {lab_pin.sym} -760 300 0 0 {name=l9 lab=vss}
N -760 330 -760 420 {lab=det}
N -760 420 0 420 {lab=det}
T {det on the summing node, 50 ohm} -1000 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -120 1 0 {name=Mfb1 l=0.45u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -760 -100 -630 -100 {lab=cfa1}
N -570 -100 -440 -100 {lab=outf1}
C {lab_pin.sym} -600 -140 0 0 {name=l10 lab=fb1}
C {lab_pin.sym} -600 -100 0 0 {name=l11 lab=vss}
T {unity gain in reset and auto-zero, R_az 150 ohm} -740 -180 0 0 0.2 0.2 {}
N -440 -280 -440 -100 {lab=outf1}
N -440 -100 -440 120 {lab=outf1}
C {lab_pin.sym} -440 120 0 1 {name=l12 lab=outf1}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -260 3 0 {name=Mco1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -440 -280 -430 -280 {lab=outf1}
N -370 -280 -200 -280 {lab=cfb1}
N -200 -280 -80 -280 {lab=cfb1}
C {lab_pin.sym} -200 -280 0 0 {name=l13 lab=cfb1}
C {lab_pin.sym} -400 -240 0 0 {name=l14 lab=co1}
C {lab_pin.sym} -400 -280 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -250 0 0 {name=Mca1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -220 0 1 {name=l16 lab=agnd}
C {lab_pin.sym} -240 -250 0 0 {name=l17 lab=ca1}
C {lab_pin.sym} -200 -250 0 1 {name=l18 lab=vss}
T {Cf output plate on out, or on agnd in auto-zero} -500 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -20 0 0 {name=Mczp1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -20 0 0 {name=Mczq1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 70 0 0 {name=Mczn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 160 0 0 {name=Mczm1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -980 -50 -880 -50 {lab=vdd}
C {lab_pin.sym} -980 -50 0 0 {name=l19 lab=vdd}
N -980 10 -880 10 {lab=cz1}
N -980 10 -980 40 {lab=cz1}
N -880 10 -840 10 {lab=cz1}
C {lab_pin.sym} -840 10 0 1 {name=l20 lab=cz1}
N -980 100 -980 130 {lab=czm1}
C {lab_pin.sym} -980 130 0 1 {name=l21 lab=czm1}
C {lab_pin.sym} -980 190 0 1 {name=l22 lab=vss}
N -1020 -20 -1040 -20 {lab=co1}
N -1040 -20 -1040 70 {lab=co1}
N -1040 70 -1020 70 {lab=co1}
C {lab_pin.sym} -1040 -20 0 0 {name=l23 lab=co1}
C {lab_pin.sym} -920 -20 0 0 {name=l24 lab=sn1}
C {lab_pin.sym} -1020 160 0 0 {name=l25 lab=sn1}
C {lab_pin.sym} -980 -20 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -880 -20 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -980 70 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -980 160 0 1 {name=l29 lab=vss}
T {small Miller capacitance only in charge transfer} -1060 230 0 0 0.2 0.2 {}
C {ota_miller.sym} 560 200 0 1 {name=xamp2 }
N 640 170 760 170 {lab=cfa2}
N 640 230 680 230 {lab=agnd}
C {lab_pin.sym} 680 230 0 1 {name=l30 lab=agnd}
N 480 200 400 200 {lab=out2}
C {lab_pin.sym} 400 200 0 0 {name=l31 lab=out2}
N 560 140 560 80 {lab=vdd}
C {lab_pin.sym} 560 80 0 0 {name=l32 lab=vdd}
N 580 140 580 110 {lab=cz2}
C {lab_pin.sym} 580 110 0 1 {name=l33 lab=cz2}
N 560 260 560 330 {lab=vss}
C {lab_pin.sym} 560 330 0 0 {name=l34 lab=vss}
N 580 260 580 300 {lab=ibias2}
C {lab_pin.sym} 580 300 0 1 {name=l35 lab=ibias2}
N 760 270 760 170 {lab=cfa2}
N 760 170 760 -100 {lab=cfa2}
N 760 -100 760 -320 {lab=cfa2}
N 760 -320 80 -320 {lab=cfa2}
C {lab_pin.sym} 760 -320 0 1 {name=l36 lab=cfa2}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 300 2 1 {name=Msn2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 300 0 0 {name=l37 lab=sn2}
C {lab_pin.sym} 760 300 0 1 {name=l38 lab=vss}
N 760 330 760 420 {lab=det}
N 760 420 0 420 {lab=det}
T {det on the summing node, 50 ohm} 776 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 3 1 {name=Mfb2 l=0.45u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 760 -100 630 -100 {lab=cfa2}
N 570 -100 440 -100 {lab=outf2}
C {lab_pin.sym} 600 -140 0 1 {name=l39 lab=fb2}
C {lab_pin.sym} 600 -100 0 1 {name=l40 lab=vss}
T {unity gain in reset and auto-zero, R_az 150 ohm} 401 -180 0 0 0.2 0.2 {}
N 440 -280 440 -100 {lab=outf2}
N 440 -100 440 120 {lab=outf2}
C {lab_pin.sym} 440 120 0 0 {name=l41 lab=outf2}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -260 1 1 {name=Mco2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 -280 430 -280 {lab=outf2}
N 370 -280 200 -280 {lab=cfb2}
N 200 -280 80 -280 {lab=cfb2}
C {lab_pin.sym} 200 -280 0 1 {name=l42 lab=cfb2}
C {lab_pin.sym} 400 -240 0 1 {name=l43 lab=co2}
C {lab_pin.sym} 400 -280 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -250 0 1 {name=Mca2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -220 0 0 {name=l45 lab=agnd}
C {lab_pin.sym} 240 -250 0 1 {name=l46 lab=ca2}
C {lab_pin.sym} 200 -250 0 0 {name=l47 lab=vss}
T {Cf output plate on out, or on agnd in auto-zero} 161 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -20 0 1 {name=Mczp2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -20 0 1 {name=Mczq2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 70 0 1 {name=Mczn2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 160 0 1 {name=Mczm2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 -50 880 -50 {lab=vdd}
C {lab_pin.sym} 980 -50 0 1 {name=l48 lab=vdd}
N 980 10 880 10 {lab=cz2}
N 980 10 980 40 {lab=cz2}
N 880 10 840 10 {lab=cz2}
C {lab_pin.sym} 840 10 0 0 {name=l49 lab=cz2}
N 980 100 980 130 {lab=czm2}
C {lab_pin.sym} 980 130 0 0 {name=l50 lab=czm2}
C {lab_pin.sym} 980 190 0 0 {name=l51 lab=vss}
N 1020 -20 1040 -20 {lab=co2}
N 1040 -20 1040 70 {lab=co2}
N 1040 70 1020 70 {lab=co2}
C {lab_pin.sym} 1040 -20 0 1 {name=l52 lab=co2}
C {lab_pin.sym} 920 -20 0 1 {name=l53 lab=sn2}
C {lab_pin.sym} 1020 160 0 1 {name=l54 lab=sn2}
C {lab_pin.sym} 980 -20 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 880 -20 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 980 70 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 980 160 0 0 {name=l58 lab=vss}
T {small Miller capacitance only in charge transfer} 714 230 0 0 0.2 0.2 {}
