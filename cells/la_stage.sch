v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {iopin.sym} -800 -240 0 0 {name=p5 lab=ep}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=en}
C {ipin.sym} -800 -160 0 0 {name=p7 lab=vbn}
C {iopin.sym} -800 -120 0 0 {name=p8 lab=vcc}
C {iopin.sym} -800 -80 0 0 {name=p9 lab=vss}
T {limiting stage with split tail} -800 -500 0 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ep}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {pair, 4 x Nx=1 per side against per-instance mismatch, 0.4 to 0.6 mA each} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=cn}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=ep}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=ep}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=cn}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=ep}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {pair, inn side, as Q1 to Q4} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1920 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1940 30 0 1 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} 1940 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2240 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2260 30 0 1 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 2260 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R1 w=4e-6 l=1.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 1 {name=l33 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 250 0 1 {name=l34 sig_type=std_logic lab=cn}
T {load 110 ohm, 4 um wide for 4.5 mA on one side} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=R2 w=4e-6 l=1.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 190 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 320 250 0 1 {name=l36 sig_type=std_logic lab=cp}
T {load, as R1} 360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 220 0 0 {name=R3 w=4e-6 l=1.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 190 0 1 {name=l37 sig_type=std_logic lab=ep}
C {lab_pin.sym} 640 250 0 1 {name=l38 sig_type=std_logic lab=en}
T {R_E 92 ohm, DAC reach I_dac x R_E / 2 at this input, bypassed when ep is tied to en} 680 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 440 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 410 0 1 {name=l75 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2220 440 0 0 {name=l76 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2260 470 0 1 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2260 440 0 1 {name=l78 sig_type=std_logic lab=vss}
T {follower, 2 x Nx=1 per side against mismatch, 1 mA} 2280 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 660 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 630 0 1 {name=l79 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 660 0 0 {name=l80 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 690 0 1 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 660 0 1 {name=l82 sig_type=std_logic lab=vss}
T {follower, as Q15} 40 600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 660 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 630 0 1 {name=l83 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 660 0 0 {name=l84 sig_type=std_logic lab=cp}
C {lab_pin.sym} 340 690 0 1 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 340 660 0 1 {name=l86 sig_type=std_logic lab=vss}
T {follower, as Q15} 360 600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 660 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 630 0 1 {name=l87 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 660 0 0 {name=l88 sig_type=std_logic lab=cn}
C {lab_pin.sym} 660 690 0 1 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 660 0 1 {name=l90 sig_type=std_logic lab=vss}
T {follower, as Q15} 680 600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 660 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 630 0 1 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 660 0 0 {name=l92 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 690 0 1 {name=l93 sig_type=std_logic lab=fp1}
C {lab_pin.sym} 980 660 0 1 {name=l94 sig_type=std_logic lab=vss}
T {follower tail, 2 units} 1000 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 660 0 0 {name=R10 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 630 0 1 {name=l95 sig_type=std_logic lab=fp1}
C {lab_pin.sym} 1280 690 0 1 {name=l96 sig_type=std_logic lab=vss}
T {tail unit, 400 ohm} 1320 600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 660 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 630 0 1 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 660 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 690 0 1 {name=l99 sig_type=std_logic lab=fp2}
C {lab_pin.sym} 1620 660 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1920 660 0 0 {name=R11 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 630 0 1 {name=l101 sig_type=std_logic lab=fp2}
C {lab_pin.sym} 1920 690 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2240 660 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 630 0 1 {name=l103 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2220 660 0 0 {name=l104 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2260 690 0 1 {name=l105 sig_type=std_logic lab=fn1}
C {lab_pin.sym} 2260 660 0 1 {name=l106 sig_type=std_logic lab=vss}
T {follower tail, 2 units} 2280 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R12 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 1 {name=l107 sig_type=std_logic lab=fn1}
C {lab_pin.sym} 0 910 0 1 {name=l108 sig_type=std_logic lab=vss}
T {tail unit, 400 ohm} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 880 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 850 0 1 {name=l109 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 880 0 0 {name=l110 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 910 0 1 {name=l111 sig_type=std_logic lab=fn2}
C {lab_pin.sym} 340 880 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 640 880 0 0 {name=R13 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 850 0 1 {name=l113 sig_type=std_logic lab=fn2}
C {lab_pin.sym} 640 910 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M1 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l200 sig_type=std_logic lab=ep}
C {lab_pin.sym} -20 1100 0 0 {name=l201 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 20 1130 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l203 sig_type=std_logic lab=vss}
T {tail half, 3 units of 0.5 mA, sg13_lv so that 0.3 V of drain is enough at ss_cold} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1100 0 0 {name=M2 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l204 sig_type=std_logic lab=ep}
C {lab_pin.sym} 300 1100 0 0 {name=l205 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 340 1130 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1100 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1100 0 0 {name=M3 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l208 sig_type=std_logic lab=ep}
C {lab_pin.sym} 620 1100 0 0 {name=l209 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 660 1130 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1100 0 1 {name=l211 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1100 0 0 {name=M4 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l212 sig_type=std_logic lab=en}
C {lab_pin.sym} 940 1100 0 0 {name=l213 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 980 1130 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1100 0 1 {name=l215 sig_type=std_logic lab=vss}
T {tail half, 3 units} 1000 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1100 0 0 {name=M5 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l216 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 1100 0 0 {name=l217 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1300 1130 0 1 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1100 0 1 {name=l219 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=M6 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l220 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 1100 0 0 {name=l221 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1620 1130 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1100 0 1 {name=l223 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1320 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1290 0 1 {name=l224 sig_type=std_logic lab=qc}
C {lab_pin.sym} -20 1320 0 0 {name=l225 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1350 0 1 {name=l226 sig_type=std_logic lab=qe}
C {lab_pin.sym} 20 1320 0 1 {name=l227 sig_type=std_logic lab=vss}
T {tail replica at vbn, half a unit} 40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1320 0 0 {name=R14 w=1e-6 l=2.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1290 0 1 {name=l228 sig_type=std_logic lab=qe}
C {lab_pin.sym} 320 1350 0 1 {name=l229 sig_type=std_logic lab=vss}
T {800 ohm, 0.27 mA} 360 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1320 0 0 {name=R15 w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1290 0 1 {name=l230 sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 1350 0 1 {name=l231 sig_type=std_logic lab=qc}
T {keeps Q23 under 1.6 V VCE at ff_cold} 680 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1320 0 0 {name=M7 l=1u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 1 {name=l232 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 940 1320 0 0 {name=l233 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 1350 0 1 {name=l234 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 1320 0 1 {name=l235 sig_type=std_logic lab=vcc}
T {replica mirror diode, VSG near 0.8 V} 1000 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1320 0 0 {name=M8 l=1u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 1 {name=l236 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 1320 0 0 {name=l237 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 1350 0 1 {name=l238 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1300 1320 0 1 {name=l239 sig_type=std_logic lab=vcc}
T {replica mirror} 1320 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1320 0 0 {name=R16 w=1e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1290 0 1 {name=l240 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1600 1350 0 1 {name=l241 sig_type=std_logic lab=vbt}
T {drops M8 drain into the 1.32 V limit} 1640 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1320 0 0 {name=M9 l=2u w=46u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1290 0 1 {name=l242 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1900 1320 0 0 {name=l243 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1940 1350 0 1 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1320 0 1 {name=l245 sig_type=std_logic lab=vss}
T {sink diode, 46/80 of a unit because the tails run at a higher VDS} 1960 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1320 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1290 0 1 {name=l246 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2240 1350 0 1 {name=l247 sig_type=std_logic lab=vss}
T {vbt decoupling, 150 fF} 2280 1260 0 0 0.2 0.2 {}
