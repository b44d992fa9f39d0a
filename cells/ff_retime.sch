v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Master-slave BiCMOS flip-flop, sg13_lv clock pairs without a tail} 0 -500 0 0 0.2 0.2 {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=dp}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=dn}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=ckp}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=ckn}
C {opin.sym} -600 -200 0 0 {name=p5 lab=qp}
C {opin.sym} -600 -160 0 0 {name=p6 lab=qn}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=vcc}
C {iopin.sym} -600 -40 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RM1 w=4e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=mp}
T {120 ohm, 0.3 V swing at 2.4 mA; 4 um for 3 mA peaks} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RM2 w=4e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=mn}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QMD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=mn}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=dp}
C {lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=med}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 x Nx=1 per side, mismatch} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QMD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=med}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QMD3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l13 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1620 30 0 1 {name=l15 sig_type=std_logic lab=med}
C {lab_pin.sym} 1620 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QMD4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2020 30 0 1 {name=l19 sig_type=std_logic lab=med}
C {lab_pin.sym} 2020 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QMD5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l21 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2380 0 0 0 {name=l22 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2420 30 0 1 {name=l23 sig_type=std_logic lab=med}
C {lab_pin.sym} 2420 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {4 x Nx=1 per side, mismatch} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=QMD6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 1 {name=l25 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2780 0 0 0 {name=l26 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2820 30 0 1 {name=l27 sig_type=std_logic lab=med}
C {lab_pin.sym} 2820 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QMD7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l29 sig_type=std_logic lab=mp}
C {lab_pin.sym} -20 300 0 0 {name=l30 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 330 0 1 {name=l31 sig_type=std_logic lab=med}
C {lab_pin.sym} 20 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=QMD8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 270 0 1 {name=l33 sig_type=std_logic lab=mp}
C {lab_pin.sym} 380 300 0 0 {name=l34 sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 330 0 1 {name=l35 sig_type=std_logic lab=med}
C {lab_pin.sym} 420 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QMR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 270 0 1 {name=l37 sig_type=std_logic lab=mn}
C {lab_pin.sym} 780 300 0 0 {name=l38 sig_type=std_logic lab=mfp}
C {lab_pin.sym} 820 330 0 1 {name=l39 sig_type=std_logic lab=mer}
C {lab_pin.sym} 820 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Nx=1, 2.4 mA peak at ff_cold} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=QMR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 270 0 1 {name=l41 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=mfn}
C {lab_pin.sym} 1220 330 0 1 {name=l43 sig_type=std_logic lab=mer}
C {lab_pin.sym} 1220 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=QMF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 270 0 1 {name=l45 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1580 300 0 0 {name=l46 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1620 330 0 1 {name=l47 sig_type=std_logic lab=mfp}
C {lab_pin.sym} 1620 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {follower 1 mA, drives regeneration and slave bases} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=QMF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 270 0 1 {name=l49 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1980 300 0 0 {name=l50 sig_type=std_logic lab=mn}
C {lab_pin.sym} 2020 330 0 1 {name=l51 sig_type=std_logic lab=mfn}
C {lab_pin.sym} 2020 300 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 300 0 0 {name=QMFP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 270 0 1 {name=l53 sig_type=std_logic lab=mfp}
C {lab_pin.sym} 2380 300 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 330 0 1 {name=l55 sig_type=std_logic lab=qmfp_e1}
C {lab_pin.sym} 2420 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2 units, 1 mA} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 300 0 0 {name=RQMFP1 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 270 0 1 {name=l57 sig_type=std_logic lab=qmfp_e1}
C {lab_pin.sym} 2800 330 0 1 {name=l58 sig_type=std_logic lab=vss}
T {tail unit, 0.2 V at 0.5 mA} 2840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QMFP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l59 sig_type=std_logic lab=mfp}
C {lab_pin.sym} -20 600 0 0 {name=l60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l61 sig_type=std_logic lab=qmfp_e2}
C {lab_pin.sym} 20 600 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RQMFP2 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l63 sig_type=std_logic lab=qmfp_e2}
C {lab_pin.sym} 400 630 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QMFN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 1 {name=l65 sig_type=std_logic lab=mfn}
C {lab_pin.sym} 780 600 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 630 0 1 {name=l67 sig_type=std_logic lab=qmfn_e1}
C {lab_pin.sym} 820 600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RQMFN1 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l69 sig_type=std_logic lab=qmfn_e1}
C {lab_pin.sym} 1200 630 0 1 {name=l70 sig_type=std_logic lab=vss}
T {tail unit, 0.2 V at 0.5 mA} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=QMFN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 570 0 1 {name=l71 sig_type=std_logic lab=mfn}
C {lab_pin.sym} 1580 600 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 630 0 1 {name=l73 sig_type=std_logic lab=qmfn_e2}
C {lab_pin.sym} 1620 600 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RQMFN2 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 1 {name=l75 sig_type=std_logic lab=qmfn_e2}
C {lab_pin.sym} 2000 630 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MMD l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l77 sig_type=std_logic lab=med}
C {lab_pin.sym} 2380 600 0 0 {name=l78 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2420 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l80 sig_type=std_logic lab=vss}
T {12 um, 2.4 mA at 0.95 V gate; no tail, bias from clk_buf} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MMR l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l81 sig_type=std_logic lab=mer}
C {lab_pin.sym} 2780 600 0 0 {name=l82 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 2820 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RS1 w=4e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l85 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 930 0 1 {name=l86 sig_type=std_logic lab=qp}
T {120 ohm, 0.26 V per side into 30 fF} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RS2 w=4e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 1 {name=l87 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 930 0 1 {name=l88 sig_type=std_logic lab=qn}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=QSD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 870 0 1 {name=l89 sig_type=std_logic lab=qn}
C {lab_pin.sym} 780 900 0 0 {name=l90 sig_type=std_logic lab=mfp}
C {lab_pin.sym} 820 930 0 1 {name=l91 sig_type=std_logic lab=sed}
C {lab_pin.sym} 820 900 0 1 {name=l92 sig_type=std_logic lab=vss}
T {Nx=1, bases from master followers} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=QSD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 870 0 1 {name=l93 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1180 900 0 0 {name=l94 sig_type=std_logic lab=mfn}
C {lab_pin.sym} 1220 930 0 1 {name=l95 sig_type=std_logic lab=sed}
C {lab_pin.sym} 1220 900 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 900 0 0 {name=QSR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 870 0 1 {name=l97 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1580 900 0 0 {name=l98 sig_type=std_logic lab=sfp}
C {lab_pin.sym} 1620 930 0 1 {name=l99 sig_type=std_logic lab=ser}
C {lab_pin.sym} 1620 900 0 1 {name=l100 sig_type=std_logic lab=vss}
T {Nx=1, 2.4 mA peak} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 900 0 0 {name=QSR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 870 0 1 {name=l101 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1980 900 0 0 {name=l102 sig_type=std_logic lab=sfn}
C {lab_pin.sym} 2020 930 0 1 {name=l103 sig_type=std_logic lab=ser}
C {lab_pin.sym} 2020 900 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 900 0 0 {name=QSF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 870 0 1 {name=l105 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2380 900 0 0 {name=l106 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2420 930 0 1 {name=l107 sig_type=std_logic lab=sfp}
C {lab_pin.sym} 2420 900 0 1 {name=l108 sig_type=std_logic lab=vss}
T {follower 0.5 mA, regeneration bases only} 2440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 900 0 0 {name=QSF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 870 0 1 {name=l109 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2780 900 0 0 {name=l110 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2820 930 0 1 {name=l111 sig_type=std_logic lab=sfn}
C {lab_pin.sym} 2820 900 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QSFP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 1 {name=l113 sig_type=std_logic lab=sfp}
C {lab_pin.sym} -20 1200 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1230 0 1 {name=l115 sig_type=std_logic lab=qsfp_e1}
C {lab_pin.sym} 20 1200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {1 unit, 0.5 mA} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RQSFP1 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 1 {name=l117 sig_type=std_logic lab=qsfp_e1}
C {lab_pin.sym} 400 1230 0 1 {name=l118 sig_type=std_logic lab=vss}
T {tail unit, 0.2 V at 0.5 mA} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=QSFN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1170 0 1 {name=l119 sig_type=std_logic lab=sfn}
C {lab_pin.sym} 780 1200 0 0 {name=l120 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1230 0 1 {name=l121 sig_type=std_logic lab=qsfn_e1}
C {lab_pin.sym} 820 1200 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RQSFN1 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l123 sig_type=std_logic lab=qsfn_e1}
C {lab_pin.sym} 1200 1230 0 1 {name=l124 sig_type=std_logic lab=vss}
T {tail unit, 0.2 V at 0.5 mA} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MSD l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l125 sig_type=std_logic lab=sed}
C {lab_pin.sym} 1580 1200 0 0 {name=l126 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1620 1230 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l128 sig_type=std_logic lab=vss}
T {12 um, as the master} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MSR l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l129 sig_type=std_logic lab=ser}
C {lab_pin.sym} 1980 1200 0 0 {name=l130 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2020 1230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {Each latch draws its current through the clock devices alone, so ckp/ckn must carry the common mode set by clk_buf.} 0 -460 0 0 0.2 0.2 {}
T {Wire loads are the extracted layout's (layout/ff_retime.py); the schematic carries none.} 0 -420 0 0 0.2 0.2 {}
