v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=tp}
C {iopin.sym} -800 -360 0 0 {name=p2 lab=tn}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=d0}
C {ipin.sym} -800 -280 0 0 {name=p4 lab=d1}
C {ipin.sym} -800 -240 0 0 {name=p5 lab=d2}
C {ipin.sym} -800 -200 0 0 {name=p6 lab=d3}
C {ipin.sym} -800 -160 0 0 {name=p7 lab=d4}
C {ipin.sym} -800 -120 0 0 {name=p8 lab=d5}
C {ipin.sym} -800 -80 0 0 {name=p9 lab=vbn}
C {ipin.sym} -800 -60 0 0 {name=p12 lab=vbp}
C {iopin.sym} -800 -40 0 0 {name=p10 lab=vcc}
C {iopin.sym} -800 0 0 0 {name=p11 lab=vss}
T {6-bit offset DAC, unit sinks steered between the tail halves} -800 -500 0 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=re}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference, tail unit at vbn on a larger resistor} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R1 w=1e-6 l=9.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=re}
C {lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=vss}
T {2.7 kohm, 90 uA, the flat half of the reference, rppd so I_unit x R_E holds} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M1 l=1u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 0 0 1 {name=l10 sig_type=std_logic lab=vcc}
T {mirror diode, VGS near 0.8 V} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M2 l=1u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l11 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 30 0 1 {name=l13 sig_type=std_logic lab=rd}
C {lab_pin.sym} 980 0 0 1 {name=l14 sig_type=std_logic lab=vcc}
T {mirror output 1:1} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R2 w=1e-6 l=21.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1280 30 0 1 {name=l16 sig_type=std_logic lab=ng}
T {5.6 kohm drop of about 1 V keeps M2 within 1.32 V at ff_cold} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {reference diode, 8 units for 22 uA per unit} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M4 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l21 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1900 0 0 0 {name=l22 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1940 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M5 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l25 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2220 0 0 0 {name=l26 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2260 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M6 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l29 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 220 0 0 {name=l30 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=M7 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l33 sig_type=std_logic lab=ng}
C {lab_pin.sym} 300 220 0 0 {name=l34 sig_type=std_logic lab=ng}
C {lab_pin.sym} 340 250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=M8 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l37 sig_type=std_logic lab=ng}
C {lab_pin.sym} 620 220 0 0 {name=l38 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 220 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M9 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l41 sig_type=std_logic lab=ng}
C {lab_pin.sym} 940 220 0 0 {name=l42 sig_type=std_logic lab=ng}
C {lab_pin.sym} 980 250 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 220 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=M10 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l45 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1260 220 0 0 {name=l46 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1300 250 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 220 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=M11 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l49 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1580 220 0 0 {name=l50 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 250 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 220 0 1 {name=l52 sig_type=std_logic lab=vss}
T {dummy unit, always to tn, balances code 32} 1640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 220 0 0 {name=M12 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 190 0 1 {name=l53 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1900 220 0 0 {name=l54 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1940 250 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 220 0 1 {name=l56 sig_type=std_logic lab=vss}
T {bit 0, one unit sink, 6/2 um for matching} 1960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 220 0 0 {name=M13 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 190 0 1 {name=l57 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2220 220 0 0 {name=l58 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2260 250 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 220 0 1 {name=l60 sig_type=std_logic lab=vss}
T {bit 1, 2 separate unit sinks, 6/2 um for matching} 2280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M14 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l61 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 440 0 0 {name=l62 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 470 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=M15 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l65 sig_type=std_logic lab=x2}
C {lab_pin.sym} 300 440 0 0 {name=l66 sig_type=std_logic lab=ng}
C {lab_pin.sym} 340 470 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 440 0 1 {name=l68 sig_type=std_logic lab=vss}
T {bit 2, 4 separate unit sinks, 6/2 um for matching} 360 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=M16 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l69 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 440 0 0 {name=l70 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 470 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 440 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=M17 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l73 sig_type=std_logic lab=x2}
C {lab_pin.sym} 940 440 0 0 {name=l74 sig_type=std_logic lab=ng}
C {lab_pin.sym} 980 470 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 440 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=M18 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l77 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1260 440 0 0 {name=l78 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1300 470 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 440 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=M19 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l81 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1580 440 0 0 {name=l82 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 470 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 440 0 1 {name=l84 sig_type=std_logic lab=vss}
T {bit 3, 8 separate unit sinks, 6/2 um for matching} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 440 0 0 {name=M20 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 410 0 1 {name=l85 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1900 440 0 0 {name=l86 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1940 470 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 440 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 440 0 0 {name=M21 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 410 0 1 {name=l89 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2220 440 0 0 {name=l90 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2260 470 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 440 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M22 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l93 sig_type=std_logic lab=x3}
C {lab_pin.sym} -20 660 0 0 {name=l94 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 690 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=M23 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l97 sig_type=std_logic lab=x3}
C {lab_pin.sym} 300 660 0 0 {name=l98 sig_type=std_logic lab=ng}
C {lab_pin.sym} 340 690 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 660 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=M24 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l101 sig_type=std_logic lab=x3}
C {lab_pin.sym} 620 660 0 0 {name=l102 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 690 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 660 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=M25 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l105 sig_type=std_logic lab=x3}
C {lab_pin.sym} 940 660 0 0 {name=l106 sig_type=std_logic lab=ng}
C {lab_pin.sym} 980 690 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 660 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=M26 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l109 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1260 660 0 0 {name=l110 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1300 690 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 660 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=M27 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l113 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1580 660 0 0 {name=l114 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 690 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 660 0 1 {name=l116 sig_type=std_logic lab=vss}
T {bit 4, 16 separate unit sinks, 6/2 um for matching} 1640 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 660 0 0 {name=M28 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 630 0 1 {name=l117 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1900 660 0 0 {name=l118 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1940 690 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 660 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 660 0 0 {name=M29 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 630 0 1 {name=l121 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2220 660 0 0 {name=l122 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2260 690 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 660 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M30 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l125 sig_type=std_logic lab=x4}
C {lab_pin.sym} -20 880 0 0 {name=l126 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 910 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 880 0 0 {name=M31 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 850 0 1 {name=l129 sig_type=std_logic lab=x4}
C {lab_pin.sym} 300 880 0 0 {name=l130 sig_type=std_logic lab=ng}
C {lab_pin.sym} 340 910 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 880 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 880 0 0 {name=M32 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 850 0 1 {name=l133 sig_type=std_logic lab=x4}
C {lab_pin.sym} 620 880 0 0 {name=l134 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 910 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 880 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 880 0 0 {name=M33 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l137 sig_type=std_logic lab=x4}
C {lab_pin.sym} 940 880 0 0 {name=l138 sig_type=std_logic lab=ng}
C {lab_pin.sym} 980 910 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 880 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 880 0 0 {name=M34 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l141 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1260 880 0 0 {name=l142 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1300 910 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 880 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=M35 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l145 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1580 880 0 0 {name=l146 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 910 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 880 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 880 0 0 {name=M36 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 850 0 1 {name=l149 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1900 880 0 0 {name=l150 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1940 910 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 880 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 880 0 0 {name=M37 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 850 0 1 {name=l153 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2220 880 0 0 {name=l154 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2260 910 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 880 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M38 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l157 sig_type=std_logic lab=x4}
C {lab_pin.sym} -20 1100 0 0 {name=l158 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 1130 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1100 0 0 {name=M39 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l161 sig_type=std_logic lab=x4}
C {lab_pin.sym} 300 1100 0 0 {name=l162 sig_type=std_logic lab=ng}
C {lab_pin.sym} 340 1130 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1100 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1100 0 0 {name=M40 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l165 sig_type=std_logic lab=x4}
C {lab_pin.sym} 620 1100 0 0 {name=l166 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 1130 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1100 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1100 0 0 {name=M41 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l169 sig_type=std_logic lab=x4}
C {lab_pin.sym} 940 1100 0 0 {name=l170 sig_type=std_logic lab=ng}
C {lab_pin.sym} 980 1130 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1100 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1100 0 0 {name=M42 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l173 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1260 1100 0 0 {name=l174 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1300 1130 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1100 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=M43 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l177 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1580 1100 0 0 {name=l178 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 1130 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1100 0 1 {name=l180 sig_type=std_logic lab=vss}
T {bit 5, 32 separate unit sinks, 6/2 um for matching} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1100 0 0 {name=M44 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 1 {name=l181 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1900 1100 0 0 {name=l182 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1940 1130 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1100 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1100 0 0 {name=M45 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1070 0 1 {name=l185 sig_type=std_logic lab=x5}
C {lab_pin.sym} 2220 1100 0 0 {name=l186 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2260 1130 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1100 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M46 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l189 sig_type=std_logic lab=x5}
C {lab_pin.sym} -20 1320 0 0 {name=l190 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 1350 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1320 0 0 {name=M47 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1290 0 1 {name=l193 sig_type=std_logic lab=x5}
C {lab_pin.sym} 300 1320 0 0 {name=l194 sig_type=std_logic lab=ng}
C {lab_pin.sym} 340 1350 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1320 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1320 0 0 {name=M48 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1290 0 1 {name=l197 sig_type=std_logic lab=x5}
C {lab_pin.sym} 620 1320 0 0 {name=l198 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 1350 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1320 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1320 0 0 {name=M49 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 1 {name=l201 sig_type=std_logic lab=x5}
C {lab_pin.sym} 940 1320 0 0 {name=l202 sig_type=std_logic lab=ng}
C {lab_pin.sym} 980 1350 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1320 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1320 0 0 {name=M50 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 1 {name=l205 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1260 1320 0 0 {name=l206 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1300 1350 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1320 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1320 0 0 {name=M51 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1290 0 1 {name=l209 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1580 1320 0 0 {name=l210 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 1350 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1320 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1320 0 0 {name=M52 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1290 0 1 {name=l213 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1900 1320 0 0 {name=l214 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1940 1350 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1320 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1320 0 0 {name=M53 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1290 0 1 {name=l217 sig_type=std_logic lab=x5}
C {lab_pin.sym} 2220 1320 0 0 {name=l218 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2260 1350 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1320 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M54 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l221 sig_type=std_logic lab=x5}
C {lab_pin.sym} -20 1540 0 0 {name=l222 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 1570 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1540 0 0 {name=M55 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1510 0 1 {name=l225 sig_type=std_logic lab=x5}
C {lab_pin.sym} 300 1540 0 0 {name=l226 sig_type=std_logic lab=ng}
C {lab_pin.sym} 340 1570 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1540 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1540 0 0 {name=M56 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1510 0 1 {name=l229 sig_type=std_logic lab=x5}
C {lab_pin.sym} 620 1540 0 0 {name=l230 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 1570 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1540 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1540 0 0 {name=M57 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1510 0 1 {name=l233 sig_type=std_logic lab=x5}
C {lab_pin.sym} 940 1540 0 0 {name=l234 sig_type=std_logic lab=ng}
C {lab_pin.sym} 980 1570 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1540 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1540 0 0 {name=M58 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1510 0 1 {name=l237 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1260 1540 0 0 {name=l238 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1300 1570 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1540 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1540 0 0 {name=M59 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1510 0 1 {name=l241 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1580 1540 0 0 {name=l242 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 1570 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1540 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1540 0 0 {name=M60 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1510 0 1 {name=l245 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1900 1540 0 0 {name=l246 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1940 1570 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1540 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1540 0 0 {name=M61 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1510 0 1 {name=l249 sig_type=std_logic lab=x5}
C {lab_pin.sym} 2220 1540 0 0 {name=l250 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2260 1570 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1540 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=M62 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l253 sig_type=std_logic lab=x5}
C {lab_pin.sym} -20 1760 0 0 {name=l254 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 1790 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1760 0 0 {name=M63 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1730 0 1 {name=l257 sig_type=std_logic lab=x5}
C {lab_pin.sym} 300 1760 0 0 {name=l258 sig_type=std_logic lab=ng}
C {lab_pin.sym} 340 1790 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1760 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1760 0 0 {name=M64 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1730 0 1 {name=l261 sig_type=std_logic lab=x5}
C {lab_pin.sym} 620 1760 0 0 {name=l262 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 1790 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1760 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1760 0 0 {name=M65 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1730 0 1 {name=l265 sig_type=std_logic lab=x5}
C {lab_pin.sym} 940 1760 0 0 {name=l266 sig_type=std_logic lab=ng}
C {lab_pin.sym} 980 1790 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1760 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1760 0 0 {name=M66 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 1 {name=l269 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1260 1760 0 0 {name=l270 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1300 1790 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1760 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1760 0 0 {name=M67 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1730 0 1 {name=l273 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1580 1760 0 0 {name=l274 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 1790 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1760 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1760 0 0 {name=M68 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1730 0 1 {name=l277 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1900 1760 0 0 {name=l278 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1940 1790 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1760 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1760 0 0 {name=M69 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1730 0 1 {name=l281 sig_type=std_logic lab=x5}
C {lab_pin.sym} 2220 1760 0 0 {name=l282 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2260 1790 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1760 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=M70 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l285 sig_type=std_logic lab=x5}
C {lab_pin.sym} -20 1980 0 0 {name=l286 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 2010 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1980 0 0 {name=M71 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1950 0 1 {name=l289 sig_type=std_logic lab=x5}
C {lab_pin.sym} 300 1980 0 0 {name=l290 sig_type=std_logic lab=ng}
C {lab_pin.sym} 340 2010 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1980 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1980 0 0 {name=M72 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1950 0 1 {name=l293 sig_type=std_logic lab=x5}
C {lab_pin.sym} 620 1980 0 0 {name=l294 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 2010 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1980 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1980 0 0 {name=M73 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1950 0 1 {name=l297 sig_type=std_logic lab=x5}
C {lab_pin.sym} 940 1980 0 0 {name=l298 sig_type=std_logic lab=ng}
C {lab_pin.sym} 980 2010 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1980 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1980 0 0 {name=M74 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1950 0 1 {name=l301 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1260 1980 0 0 {name=l302 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1300 2010 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1980 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1980 0 0 {name=M75 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 1 {name=l305 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1580 1980 0 0 {name=l306 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 2010 0 1 {name=l307 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1620 1980 0 1 {name=l308 sig_type=std_logic lab=vss}
T {dummy switch, held on, so the dummy sees the same VDS} 1640 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1980 0 0 {name=M76 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1950 0 1 {name=l309 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1900 1980 0 0 {name=l310 sig_type=std_logic lab=dd0}
C {lab_pin.sym} 1940 2010 0 1 {name=l311 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1940 1980 0 1 {name=l312 sig_type=std_logic lab=vss}
T {switch to tp, 1.5 um per unit, m=1} 1960 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1980 0 0 {name=M77 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1950 0 1 {name=l313 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2220 1980 0 0 {name=l314 sig_type=std_logic lab=db0}
C {lab_pin.sym} 2260 2010 0 1 {name=l315 sig_type=std_logic lab=x0}
C {lab_pin.sym} 2260 1980 0 1 {name=l316 sig_type=std_logic lab=vss}
T {switch to tn, m=1} 2280 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0, minimum size for one switch gate and the second inverter} 40 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2170 0 1 {name=l317 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 2200 0 0 {name=l318 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 2230 0 1 {name=l319 sig_type=std_logic lab=db0}
C {lab_pin.sym} 20 2200 0 1 {name=l320 sig_type=std_logic lab=vbn}
T {inverters on vbn drive both switch gates to the same high level} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2200 0 0 {name=M79 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, minimum size} 360 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 2170 0 1 {name=l321 sig_type=std_logic lab=db0}
C {lab_pin.sym} 300 2200 0 0 {name=l322 sig_type=std_logic lab=d0}
C {lab_pin.sym} 340 2230 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2200 0 1 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2200 0 0 {name=M80 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0, minimum size} 680 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 2170 0 1 {name=l325 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 2200 0 0 {name=l326 sig_type=std_logic lab=db0}
C {lab_pin.sym} 660 2230 0 1 {name=l327 sig_type=std_logic lab=dd0}
C {lab_pin.sym} 660 2200 0 1 {name=l328 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=M81 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, minimum size} 1000 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 2170 0 1 {name=l329 sig_type=std_logic lab=dd0}
C {lab_pin.sym} 940 2200 0 0 {name=l330 sig_type=std_logic lab=db0}
C {lab_pin.sym} 980 2230 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2200 0 1 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2200 0 0 {name=M82 l=0.13u w=1.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 1 {name=l333 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1260 2200 0 0 {name=l334 sig_type=std_logic lab=dd1}
C {lab_pin.sym} 1300 2230 0 1 {name=l335 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1300 2200 0 1 {name=l336 sig_type=std_logic lab=vss}
T {switch to tp, 1.5 um per unit, m=2} 1320 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2200 0 0 {name=M83 l=0.13u w=1.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=l337 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1580 2200 0 0 {name=l338 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1620 2230 0 1 {name=l339 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1620 2200 0 1 {name=l340 sig_type=std_logic lab=vss}
T {switch to tn, m=2} 1640 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2200 0 0 {name=M84 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1, 2 x the bit 0 inverter for 2 x its switch gate, so that every bit switches in the same time} 1960 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 2170 0 1 {name=l341 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1900 2200 0 0 {name=l342 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1940 2230 0 1 {name=l343 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1940 2200 0 1 {name=l344 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2200 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, 2 x the bit 0 device, as its switches} 2280 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 2170 0 1 {name=l345 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2220 2200 0 0 {name=l346 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2260 2230 0 1 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 2200 0 1 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=M86 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1, 2 x the bit 0 device, as its switches} 40 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2390 0 1 {name=l349 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 2420 0 0 {name=l350 sig_type=std_logic lab=db1}
C {lab_pin.sym} 20 2450 0 1 {name=l351 sig_type=std_logic lab=dd1}
C {lab_pin.sym} 20 2420 0 1 {name=l352 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2420 0 0 {name=M87 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, 2 x the bit 0 device, as its switches} 360 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 2390 0 1 {name=l353 sig_type=std_logic lab=dd1}
C {lab_pin.sym} 300 2420 0 0 {name=l354 sig_type=std_logic lab=db1}
C {lab_pin.sym} 340 2450 0 1 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2420 0 1 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2420 0 0 {name=M88 l=0.13u w=1.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2390 0 1 {name=l357 sig_type=std_logic lab=tp}
C {lab_pin.sym} 620 2420 0 0 {name=l358 sig_type=std_logic lab=dd2}
C {lab_pin.sym} 660 2450 0 1 {name=l359 sig_type=std_logic lab=x2}
C {lab_pin.sym} 660 2420 0 1 {name=l360 sig_type=std_logic lab=vss}
T {switch to tp, 1.5 um per unit, m=4} 680 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2420 0 0 {name=M89 l=0.13u w=1.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2390 0 1 {name=l361 sig_type=std_logic lab=tn}
C {lab_pin.sym} 940 2420 0 0 {name=l362 sig_type=std_logic lab=db2}
C {lab_pin.sym} 980 2450 0 1 {name=l363 sig_type=std_logic lab=x2}
C {lab_pin.sym} 980 2420 0 1 {name=l364 sig_type=std_logic lab=vss}
T {switch to tn, m=4} 1000 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2420 0 0 {name=M90 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2, 4 x the bit 0 inverter for 4 x its switch gate, so that every bit switches in the same time} 1320 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 2390 0 1 {name=l365 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1260 2420 0 0 {name=l366 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1300 2450 0 1 {name=l367 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1300 2420 0 1 {name=l368 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2420 0 0 {name=M91 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, 4 x the bit 0 device, as its switches} 1640 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2390 0 1 {name=l369 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1580 2420 0 0 {name=l370 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1620 2450 0 1 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2420 0 1 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2420 0 0 {name=M92 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2, 4 x the bit 0 device, as its switches} 1960 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 2390 0 1 {name=l373 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1900 2420 0 0 {name=l374 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1940 2450 0 1 {name=l375 sig_type=std_logic lab=dd2}
C {lab_pin.sym} 1940 2420 0 1 {name=l376 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2420 0 0 {name=M93 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, 4 x the bit 0 device, as its switches} 2280 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 2390 0 1 {name=l377 sig_type=std_logic lab=dd2}
C {lab_pin.sym} 2220 2420 0 0 {name=l378 sig_type=std_logic lab=db2}
C {lab_pin.sym} 2260 2450 0 1 {name=l379 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 2420 0 1 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=M94 l=0.13u w=1.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l381 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 2640 0 0 {name=l382 sig_type=std_logic lab=dd3}
C {lab_pin.sym} 20 2670 0 1 {name=l383 sig_type=std_logic lab=x3}
C {lab_pin.sym} 20 2640 0 1 {name=l384 sig_type=std_logic lab=vss}
T {switch to tp, 1.5 um per unit, m=8} 40 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2640 0 0 {name=M95 l=0.13u w=1.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2610 0 1 {name=l385 sig_type=std_logic lab=tn}
C {lab_pin.sym} 300 2640 0 0 {name=l386 sig_type=std_logic lab=db3}
C {lab_pin.sym} 340 2670 0 1 {name=l387 sig_type=std_logic lab=x3}
C {lab_pin.sym} 340 2640 0 1 {name=l388 sig_type=std_logic lab=vss}
T {switch to tn, m=8} 360 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2640 0 0 {name=M96 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3, 8 x the bit 0 inverter for 8 x its switch gate, so that every bit switches in the same time} 680 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 2610 0 1 {name=l389 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 2640 0 0 {name=l390 sig_type=std_logic lab=d3}
C {lab_pin.sym} 660 2670 0 1 {name=l391 sig_type=std_logic lab=db3}
C {lab_pin.sym} 660 2640 0 1 {name=l392 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2640 0 0 {name=M97 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, 8 x the bit 0 device, as its switches} 1000 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 2610 0 1 {name=l393 sig_type=std_logic lab=db3}
C {lab_pin.sym} 940 2640 0 0 {name=l394 sig_type=std_logic lab=d3}
C {lab_pin.sym} 980 2670 0 1 {name=l395 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2640 0 1 {name=l396 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2640 0 0 {name=M98 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3, 8 x the bit 0 device, as its switches} 1320 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 2610 0 1 {name=l397 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1260 2640 0 0 {name=l398 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1300 2670 0 1 {name=l399 sig_type=std_logic lab=dd3}
C {lab_pin.sym} 1300 2640 0 1 {name=l400 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2640 0 0 {name=M99 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, 8 x the bit 0 device, as its switches} 1640 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2610 0 1 {name=l401 sig_type=std_logic lab=dd3}
C {lab_pin.sym} 1580 2640 0 0 {name=l402 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1620 2670 0 1 {name=l403 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2640 0 1 {name=l404 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2640 0 0 {name=M100 l=0.13u w=1.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2610 0 1 {name=l405 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1900 2640 0 0 {name=l406 sig_type=std_logic lab=dd4}
C {lab_pin.sym} 1940 2670 0 1 {name=l407 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1940 2640 0 1 {name=l408 sig_type=std_logic lab=vss}
T {switch to tp, 1.5 um per unit, m=16} 1960 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2640 0 0 {name=M101 l=0.13u w=1.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2610 0 1 {name=l409 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2220 2640 0 0 {name=l410 sig_type=std_logic lab=db4}
C {lab_pin.sym} 2260 2670 0 1 {name=l411 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2260 2640 0 1 {name=l412 sig_type=std_logic lab=vss}
T {switch to tn, m=16} 2280 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=M102 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 4, 16 x the bit 0 inverter for 16 x its switch gate, so that every bit switches in the same time} 40 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2830 0 1 {name=l413 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 2860 0 0 {name=l414 sig_type=std_logic lab=d4}
C {lab_pin.sym} 20 2890 0 1 {name=l415 sig_type=std_logic lab=db4}
C {lab_pin.sym} 20 2860 0 1 {name=l416 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2860 0 0 {name=M103 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4, 16 x the bit 0 device, as its switches} 360 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 2830 0 1 {name=l417 sig_type=std_logic lab=db4}
C {lab_pin.sym} 300 2860 0 0 {name=l418 sig_type=std_logic lab=d4}
C {lab_pin.sym} 340 2890 0 1 {name=l419 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2860 0 1 {name=l420 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2860 0 0 {name=M104 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 4, 16 x the bit 0 device, as its switches} 680 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 2830 0 1 {name=l421 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 2860 0 0 {name=l422 sig_type=std_logic lab=db4}
C {lab_pin.sym} 660 2890 0 1 {name=l423 sig_type=std_logic lab=dd4}
C {lab_pin.sym} 660 2860 0 1 {name=l424 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2860 0 0 {name=M105 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4, 16 x the bit 0 device, as its switches} 1000 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 2830 0 1 {name=l425 sig_type=std_logic lab=dd4}
C {lab_pin.sym} 940 2860 0 0 {name=l426 sig_type=std_logic lab=db4}
C {lab_pin.sym} 980 2890 0 1 {name=l427 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2860 0 1 {name=l428 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2860 0 0 {name=M106 l=0.13u w=1.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2830 0 1 {name=l429 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1260 2860 0 0 {name=l430 sig_type=std_logic lab=dd5}
C {lab_pin.sym} 1300 2890 0 1 {name=l431 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1300 2860 0 1 {name=l432 sig_type=std_logic lab=vss}
T {switch to tp, 1.5 um per unit, m=32} 1320 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2860 0 0 {name=M107 l=0.13u w=1.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 1 {name=l433 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1580 2860 0 0 {name=l434 sig_type=std_logic lab=db5}
C {lab_pin.sym} 1620 2890 0 1 {name=l435 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1620 2860 0 1 {name=l436 sig_type=std_logic lab=vss}
T {switch to tn, m=32} 1640 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2860 0 0 {name=M108 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 5, 32 x the bit 0 inverter for 32 x its switch gate, so that every bit switches in the same time} 1960 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 2830 0 1 {name=l437 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1900 2860 0 0 {name=l438 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1940 2890 0 1 {name=l439 sig_type=std_logic lab=db5}
C {lab_pin.sym} 1940 2860 0 1 {name=l440 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2860 0 0 {name=M109 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, 32 x the bit 0 device, as its switches} 2280 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 2830 0 1 {name=l441 sig_type=std_logic lab=db5}
C {lab_pin.sym} 2220 2860 0 0 {name=l442 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2260 2890 0 1 {name=l443 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 2860 0 1 {name=l444 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3080 0 0 {name=M110 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 5, 32 x the bit 0 device, as its switches} 40 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3050 0 1 {name=l445 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 3080 0 0 {name=l446 sig_type=std_logic lab=db5}
C {lab_pin.sym} 20 3110 0 1 {name=l447 sig_type=std_logic lab=dd5}
C {lab_pin.sym} 20 3080 0 1 {name=l448 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3080 0 0 {name=M111 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, 32 x the bit 0 device, as its switches} 360 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 3050 0 1 {name=l449 sig_type=std_logic lab=dd5}
C {lab_pin.sym} 300 3080 0 0 {name=l450 sig_type=std_logic lab=db5}
C {lab_pin.sym} 340 3110 0 1 {name=l451 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 3080 0 1 {name=l452 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=M112 l=2u w=32u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l453 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 3300 0 0 {name=l454 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 3330 0 1 {name=l455 sig_type=std_logic lab=rd}
C {lab_pin.sym} 20 3300 0 1 {name=l456 sig_type=std_logic lab=vcc}
T {PTAT share from the bias core, m=4, so the step grows with the offset from 0 to 100 C} 40 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 3300 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 3270 0 1 {name=l457 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 3330 0 1 {name=l458 sig_type=std_logic lab=vcc}
T {vbp decoupling to vcc, 150 fF} 360 3240 0 0 0.2 0.2 {}
