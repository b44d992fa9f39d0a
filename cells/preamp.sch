v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=ctap}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=mute}
C {opin.sym} 200 -240 0 0 {name=p5 lab=outp}
C {opin.sym} 200 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vbn}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {pair, 4 per side for R6 mismatch, 0.36 mA each} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ka}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ea}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l5 sig_type=std_logic lab=kb}
C {lab_pin.sym} 980 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 30 0 1 {name=l7 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1020 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=ka}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l11 sig_type=std_logic lab=ea}
C {lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=ka}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l19 sig_type=std_logic lab=ea}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1420 30 0 1 {name=l23 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1420 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=ka}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 30 0 1 {name=l27 sig_type=std_logic lab=ea}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l29 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1580 0 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1620 30 0 1 {name=l31 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1620 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
T {cascode 1.5 mA, keeps the pair VCE near 0.55 V
and its own under 1.6 V} 40 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 1 {name=l33 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 -300 0 0 {name=l34 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 20 -270 0 1 {name=l35 sig_type=std_logic lab=ka}
C {lab_pin.sym} 20 -300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -330 0 1 {name=l37 sig_type=std_logic lab=cp}
C {lab_pin.sym} 980 -300 0 0 {name=l38 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1020 -270 0 1 {name=l39 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1020 -300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R1 w=3e-6 l=0.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {80 ohm load, gain 2 with R3, 0.12 V drop} 40 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -630 0 0 {name=l41 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 -570 0 0 {name=l42 sig_type=std_logic lab=cn}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=R2 w=3e-6 l=0.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -630 0 0 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 200 -570 0 0 {name=l44 sig_type=std_logic lab=cp}
C {sg13g2_pr/rppd.sym} 400 -600 0 0 {name=R3 w=10e-6 l=0.695e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {25 ohm degeneration, 0.3 dB compression at 100 mVppd} 440 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -630 0 0 {name=l45 sig_type=std_logic lab=ea}
C {lab_pin.sym} 400 -570 0 0 {name=l46 sig_type=std_logic lab=eb}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R4 w=2e-6 l=2.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {rppd tail 300 ohm, 1.5 mA. The pair emitters sit at
0.35 V at ss_cold, too low for a tail unit} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l47 sig_type=std_logic lab=ea}
C {lab_pin.sym} 0 330 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R5 w=2e-6 l=2.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l49 sig_type=std_logic lab=eb}
C {lab_pin.sym} 200 330 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
T {follower 1.5 mA, drives la_stage 30 fF; Nx=2 for a lower VBE} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1980 0 0 0 {name=l52 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2020 30 0 1 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2020 0 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2220 -30 0 1 {name=l55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2180 0 0 0 {name=l56 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2220 30 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2220 0 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
T {3 tail units, 1.5 mA} 2040 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 1 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 300 0 0 {name=l60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 330 0 1 {name=l61 sig_type=std_logic lab=tep0}
C {lab_pin.sym} 2020 300 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=R6 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {tail unit 400 ohm} 2040 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 470 0 0 {name=l63 sig_type=std_logic lab=tep0}
C {lab_pin.sym} 2000 530 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 300 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 270 0 1 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 300 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2220 330 0 1 {name=l67 sig_type=std_logic lab=tep1}
C {lab_pin.sym} 2220 300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2200 500 0 0 {name=R7 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 470 0 0 {name=l69 sig_type=std_logic lab=tep1}
C {lab_pin.sym} 2200 530 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 300 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 270 0 1 {name=l71 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2380 300 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 330 0 1 {name=l73 sig_type=std_logic lab=tep2}
C {lab_pin.sym} 2420 300 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 500 0 0 {name=R8 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 470 0 0 {name=l75 sig_type=std_logic lab=tep2}
C {lab_pin.sym} 2400 530 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 300 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
T {3 tail units, 1.5 mA} 2640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 270 0 1 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2580 300 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2620 330 0 1 {name=l79 sig_type=std_logic lab=ten0}
C {lab_pin.sym} 2620 300 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2600 500 0 0 {name=R9 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {tail unit 400 ohm} 2640 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 470 0 0 {name=l81 sig_type=std_logic lab=ten0}
C {lab_pin.sym} 2600 530 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 300 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 270 0 1 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2780 300 0 0 {name=l84 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 330 0 1 {name=l85 sig_type=std_logic lab=ten1}
C {lab_pin.sym} 2820 300 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2800 500 0 0 {name=R10 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 470 0 0 {name=l87 sig_type=std_logic lab=ten1}
C {lab_pin.sym} 2800 530 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 300 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 270 0 1 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2980 300 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3020 330 0 1 {name=l91 sig_type=std_logic lab=ten2}
C {lab_pin.sym} 3020 300 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3000 500 0 0 {name=R11 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 470 0 0 {name=l93 sig_type=std_logic lab=ten2}
C {lab_pin.sym} 3000 530 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1600 -600 0 0 {name=R15 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3 k, with R16 0.2 mA, cascode at 0.76 vcc} 1640 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -630 0 0 {name=l103 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 -570 0 0 {name=l104 sig_type=std_logic lab=cascode}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=R16 w=1e-6 l=36.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {9.5 k} 1840 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -630 0 0 {name=l105 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1800 -570 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 -600 0 0 {name=C5 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {0.94 pF, cascode bases at AC ground} 2040 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -630 0 0 {name=l107 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 2000 -570 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M1 l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mute switch, 20 ohm at vgs = vcc - ctap.
Body on ctap, an isolated p-well on nBuLay
in layout, so no pair exceeds 1.32 V} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l109 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 1000 0 0 {name=l110 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 1030 0 1 {name=l111 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 1000 0 1 {name=l112 sig_type=std_logic lab=ctap}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls the gate to vcc when muted} 840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1030 0 1 {name=l113 sig_type=std_logic lab=gate}
C {lab_pin.sym} 780 1000 0 0 {name=l114 sig_type=std_logic lab=shift}
C {lab_pin.sym} 820 970 0 1 {name=l115 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 1000 0 1 {name=l116 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the gate at ctap, isolated p-well on ctap.
Weak so that M2 wins near its threshold} 840 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1270 0 1 {name=l117 sig_type=std_logic lab=gate}
C {lab_pin.sym} 780 1300 0 0 {name=l118 sig_type=std_logic lab=shift}
C {lab_pin.sym} 820 1330 0 1 {name=l119 sig_type=std_logic lab=ctap}
C {lab_pin.sym} 820 1300 0 1 {name=l120 sig_type=std_logic lab=ctap}
C {sg13g2_pr/npn13G2.sym} 1600 1000 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
T {level shift, 0.5 mA when muted. Base at 0.76 vcc
splits the supply between it (VCE under 1.6 V)
and M4 (every pair under 1.32 V)} 1640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 970 0 1 {name=l121 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1580 1000 0 0 {name=l122 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1620 1030 0 1 {name=l123 sig_type=std_logic lab=le}
C {lab_pin.sym} 1620 1000 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1600 0 0 {name=R12 w=1e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 k, a drop equal to the emitter voltage
brings shift near ctap} 1640 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1570 0 0 {name=l125 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 1630 0 0 {name=l126 sig_type=std_logic lab=shift}
C {sg13g2_pr/rppd.sym} 1600 1900 0 0 {name=R13 w=1e-6 l=6.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.8 k, plus M4 on resistance equals R12} 1640 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1870 0 0 {name=l127 sig_type=std_logic lab=le}
C {lab_pin.sym} 1600 1930 0 0 {name=l128 sig_type=std_logic lab=ld}
C {sg13g2_pr/rppd.sym} 1600 2200 0 0 {name=R14 w=1e-6 l=77.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 k bleed holds M4 drain near 1 V when off} 1640 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 2170 0 0 {name=l129 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1600 2230 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mute input, 4u for about 200 ohm on} 2440 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 970 0 1 {name=l131 sig_type=std_logic lab=ld}
C {lab_pin.sym} 2380 1000 0 0 {name=l132 sig_type=std_logic lab=mute}
C {lab_pin.sym} 2420 1030 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1000 0 1 {name=l134 sig_type=std_logic lab=vss}
