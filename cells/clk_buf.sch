v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage CML clock buffer with separate flip-flop and divider outputs} 0 -500 0 0 0.2 0.2 {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -280 0 0 {name=p3 lab=ckfp}
C {opin.sym} -600 -240 0 0 {name=p4 lab=ckfn}
C {opin.sym} -600 -200 0 0 {name=p5 lab=ckdp}
C {opin.sym} -600 -160 0 0 {name=p6 lab=ckdn}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=vcc}
C {iopin.sym} -600 -40 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=s1n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=s1e}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Nx=1, 2.1 mA at tt, 1.6 to 2.7 mA over corners} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=s1e}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1T w=3e-6 l=1.93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l9 sig_type=std_logic lab=s1e}
C {lab_pin.sym} 800 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {190 ohm tail: with the input at vcc/2 a tail unit saturates at ss_cold} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1C w=3e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l11 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1200 30 0 1 {name=l12 sig_type=std_logic lab=s1top}
T {100 ohm, lowers stage 2 bases against saturation} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R11 w=3e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l13 sig_type=std_logic lab=s1top}
C {lab_pin.sym} 1600 30 0 1 {name=l14 sig_type=std_logic lab=s1n}
T {200 ohm, 0.4 V swing, 3 um for 2.8 mA at ff} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R12 w=3e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l15 sig_type=std_logic lab=s1top}
C {lab_pin.sym} 2000 30 0 1 {name=l16 sig_type=std_logic lab=s1p}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2420 -30 0 1 {name=l17 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2420 30 0 1 {name=l19 sig_type=std_logic lab=s2e}
C {lab_pin.sym} 2420 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Nx=2, 3.5 mA peak at ff_cold} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2820 -30 0 1 {name=l21 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 2780 0 0 0 {name=l22 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2820 30 0 1 {name=l23 sig_type=std_logic lab=s2e}
C {lab_pin.sym} 2820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QT21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=s2e}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=qt2_e1}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {6 units, 3 mA} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RQT21 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l29 sig_type=std_logic lab=qt2_e1}
C {lab_pin.sym} 400 330 0 1 {name=l30 sig_type=std_logic lab=vss}
T {tail unit, 0.2 V at 0.5 mA} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QT22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 270 0 1 {name=l31 sig_type=std_logic lab=s2e}
C {lab_pin.sym} 780 300 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 330 0 1 {name=l33 sig_type=std_logic lab=qt2_e2}
C {lab_pin.sym} 820 300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RQT22 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l35 sig_type=std_logic lab=qt2_e2}
C {lab_pin.sym} 1200 330 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=QT23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 270 0 1 {name=l37 sig_type=std_logic lab=s2e}
C {lab_pin.sym} 1580 300 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 330 0 1 {name=l39 sig_type=std_logic lab=qt2_e3}
C {lab_pin.sym} 1620 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RQT23 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 1 {name=l41 sig_type=std_logic lab=qt2_e3}
C {lab_pin.sym} 2000 330 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 300 0 0 {name=QT24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 270 0 1 {name=l43 sig_type=std_logic lab=s2e}
C {lab_pin.sym} 2380 300 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 330 0 1 {name=l45 sig_type=std_logic lab=qt2_e4}
C {lab_pin.sym} 2420 300 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2800 300 0 0 {name=RQT24 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 270 0 1 {name=l47 sig_type=std_logic lab=qt2_e4}
C {lab_pin.sym} 2800 330 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QT25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=s2e}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=qt2_e5}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RQT25 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l53 sig_type=std_logic lab=qt2_e5}
C {lab_pin.sym} 400 630 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QT26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 1 {name=l55 sig_type=std_logic lab=s2e}
C {lab_pin.sym} 780 600 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 630 0 1 {name=l57 sig_type=std_logic lab=qt2_e6}
C {lab_pin.sym} 820 600 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RQT26 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l59 sig_type=std_logic lab=qt2_e6}
C {lab_pin.sym} 1200 630 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R21 w=4e-6 l=1.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 1 {name=l61 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 630 0 1 {name=l62 sig_type=std_logic lab=s2n}
T {127 ohm, 0.38 V swing, 4 um for 3.3 mA} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R22 w=4e-6 l=1.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 1 {name=l63 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2000 630 0 1 {name=l64 sig_type=std_logic lab=s2p}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2420 570 0 1 {name=l65 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2380 600 0 0 {name=l66 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 2420 630 0 1 {name=l67 sig_type=std_logic lab=efp}
C {lab_pin.sym} 2420 600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {follower 2 mA, Nx=2 for 4 mA peaks into the coupling cap} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2820 570 0 1 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2780 600 0 0 {name=l70 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 2820 630 0 1 {name=l71 sig_type=std_logic lab=efn}
C {lab_pin.sym} 2820 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=QTA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 1 {name=l73 sig_type=std_logic lab=efp}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 930 0 1 {name=l75 sig_type=std_logic lab=qta_e1}
C {lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=vss}
T {4 units, 2 mA} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RQTA1 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 1 {name=l77 sig_type=std_logic lab=qta_e1}
C {lab_pin.sym} 400 930 0 1 {name=l78 sig_type=std_logic lab=vss}
T {tail unit, 0.2 V at 0.5 mA} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=QTA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 870 0 1 {name=l79 sig_type=std_logic lab=efp}
C {lab_pin.sym} 780 900 0 0 {name=l80 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 930 0 1 {name=l81 sig_type=std_logic lab=qta_e2}
C {lab_pin.sym} 820 900 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RQTA2 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l83 sig_type=std_logic lab=qta_e2}
C {lab_pin.sym} 1200 930 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 900 0 0 {name=QTA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 870 0 1 {name=l85 sig_type=std_logic lab=efp}
C {lab_pin.sym} 1580 900 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 930 0 1 {name=l87 sig_type=std_logic lab=qta_e3}
C {lab_pin.sym} 1620 900 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RQTA3 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 1 {name=l89 sig_type=std_logic lab=qta_e3}
C {lab_pin.sym} 2000 930 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 900 0 0 {name=QTA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 870 0 1 {name=l91 sig_type=std_logic lab=efp}
C {lab_pin.sym} 2380 900 0 0 {name=l92 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 930 0 1 {name=l93 sig_type=std_logic lab=qta_e4}
C {lab_pin.sym} 2420 900 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2800 900 0 0 {name=RQTA4 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 870 0 1 {name=l95 sig_type=std_logic lab=qta_e4}
C {lab_pin.sym} 2800 930 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QTB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=efn}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=qtb_e1}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {4 units, 2 mA} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RQTB1 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 1 {name=l101 sig_type=std_logic lab=qtb_e1}
C {lab_pin.sym} 400 1230 0 1 {name=l102 sig_type=std_logic lab=vss}
T {tail unit, 0.2 V at 0.5 mA} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=QTB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1170 0 1 {name=l103 sig_type=std_logic lab=efn}
C {lab_pin.sym} 780 1200 0 0 {name=l104 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1230 0 1 {name=l105 sig_type=std_logic lab=qtb_e2}
C {lab_pin.sym} 820 1200 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RQTB2 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l107 sig_type=std_logic lab=qtb_e2}
C {lab_pin.sym} 1200 1230 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1200 0 0 {name=QTB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1170 0 1 {name=l109 sig_type=std_logic lab=efn}
C {lab_pin.sym} 1580 1200 0 0 {name=l110 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 1230 0 1 {name=l111 sig_type=std_logic lab=qtb_e3}
C {lab_pin.sym} 1620 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RQTB3 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l113 sig_type=std_logic lab=qtb_e3}
C {lab_pin.sym} 2000 1230 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 1200 0 0 {name=QTB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1170 0 1 {name=l115 sig_type=std_logic lab=efn}
C {lab_pin.sym} 2380 1200 0 0 {name=l116 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 1230 0 1 {name=l117 sig_type=std_logic lab=qtb_e4}
C {lab_pin.sym} 2420 1200 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=RQTB4 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 1 {name=l119 sig_type=std_logic lab=qtb_e4}
C {lab_pin.sym} 2800 1230 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CCP model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l121 sig_type=std_logic lab=efp}
C {lab_pin.sym} 0 1530 0 1 {name=l122 sig_type=std_logic lab=ckfp}
T {400 fF, passes 0.9 of the swing into the clock gates} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CCN model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 1 {name=l123 sig_type=std_logic lab=efn}
C {lab_pin.sym} 400 1530 0 1 {name=l124 sig_type=std_logic lab=ckfn}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RBP w=0.5e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1470 0 1 {name=l125 sig_type=std_logic lab=vg}
C {lab_pin.sym} 800 1530 0 1 {name=l126 sig_type=std_logic lab=ckfp}
T {5 kohm, corner 80 MHz with the coupling cap} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=RBN w=0.5e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 1 {name=l127 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1200 1530 0 1 {name=l128 sig_type=std_logic lab=ckfn}
T {ckf is AC-coupled and takes its common mode from vg, the gate voltage of a replica clock device at a reference current from vbn. This sets the latch current of ff_retime over corners.} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1500 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1470 0 1 {name=l129 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 1500 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 1530 0 1 {name=l131 sig_type=std_logic lab=qr_e}
C {lab_pin.sym} 1620 1500 0 1 {name=l132 sig_type=std_logic lab=vss}
T {tail unit, 0.5 mA reference} 1640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=RQR w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 1 {name=l133 sig_type=std_logic lab=qr_e}
C {lab_pin.sym} 2000 1530 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l135 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2380 1500 0 0 {name=l136 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2420 1530 0 1 {name=l137 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2420 1500 0 1 {name=l138 sig_type=std_logic lab=vcc}
T {0.9 V source-gate keeps QR under 1.6 V} 2440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l139 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2780 1500 0 0 {name=l140 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2820 1530 0 1 {name=l141 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2820 1500 0 1 {name=l142 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RD w=1e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l143 sig_type=std_logic lab=pd}
C {lab_pin.sym} 0 1830 0 1 {name=l144 sig_type=std_logic lab=vg}
T {1.6 kohm keeps MP2 within 1.32 V} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MR l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l145 sig_type=std_logic lab=vg}
C {lab_pin.sym} 380 1800 0 0 {name=l146 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 1830 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l148 sig_type=std_logic lab=vss}
T {half a clock device, 1 mA per clock device at the common mode} 440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CVG model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l149 sig_type=std_logic lab=vg}
C {lab_pin.sym} 800 1830 0 1 {name=l150 sig_type=std_logic lab=vss}
T {500 fF, holds vg against clock feedthrough} 840 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1800 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1770 0 1 {name=l151 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1180 1800 0 0 {name=l152 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1220 1830 0 1 {name=l153 sig_type=std_logic lab=ckdp}
C {lab_pin.sym} 1220 1800 0 1 {name=l154 sig_type=std_logic lab=vss}
T {follower 1 mA, Nx=1, 2.7 mA peak into 40 fF} 1240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1800 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1770 0 1 {name=l155 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1580 1800 0 0 {name=l156 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1620 1830 0 1 {name=l157 sig_type=std_logic lab=ckdn}
C {lab_pin.sym} 1620 1800 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 1800 0 0 {name=QTC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1770 0 1 {name=l159 sig_type=std_logic lab=ckdp}
C {lab_pin.sym} 1980 1800 0 0 {name=l160 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 1830 0 1 {name=l161 sig_type=std_logic lab=qtc_e1}
C {lab_pin.sym} 2020 1800 0 1 {name=l162 sig_type=std_logic lab=vss}
T {2 units, 1 mA} 2040 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1800 0 0 {name=RQTC1 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1770 0 1 {name=l163 sig_type=std_logic lab=qtc_e1}
C {lab_pin.sym} 2400 1830 0 1 {name=l164 sig_type=std_logic lab=vss}
T {tail unit, 0.2 V at 0.5 mA} 2440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 1800 0 0 {name=QTC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1770 0 1 {name=l165 sig_type=std_logic lab=ckdp}
C {lab_pin.sym} 2780 1800 0 0 {name=l166 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 1830 0 1 {name=l167 sig_type=std_logic lab=qtc_e2}
C {lab_pin.sym} 2820 1800 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RQTC2 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l169 sig_type=std_logic lab=qtc_e2}
C {lab_pin.sym} 0 2130 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2100 0 0 {name=QTD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2070 0 1 {name=l171 sig_type=std_logic lab=ckdn}
C {lab_pin.sym} 380 2100 0 0 {name=l172 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 2130 0 1 {name=l173 sig_type=std_logic lab=qtd_e1}
C {lab_pin.sym} 420 2100 0 1 {name=l174 sig_type=std_logic lab=vss}
T {2 units, 1 mA} 440 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2100 0 0 {name=RQTD1 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2070 0 1 {name=l175 sig_type=std_logic lab=qtd_e1}
C {lab_pin.sym} 800 2130 0 1 {name=l176 sig_type=std_logic lab=vss}
T {tail unit, 0.2 V at 0.5 mA} 840 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 2100 0 0 {name=QTD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 2070 0 1 {name=l177 sig_type=std_logic lab=ckdn}
C {lab_pin.sym} 1180 2100 0 0 {name=l178 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 2130 0 1 {name=l179 sig_type=std_logic lab=qtd_e2}
C {lab_pin.sym} 1220 2100 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1600 2100 0 0 {name=RQTD2 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2070 0 1 {name=l181 sig_type=std_logic lab=qtd_e2}
C {lab_pin.sym} 1600 2130 0 1 {name=l182 sig_type=std_logic lab=vss}
