v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=vbn}
C {opin.sym} -600 -440 0 0 {name=p4 lab=vbp}
C {iopin.sym} -800 -360 0 0 {name=p2 lab=vcc}
C {iopin.sym} -800 -320 0 0 {name=p3 lab=vss}
T {tail bias for the lane} -800 -500 0 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {PTAT core, 1 unit} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=c2}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=e2}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {PTAT core, 8 separate units, VT ln 8 across R1} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=c2}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=e2}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=c2}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=e2}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1920 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 1940 30 0 1 {name=l27 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1940 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2240 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} 2260 30 0 1 {name=l31 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2260 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 190 0 1 {name=l33 sig_type=std_logic lab=c2}
C {lab_pin.sym} -20 220 0 0 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 250 0 1 {name=l35 sig_type=std_logic lab=e2}
C {lab_pin.sym} 20 220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=R1 w=1e-6 l=8.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 190 0 1 {name=l37 sig_type=std_logic lab=e2}
C {lab_pin.sym} 320 250 0 1 {name=l38 sig_type=std_logic lab=vss}
T {2.1 kohm, 25 uA} 360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 220 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 190 0 1 {name=l39 sig_type=std_logic lab=c10}
C {lab_pin.sym} 620 220 0 0 {name=l40 sig_type=std_logic lab=c1}
C {lab_pin.sym} 660 250 0 1 {name=l41 sig_type=std_logic lab=a}
C {lab_pin.sym} 660 220 0 1 {name=l42 sig_type=std_logic lab=vss}
T {base helper, keeps c1 high for M1} 680 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 220 0 0 {name=R2 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 190 0 1 {name=l43 sig_type=std_logic lab=a}
C {lab_pin.sym} 960 250 0 1 {name=l44 sig_type=std_logic lab=vss}
T {helper pull-down, 20 uA} 1000 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 220 0 0 {name=M1 l=2u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l45 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 220 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 250 0 1 {name=l47 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1300 220 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {PTAT mirror, 32/2 for low VDS and lambda} 1320 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=M2 l=2u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l49 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1580 220 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 250 0 1 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 220 0 1 {name=l52 sig_type=std_logic lab=vcc}
T {PTAT mirror diode} 1640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 220 0 0 {name=R3 w=0.5e-6 l=500e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 190 0 1 {name=l53 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1920 250 0 1 {name=l54 sig_type=std_logic lab=c1}
T {start-up, 4 uA, long because its current enters the PTAT ratio} 1960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 220 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 190 0 1 {name=l55 sig_type=std_logic lab=y}
C {lab_pin.sym} 2220 220 0 0 {name=l56 sig_type=std_logic lab=x}
C {lab_pin.sym} 2260 250 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 220 0 1 {name=l58 sig_type=std_logic lab=vss}
T {VBE/R core} 2280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 410 0 1 {name=l59 sig_type=std_logic lab=ng2}
C {lab_pin.sym} -20 440 0 0 {name=l60 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 470 0 1 {name=l61 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 440 0 1 {name=l62 sig_type=std_logic lab=vss}
T {VBE/R core feedback} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 440 0 0 {name=R4 w=0.5e-6 l=62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 410 0 1 {name=l63 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 470 0 1 {name=l64 sig_type=std_logic lab=vss}
T {32 kohm, VBE / R near 24 uA} 360 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=M3 l=2u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l65 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 440 0 0 {name=l66 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 660 470 0 1 {name=l67 sig_type=std_logic lab=y}
C {lab_pin.sym} 660 440 0 1 {name=l68 sig_type=std_logic lab=vcc}
T {VBE/R mirror} 680 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 440 0 0 {name=M4 l=2u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 940 440 0 0 {name=l70 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 980 470 0 1 {name=l71 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 980 440 0 1 {name=l72 sig_type=std_logic lab=vcc}
T {VBE/R mirror diode} 1000 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 440 0 0 {name=R5 w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 410 0 1 {name=l73 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 470 0 1 {name=l74 sig_type=std_logic lab=y}
T {start-up, 10 uA, moves VBE by under 10 mV} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 440 0 0 {name=M5 l=2u w=32u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l75 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1580 440 0 0 {name=l76 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 470 0 1 {name=l77 sig_type=std_logic lab=r}
C {lab_pin.sym} 1620 440 0 1 {name=l78 sig_type=std_logic lab=vcc}
T {PTAT share, m=6} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 440 0 0 {name=M6 l=2u w=32u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 410 0 1 {name=l79 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1900 440 0 0 {name=l80 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 1940 470 0 1 {name=l81 sig_type=std_logic lab=r}
C {lab_pin.sym} 1940 440 0 1 {name=l82 sig_type=std_logic lab=vcc}
T {VBE/R share, m=14, sets 0.5 mA flat over 0 to 100 C} 1960 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 440 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 410 0 1 {name=l83 sig_type=std_logic lab=c13}
C {lab_pin.sym} 2220 440 0 0 {name=l84 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2260 470 0 1 {name=l85 sig_type=std_logic lab=er}
C {lab_pin.sym} 2260 440 0 1 {name=l86 sig_type=std_logic lab=vss}
T {tail-unit replica, 0.5 mA} 2280 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R6 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 1 {name=l87 sig_type=std_logic lab=er}
C {lab_pin.sym} 0 690 0 1 {name=l88 sig_type=std_logic lab=vss}
T {tail unit, 400 ohm} 40 600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 660 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 630 0 1 {name=l89 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 660 0 0 {name=l90 sig_type=std_logic lab=r}
C {lab_pin.sym} 340 690 0 1 {name=l91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 660 0 1 {name=l92 sig_type=std_logic lab=vss}
T {vbn follower, base current of about 120 tail units} 360 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 660 0 0 {name=R7 w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 630 0 1 {name=l93 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 690 0 1 {name=l94 sig_type=std_logic lab=vss}
T {follower pull-down, 0.25 mA} 680 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 660 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 630 0 1 {name=l95 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 690 0 1 {name=l96 sig_type=std_logic lab=vss}
T {vbn decoupling, 2.4 pF} 1000 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=R8 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 1 {name=l200 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2600 30 0 1 {name=l201 sig_type=std_logic lab=c2}
T {20 kohm: 0.5 V off the eight units' VCE, 1.5 V at ff_cold like Q1's, under vce_max} 2640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 220 0 0 {name=R10 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 190 0 1 {name=l202 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2600 250 0 1 {name=l203 sig_type=std_logic lab=c10}
T {20 kohm: Q10 at 1.45 V VCE at ff_cold instead of 1.84} 2640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 440 0 0 {name=R9 w=1e-6 l=3.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 410 0 1 {name=l204 sig_type=std_logic lab=r}
C {lab_pin.sym} 2600 470 0 1 {name=l205 sig_type=std_logic lab=c13}
T {1 kohm: replica VCE 1.2 V, nearer the lane's tails and under vce_max} 2640 380 0 0 0.2 0.2 {}
