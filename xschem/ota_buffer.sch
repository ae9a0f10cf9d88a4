v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain buffer, PMOS folded cascode into an NMOS source follower} -300 -600 0 0 0.3 0.3 {}
C {iopin.sym} -300 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -490 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -460 0 0 {name=p3 lab=in}
C {opin.sym} -300 -430 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -400 0 0 {name=p5 lab=ibias}
T {bias} -40 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {mirror reference, 2 unit fingers} -60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -400 0 0 {name=M2 l=2u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 230 -400 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 270 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 270 -400 0 1 {name=l8 lab=vdd}
T {tail, 4x ibias} 190 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=M3 l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 520 -370 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} 520 -400 0 1 {name=l12 lab=vdd}
T {feeds the nbias diode, 1x} 440 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -400 0 0 {name=M4 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 730 -400 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 770 -370 0 1 {name=l15 lab=ncasc}
C {lab_pin.sym} 770 -400 0 1 {name=l16 lab=vdd}
T {feeds the cascode bias, 0.5x} 690 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M5 l=8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=vss}
T {sink reference, same fingers as M9} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 100 0 0 {name=M6 l=12u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l21 lab=ncasc}
C {lab_pin.sym} 230 100 0 0 {name=l22 lab=ncasc}
C {lab_pin.sym} 270 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 270 100 0 1 {name=l24 lab=vss}
T {weak diode, keeps sinks saturated} 190 160 0 0 0.2 0.2 {}
T {input pair} 190 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -150 0 0 {name=M7 l=1.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -180 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 230 -150 0 0 {name=l26 lab=in}
C {lab_pin.sym} 270 -120 0 1 {name=l27 lab=fold1}
C {lab_pin.sym} 270 -150 0 1 {name=l28 lab=tail}
T {150 um2, offset sigma near 0.8 mV} 190 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -150 0 0 {name=M8 l=1.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 480 -150 0 0 {name=l30 lab=out}
C {lab_pin.sym} 520 -120 0 1 {name=l31 lab=fold2}
C {lab_pin.sym} 520 -150 0 1 {name=l32 lab=tail}
T {matched to M7, own well} 440 -90 0 0 0.2 0.2 {}
T {folded cascode} 940 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=M13 l=4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 1020 -370 0 1 {name=l35 lab=mirror}
C {lab_pin.sym} 1020 -400 0 1 {name=l36 lab=vdd}
T {long L, low gm for offset} 940 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -400 0 0 {name=M14 l=4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1230 -400 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 1270 -370 0 1 {name=l39 lab=gate}
C {lab_pin.sym} 1270 -400 0 1 {name=l40 lab=vdd}
T {its ro sets most of the gain} 1190 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -150 0 0 {name=M11 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l41 lab=mirror}
C {lab_pin.sym} 980 -150 0 0 {name=l42 lab=ncasc}
C {lab_pin.sym} 1020 -120 0 1 {name=l43 lab=fold1}
C {lab_pin.sym} 1020 -150 0 1 {name=l44 lab=vss}
T {cascode, 15 uA at REF} 940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 -150 0 0 {name=M12 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -180 0 1 {name=l45 lab=gate}
C {lab_pin.sym} 1230 -150 0 0 {name=l46 lab=ncasc}
C {lab_pin.sym} 1270 -120 0 1 {name=l47 lab=fold2}
C {lab_pin.sym} 1270 -150 0 1 {name=l48 lab=vss}
T {matched to M11} 1190 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M9 l=8u w=28u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l49 lab=fold1}
C {lab_pin.sym} 980 100 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 1020 130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l52 lab=vss}
T {3.5x, long L keeps gm low} 940 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 100 0 0 {name=M10 l=8u w=28u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 70 0 1 {name=l53 lab=fold2}
C {lab_pin.sym} 1230 100 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 1270 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1270 100 0 1 {name=l56 lab=vss}
T {matched to M9} 1190 160 0 0 0.2 0.2 {}
T {output} 1440 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=M15 l=0.5u w=600u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l58 lab=gate}
C {lab_pin.sym} 1520 -370 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1520 -400 0 1 {name=l60 lab=vss}
T {wide follower, gm+gmb near 6.7 mS} 1440 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=M16 l=8u w=216u ng=54 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1480 100 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 1520 130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l64 lab=vss}
T {follower sink, 27x ibias} 1440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 -400 0 0 {name=C1 model=cap_cmim w=57.47e-6 l=57.47e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1830 -400 0 0 {name=C11 model=cap_cmim w=57.47e-6 l=57.47e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1910 -400 0 0 {name=C12 model=cap_cmim w=57.47e-6 l=57.47e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1990 -400 0 0 {name=C13 model=cap_cmim w=57.47e-6 l=57.47e-6 m=1 spiceprefix=X}
N 1750 -430 1990 -430 {lab=gate}
N 1750 -370 1990 -370 {lab=vss}
C {lab_pin.sym} 1750 -430 0 0 {name=l65 lab=gate}
C {lab_pin.sym} 1750 -370 0 0 {name=l66 lab=vss}
T {20 pF dominant pole, four units within MIM.g} 1700 -340 0 0 0.2 0.2 {}
T {wire load} -40 250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 350 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 320 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 0 380 0 1 {name=l68 lab=vss}
T {tail} -20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 350 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 320 0 1 {name=l69 lab=fold1}
C {lab_pin.sym} 150 380 0 1 {name=l70 lab=vss}
T {fold1} 130 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 350 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 320 0 1 {name=l71 lab=fold2}
C {lab_pin.sym} 300 380 0 1 {name=l72 lab=vss}
T {fold2} 280 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 350 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 320 0 1 {name=l73 lab=mirror}
C {lab_pin.sym} 450 380 0 1 {name=l74 lab=vss}
T {mirror} 430 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 350 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 320 0 1 {name=l75 lab=gate}
C {lab_pin.sym} 600 380 0 1 {name=l76 lab=vss}
T {gate, to C1} 580 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 350 0 0 {name=C7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 750 320 0 1 {name=l77 lab=nbias}
C {lab_pin.sym} 750 380 0 1 {name=l78 lab=vss}
T {nbias, long run} 730 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 350 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 320 0 1 {name=l79 lab=ncasc}
C {lab_pin.sym} 900 380 0 1 {name=l80 lab=vss}
T {ncasc} 880 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 350 0 0 {name=C9 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1050 320 0 1 {name=l81 lab=out}
C {lab_pin.sym} 1050 380 0 1 {name=l82 lab=vss}
T {out, back to M8} 1030 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 350 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 320 0 1 {name=l83 lab=ibias}
C {lab_pin.sym} 1200 380 0 1 {name=l84 lab=vss}
T {ibias} 1180 400 0 0 0.2 0.2 {}
