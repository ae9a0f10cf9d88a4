v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain buffer, PMOS folded cascode into an NMOS source follower} -700 -680 0 0 0.3 0.3 {}
T {bias} -600 -620 0 0 0.3 0.3 {}
T {mirror reference, 2 unit fingers} -700 -290 0 0 0.2 0.2 {}
T {feeds the nbias diode, 1x} -560 -590 0 0 0.2 0.2 {}
T {sink reference, same fingers as M9} -700 120 0 0 0.2 0.2 {}
T {feeds the cascode bias, 0.5x} -330 -570 0 0 0.2 0.2 {}
T {weak diode, keeps sinks saturated} -400 150 0 0 0.2 0.2 {}
T {tail, 4x ibias} 150 -500 0 0 0.2 0.2 {}
T {input pair} 0 -320 0 0 0.3 0.3 {}
T {150 um2, offset sigma near 0.8 mV} -120 -200 0 0 0.2 0.2 {}
T {matched to M7, own well} 240 -200 0 0 0.2 0.2 {}
T {folded cascode} 640 -620 0 0 0.3 0.3 {}
T {long L, low gm for offset} 470 -500 0 0 0.2 0.2 {}
T {its ro sets most of the gain} 940 -500 0 0 0.2 0.2 {}
T {cascode, 15 uA at REF} 470 -270 0 0 0.2 0.2 {}
T {matched to M11} 940 -270 0 0 0.2 0.2 {}
T {3.5x, long L keeps gm low} 480 -20 0 0 0.2 0.2 {}
T {matched to M9} 940 -70 0 0 0.2 0.2 {}
T {nbias, long run} 110 10 0 0 0.2 0.2 {}
T {20 pF dominant pole, four units within MIM.g} 960 -430 0 0 0.2 0.2 {}
T {gate, to C1} 1100 -220 0 0 0.2 0.2 {}
T {output} 1300 -620 0 0 0.3 0.3 {}
T {wide follower, gm+gmb near 6.7 mS} 1340 -460 0 0 0.2 0.2 {}
T {follower sink, 27x ibias} 1340 -70 0 0 0.2 0.2 {}
T {out, back to M8} 1450 -190 0 0 0.2 0.2 {}
N -700 -540 -600 -540 {}
N -700 -380 -640 -380 {}
N -700 60 -420 60 {}
N -640 -380 -580 -380 {}
N -600 -540 -580 -540 {}
N -600 -440 -600 -540 {}
N -580 -540 -420 -540 {}
N -580 -470 -580 -540 {}
N -580 -440 -600 -440 {}
N -580 -410 -580 -380 {}
N -580 -380 -540 -380 {}
N -540 -440 -540 -380 {}
N -540 -380 -460 -380 {}
N -460 -440 -460 -380 {}
N -460 -380 -320 -380 {}
N -460 -160 -420 -160 {}
N -460 -100 -460 -160 {}
N -460 -100 -460 -40 {}
N -460 -40 100 -40 {}
N -420 -540 -400 -540 {}
N -420 -470 -420 -540 {}
N -420 -440 -400 -440 {}
N -420 -410 -420 -250 {}
N -420 -250 -420 -160 {}
N -420 -160 -420 -130 {}
N -420 -100 -400 -100 {}
N -420 -70 -420 60 {}
N -420 60 -400 60 {}
N -400 -540 -280 -540 {}
N -400 -440 -400 -540 {}
N -400 -100 -400 60 {}
N -400 60 -280 60 {}
N -320 -440 -320 -380 {}
N -320 -380 80 -380 {}
N -320 -160 -280 -160 {}
N -320 -100 -320 -160 {}
N -280 -540 -260 -540 {}
N -280 -470 -280 -540 {}
N -280 -440 -260 -440 {}
N -280 -410 -280 -300 {}
N -280 -300 -280 -230 {}
N -280 -230 -280 -160 {}
N -280 -230 -200 -230 {}
N -280 -160 -280 -130 {}
N -280 -100 -260 -100 {}
N -280 -70 -280 60 {}
N -280 60 -260 60 {}
N -260 -540 120 -540 {}
N -260 -440 -260 -540 {}
N -260 -100 -260 60 {}
N -260 60 100 60 {}
N -100 -240 -20 -240 {}
N 20 -300 40 -300 {}
N 20 -270 20 -300 {}
N 20 -240 40 -240 {}
N 20 -210 20 -140 {}
N 20 -140 480 -140 {}
N 40 -300 120 -300 {}
N 40 -240 40 -300 {}
N 80 -440 80 -380 {}
N 100 -40 660 -40 {}
N 100 20 100 60 {}
N 100 60 600 60 {}
N 120 -540 140 -540 {}
N 120 -470 120 -540 {}
N 120 -440 140 -440 {}
N 120 -410 120 -330 {}
N 120 -330 120 -300 {}
N 120 -300 200 -300 {}
N 140 -540 600 -540 {}
N 140 -440 140 -540 {}
N 200 -300 220 -300 {}
N 200 -240 200 -300 {}
N 220 -300 340 -300 {}
N 220 -270 220 -300 {}
N 220 -240 200 -240 {}
N 220 -210 220 -160 {}
N 220 -160 300 -160 {}
N 300 -160 780 -160 {}
N 480 -140 540 -140 {}
N 540 -140 620 -140 {}
N 600 -540 620 -540 {}
N 600 -440 600 -540 {}
N 600 -100 600 60 {}
N 600 60 620 60 {}
N 620 -540 900 -540 {}
N 620 -470 620 -540 {}
N 620 -440 600 -440 {}
N 620 -410 620 -390 {}
N 620 -390 620 -370 {}
N 620 -390 700 -390 {}
N 620 -370 620 -330 {}
N 620 -270 620 -140 {}
N 620 -140 620 -130 {}
N 620 -100 600 -100 {}
N 620 -70 620 60 {}
N 620 60 900 60 {}
N 660 -440 760 -440 {}
N 660 -300 760 -300 {}
N 660 -100 660 -40 {}
N 660 -40 860 -40 {}
N 700 -390 760 -390 {}
N 760 -440 860 -440 {}
N 760 -390 760 -440 {}
N 760 -300 760 -260 {}
N 760 -300 860 -300 {}
N 780 -160 900 -160 {}
N 860 -100 860 -40 {}
N 860 -40 1280 -40 {}
N 900 -540 920 -540 {}
N 900 -470 900 -540 {}
N 900 -440 920 -440 {}
N 900 -410 900 -380 {}
N 900 -380 900 -330 {}
N 900 -380 930 -380 {}
N 900 -270 900 -160 {}
N 900 -160 900 -130 {}
N 900 -100 920 -100 {}
N 900 -70 900 60 {}
N 900 60 920 60 {}
N 920 -540 1320 -540 {}
N 920 -440 920 -540 {}
N 920 -100 920 60 {}
N 920 60 1320 60 {}
N 930 -380 980 -380 {}
N 980 -380 980 -350 {}
N 980 -380 1040 -380 {}
N 980 -290 1040 -290 {}
N 1040 -380 1040 -350 {}
N 1040 -380 1100 -380 {}
N 1040 -290 1100 -290 {}
N 1100 -380 1100 -350 {}
N 1100 -380 1160 -380 {}
N 1100 -290 1160 -290 {}
N 1160 -380 1160 -350 {}
N 1160 -380 1230 -380 {}
N 1160 -290 1160 -250 {}
N 1230 -380 1280 -380 {}
N 1280 -100 1280 -40 {}
N 1320 -540 1500 -540 {}
N 1320 -410 1320 -540 {}
N 1320 -350 1320 -240 {}
N 1320 -240 1320 -130 {}
N 1320 -240 1440 -240 {}
N 1320 -100 1340 -100 {}
N 1320 -70 1320 60 {}
N 1320 60 1340 60 {}
N 1340 -100 1340 60 {}
N 1340 60 1440 60 {}
N 1440 -240 1500 -240 {}
N 1440 -180 1440 60 {}
N 1440 60 1500 60 {}
C {iopin.sym} -700 -540 2 0 {name=p1 lab=vdd}
C {iopin.sym} -700 60 2 0 {name=p2 lab=vss}
C {ipin.sym} -100 -240 0 0 {name=p3 lab=in}
C {opin.sym} 1500 -240 0 0 {name=p4 lab=out}
C {iopin.sym} -700 -380 2 0 {name=p5 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -440 0 1 {name=M1 l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -440 0 0 {name=M2 l=2u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 -440 0 0 {name=M3 l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -440 0 0 {name=M4 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 -100 0 0 {name=M5 l=8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -100 0 0 {name=M6 l=12u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=M7 l=1.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -240 0 1 {name=M8 l=1.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -440 0 1 {name=M13 l=4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -440 0 0 {name=M14 l=4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -300 0 1 {name=M11 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -300 0 0 {name=M12 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -100 0 1 {name=M9 l=8u w=28u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -100 0 0 {name=M10 l=8u w=28u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -380 0 0 {name=M15 l=0.5u w=600u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=M16 l=8u w=216u ng=54 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 -320 0 0 {name=C1 model=cap_cmim w=57.47e-6 l=57.47e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1040 -320 0 0 {name=C11 model=cap_cmim w=57.47e-6 l=57.47e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -320 0 0 {name=C12 model=cap_cmim w=57.47e-6 l=57.47e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -320 0 0 {name=C13 model=cap_cmim w=57.47e-6 l=57.47e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 -270 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 -110 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 780 -130 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 -360 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1230 -350 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 -10 0 0 {name=C7 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -200 -200 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 -210 0 0 {name=C9 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -640 -350 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
C {lab_wire.sym} -420 -250 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_wire.sym} -280 -300 0 1 {name=l2 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} -200 -170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -640 -320 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 120 -330 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 -240 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -240 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_wire.sym} 540 -140 0 0 {name=l8 sig_type=std_logic lab=fold1}
C {lab_wire.sym} 300 -160 0 0 {name=l9 sig_type=std_logic lab=fold2}
C {lab_pin.sym} 480 -80 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 620 -370 0 0 {name=l12 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 760 -260 0 1 {name=l13 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 620 -300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -330 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_wire.sym} 930 -380 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1160 -250 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1230 -320 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -380 0 1 {name=l20 sig_type=std_logic lab=vss}
