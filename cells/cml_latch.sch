v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=dp}
C {ipin.sym} -600 -140 0 0 {name=p2 lab=dn}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=ckp}
C {ipin.sym} -600 -20 0 0 {name=p4 lab=ckn}
C {opin.sym} 900 -200 0 0 {name=p5 lab=qp}
C {opin.sym} 900 -140 0 0 {name=p6 lab=qn}
C {ipin.sym} -600 100 0 0 {name=p7 lab=vbt}
C {iopin.sym} -600 160 0 0 {name=p8 lab=vcc}
C {iopin.sym} -600 220 0 0 {name=p9 lab=vss}
T {HBT CML latch on an sg13_lv tail, 0.5 mA, transparent with ckp high. Rates are scaled by parallel cells.} -200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=1e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l10 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 -370 0 1 {name=l11 sig_type=std_logic lab=qn}
T {600 ohm at 0.5 mA for 0.3 V swing, w 1 um for current density} 40 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=R2 w=1e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 1 {name=l12 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 -370 0 1 {name=l13 sig_type=std_logic lab=qp}
T {600 ohm at 0.5 mA for 0.3 V swing, w 1 um for current density} 340 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 1 {name=l14 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 -200 0 0 {name=l15 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 -170 0 1 {name=l16 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 -200 0 1 {name=l17 sig_type=std_logic lab=vss}
T {data pair, Nx=1 at 0.5 mA} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 1 {name=l18 sig_type=std_logic lab=qp}
C {lab_pin.sym} 180 -200 0 0 {name=l19 sig_type=std_logic lab=dn}
C {lab_pin.sym} 220 -170 0 1 {name=l20 sig_type=std_logic lab=nd}
C {lab_pin.sym} 220 -200 0 1 {name=l21 sig_type=std_logic lab=vss}
T {data pair, Nx=1 at 0.5 mA} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 1 {name=l22 sig_type=std_logic lab=qn}
C {lab_pin.sym} 380 -200 0 0 {name=l23 sig_type=std_logic lab=qp}
C {lab_pin.sym} 420 -170 0 1 {name=l24 sig_type=std_logic lab=nr}
C {lab_pin.sym} 420 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
T {regeneration pair, loop gain 5.8} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 1 {name=l26 sig_type=std_logic lab=qp}
C {lab_pin.sym} 580 -200 0 0 {name=l27 sig_type=std_logic lab=qn}
C {lab_pin.sym} 620 -170 0 1 {name=l28 sig_type=std_logic lab=nr}
C {lab_pin.sym} 620 -200 0 1 {name=l29 sig_type=std_logic lab=vss}
T {regeneration pair, loop gain 5.8} 640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -30 0 1 {name=l30 sig_type=std_logic lab=nd}
C {lab_pin.sym} 80 0 0 0 {name=l31 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 120 30 0 1 {name=l32 sig_type=std_logic lab=nt}
C {lab_pin.sym} 120 0 0 1 {name=l33 sig_type=std_logic lab=vss}
T {clock pair, Nx=1 at 0.5 mA, EF-level base} 140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -30 0 1 {name=l34 sig_type=std_logic lab=nr}
C {lab_pin.sym} 480 0 0 0 {name=l35 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 520 30 0 1 {name=l36 sig_type=std_logic lab=nt}
C {lab_pin.sym} 520 0 0 1 {name=l37 sig_type=std_logic lab=vss}
T {clock pair, Nx=1 at 0.5 mA, EF-level base} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M1 l=0.5u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l38 sig_type=std_logic lab=nt}
C {lab_pin.sym} 280 200 0 0 {name=l39 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 320 230 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l41 sig_type=std_logic lab=vss}
T {tail sink 0.5 mA, one unit of tail_bias: an npn tail saturates under an EF-level clock pair, this holds its current down to 0.3 V of drain. 30 um for a lower vdss, since at ss with bcs rppd and 0 C the 20 um unit needed 0.25 V} 340 150 0 0 0.2 0.2 {}
