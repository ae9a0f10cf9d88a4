v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level shifter, critical group} -400 -620 0 0 0.4 0.4 {}
T {starts to open at the edge with a controlled fall, closes about 45 ns after it} -400 -580 0 0 0.25 0.25 {}
C {iopin.sym} -380 -520 0 0 {name=p1 lab=vddl}
C {iopin.sym} -380 -500 0 0 {name=p2 lab=vdd}
C {iopin.sym} -380 -480 0 0 {name=p3 lab=vss}
C {ipin.sym} -380 -460 0 0 {name=p4 lab=in}
C {opin.sym} -380 -440 0 0 {name=p5 lab=out}
C {opin.sym} -380 -420 0 0 {name=p6 lab=outb}

C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 -200 0 0 {name=x1 VDD=vddl VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -340 -200 0 0 {name=l1 lab=in}
C {lab_pin.sym} -260 -200 0 1 {name=l2 lab=inb}
T {complement on vddl} -340 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -140 -300 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -160 -300 0 0 {name=l4 lab=x}
C {lab_pin.sym} -120 -270 0 1 {name=l5 lab=xb}
C {lab_pin.sym} -120 -300 0 1 {name=l6 lab=vdd}
T {weak latch} -220 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -200 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -230 0 1 {name=l7 lab=xb}
C {lab_pin.sym} -160 -200 0 0 {name=l8 lab=in}
C {lab_pin.sym} -120 -170 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -120 -200 0 1 {name=l10 lab=vss}
T {beats the latch at 1.08 V} -220 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l12 lab=xb}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=x}
C {lab_pin.sym} 20 -300 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l15 lab=x}
C {lab_pin.sym} -20 -200 0 0 {name=l16 lab=inb}
C {lab_pin.sym} 20 -170 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l18 lab=vss}

C {sg13g2_pr/cap_cpara.sym} -60 -80 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -60 -110 0 1 {name=l19 lab=x}
C {lab_pin.sym} -60 -50 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -20 -80 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -20 -110 0 1 {name=l21 lab=xb}
C {lab_pin.sym} -20 -50 0 1 {name=l22 lab=vss}

T {out follows in} 140 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -290 0 0 {name=M5 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -320 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 120 -290 0 0 {name=l26 lab=x}
C {lab_pin.sym} 160 -260 0 1 {name=l27 lab=ya}
C {lab_pin.sym} 160 -290 0 1 {name=l28 lab=vdd}
T {charges C1 in a few ns} 180 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -200 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -230 0 1 {name=l29 lab=ya}
C {lab_pin.sym} 120 -200 0 0 {name=l30 lab=x}
C {lab_pin.sym} 160 -170 0 1 {name=l31 lab=na}
C {lab_pin.sym} 160 -200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 160 -110 0 0 {name=R2 w=0.5e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -140 0 1 {name=l33 lab=na}
C {lab_pin.sym} 160 -80 0 1 {name=l34 lab=vss}
T {closing delay, 36 kohm} 180 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -200 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -230 0 1 {name=l35 lab=ya}
C {lab_pin.sym} 260 -170 0 1 {name=l36 lab=vss}
T {1 pF} 280 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -290 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -320 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 360 -290 0 0 {name=l38 lab=ya}
C {lab_pin.sym} 400 -260 0 1 {name=l39 lab=out}
C {lab_pin.sym} 400 -290 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -200 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l41 lab=out}
C {lab_pin.sym} 360 -200 0 0 {name=l42 lab=ya}
C {lab_pin.sym} 400 -170 0 1 {name=l43 lab=fa}
C {lab_pin.sym} 400 -200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -110 0 0 {name=R5 w=0.5e-6 l=54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -140 0 1 {name=l71 lab=fa}
C {lab_pin.sym} 400 -80 0 1 {name=l72 lab=vss}
T {controlled fall, 28 kohm} 420 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -200 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l73 lab=out}
C {lab_pin.sym} 480 -170 0 1 {name=l74 lab=vss}
T {0.15 pF, fall about 15 ns} 500 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 -200 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 560 -230 0 1 {name=l45 lab=out}
C {lab_pin.sym} 560 -170 0 1 {name=l46 lab=vss}

T {outb follows the complement} 140 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 210 0 0 {name=M9 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 180 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 120 210 0 0 {name=l50 lab=xb}
C {lab_pin.sym} 160 240 0 1 {name=l51 lab=yb}
C {lab_pin.sym} 160 210 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 300 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 270 0 1 {name=l53 lab=yb}
C {lab_pin.sym} 120 300 0 0 {name=l54 lab=xb}
C {lab_pin.sym} 160 330 0 1 {name=l55 lab=nb}
C {lab_pin.sym} 160 300 0 1 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 160 390 0 0 {name=R4 w=0.5e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 360 0 1 {name=l57 lab=nb}
C {lab_pin.sym} 160 420 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 300 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l59 lab=yb}
C {lab_pin.sym} 260 330 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 210 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 180 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 360 210 0 0 {name=l62 lab=yb}
C {lab_pin.sym} 400 240 0 1 {name=l63 lab=outb}
C {lab_pin.sym} 400 210 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 300 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l65 lab=outb}
C {lab_pin.sym} 360 300 0 0 {name=l66 lab=yb}
C {lab_pin.sym} 400 330 0 1 {name=l67 lab=fb}
C {lab_pin.sym} 400 300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 400 390 0 0 {name=R6 w=0.5e-6 l=54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 360 0 1 {name=l75 lab=fb}
C {lab_pin.sym} 400 420 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 300 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l77 lab=outb}
C {lab_pin.sym} 480 330 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 300 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 560 270 0 1 {name=l69 lab=outb}
C {lab_pin.sym} 560 330 0 1 {name=l70 lab=vss}
