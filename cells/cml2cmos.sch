v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {emitter followers, then a resistor drop to 0.85 V} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Nx=1, 0.33 mA, drives the drop resistor} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QTP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=fp}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=tp}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail unit with 2 kohm, 0.12 mA standing current} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RTP w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=tp}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RSP w=1e-6 l=12.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=sp}
T {3.3 kohm, 0.2 mA gives the 0.65 V drop at tt} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MSP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l13 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1620 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {sink, 0.2 mA at vctl near 0.7 V, keeps the error amp out of triode} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l113 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1980 0 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l116 sig_type=std_logic lab=sp}
T {clamp, on only with vdd down: holds sp near 1 V when the sink has no gate drive} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as the p side} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QTN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=fn}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=tn}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as the p side} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RTN w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l25 sig_type=std_logic lab=tn}
C {lab_pin.sym} 800 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RSN w=1e-6 l=12.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l27 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1200 230 0 0 {name=l28 sig_type=std_logic lab=sn}
T {as the p side} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MSN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l29 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1580 200 0 0 {name=l30 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1620 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as the p side} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l117 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1980 200 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 230 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l120 sig_type=std_logic lab=sn}
T {as the p side} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QFR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=cmin}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=fr}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {replica, same current as the signal side} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=QTR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 1 {name=l37 sig_type=std_logic lab=fr}
C {lab_pin.sym} 380 400 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 430 0 1 {name=l39 sig_type=std_logic lab=tr}
C {lab_pin.sym} 420 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as the p side} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RTR w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l41 sig_type=std_logic lab=tr}
C {lab_pin.sym} 800 430 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RSR w=1e-6 l=12.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l43 sig_type=std_logic lab=fr}
C {lab_pin.sym} 1200 430 0 0 {name=l44 sig_type=std_logic lab=sr}
T {as the p side} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MSR l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l45 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1580 400 0 0 {name=l46 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1620 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {as the p side} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MCR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l121 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1980 400 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 430 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l124 sig_type=std_logic lab=sr}
T {as the p side} 2040 340 0 0 0.2 0.2 {}
T {input common mode for the replica} -400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RCP w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l49 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 630 0 0 {name=l50 sig_type=std_logic lab=cmin}
T {10 kohm each, 3% loss on a 600 ohm latch load} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RCN w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l51 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 630 0 0 {name=l52 sig_type=std_logic lab=cmin}
T {replica loop holds sr at vref} -400 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RRT w=0.5e-6 l=27.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l54 sig_type=std_logic lab=vref}
T {vref 0.849 V at 1.2 V, centres the common mode over corners and both rails} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RRB w=0.5e-6 l=65.86e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l55 sig_type=std_logic lab=vref}
C {lab_pin.sym} 400 830 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MEP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l57 sig_type=std_logic lab=ed}
C {lab_pin.sym} 780 800 0 0 {name=l58 sig_type=std_logic lab=sr}
C {lab_pin.sym} 820 830 0 1 {name=l59 sig_type=std_logic lab=es}
C {lab_pin.sym} 820 800 0 1 {name=l60 sig_type=std_logic lab=vss}
T {error pair, L=0.5u for matching} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MEN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l61 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1180 800 0 0 {name=l62 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1220 830 0 1 {name=l63 sig_type=std_logic lab=es}
C {lab_pin.sym} 1220 800 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MLD l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l65 sig_type=std_logic lab=ed}
C {lab_pin.sym} 1580 800 0 0 {name=l66 sig_type=std_logic lab=ed}
C {lab_pin.sym} 1620 770 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 800 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {mirror load, 12 uA per side, 8 um wide so that its low source-gate drop keeps the error pair out of triode at ss and 1.26 V} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MLO l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 1 {name=l69 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1980 800 0 0 {name=l70 sig_type=std_logic lab=ed}
C {lab_pin.sym} 2020 770 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 800 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=RET w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 0 {name=l73 sig_type=std_logic lab=es}
C {lab_pin.sym} 2400 830 0 0 {name=l74 sig_type=std_logic lab=vss}
T {tail 15 kohm, about 25 uA} 2440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 800 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l75 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 2800 830 0 0 {name=l76 sig_type=std_logic lab=vss}
T {loop compensation, 0.5 pF} 2840 740 0 0 0.2 0.2 {}
T {sg13_lv amplifier to 1.2 V CMOS} -400 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MAP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l77 sig_type=std_logic lab=ad}
C {lab_pin.sym} -20 1000 0 0 {name=l78 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 1030 0 1 {name=l79 sig_type=std_logic lab=as}
C {lab_pin.sym} 20 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {input pair, switches fully at 0.2 V} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MAN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l81 sig_type=std_logic lab=ao}
C {lab_pin.sym} 380 1000 0 0 {name=l82 sig_type=std_logic lab=sn}
C {lab_pin.sym} 420 1030 0 1 {name=l83 sig_type=std_logic lab=as}
C {lab_pin.sym} 420 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MAD l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l85 sig_type=std_logic lab=ad}
C {lab_pin.sym} 780 1000 0 0 {name=l86 sig_type=std_logic lab=ad}
C {lab_pin.sym} 820 970 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1000 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {mirror load, 0.1 mA per side} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MAO l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l89 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1180 1000 0 0 {name=l90 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1220 970 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MAT l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l93 sig_type=std_logic lab=as}
C {lab_pin.sym} 1580 1000 0 0 {name=l94 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1620 1030 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l96 sig_type=std_logic lab=vss}
T {tail, 1.5 sink units at low VDS, about 0.2 mA} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MNO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l97 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1980 1000 0 0 {name=l98 sig_type=std_logic lab=ao}
C {lab_pin.sym} 2020 1030 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l100 sig_type=std_logic lab=vss}
T {restores the rails} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MPO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 1 {name=l101 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2380 1000 0 0 {name=l102 sig_type=std_logic lab=ao}
C {lab_pin.sym} 2420 970 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1000 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=MNO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l105 sig_type=std_logic lab=out}
C {lab_pin.sym} 2780 1000 0 0 {name=l106 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2820 1030 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
T {drives a flop or div8 and 20 fF of wire} 2840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1000 0 0 {name=MPO2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1030 0 1 {name=l109 sig_type=std_logic lab=out}
C {lab_pin.sym} 3180 1000 0 0 {name=l110 sig_type=std_logic lab=ob}
C {lab_pin.sym} 3220 970 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 1000 0 1 {name=l112 sig_type=std_logic lab=vdd}
