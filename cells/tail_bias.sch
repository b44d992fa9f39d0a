v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vbn}
C {opin.sym} -600 -360 0 0 {name=p2 lab=vbt}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=vcc}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vss}
T {gate bias of the demux tree's sg13_lv tail sinks, one tail unit copied from vbn} -200 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=qc}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=qe}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail replica at vbn} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R1 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=qe}
C {lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=vss}
T {tail unit, 400 ohm, 0.5 mA} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R2 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 30 0 1 {name=l8 sig_type=std_logic lab=qc}
T {keeps Q1 under 1.6 V VCE at ff_cold} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M1 l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 30 0 1 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 0 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {mirror diode} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M2 l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 0 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 30 0 1 {name=l15 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1300 0 0 1 {name=l16 sig_type=std_logic lab=vcc}
T {mirror} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R3 w=1e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1600 30 0 1 {name=l18 sig_type=std_logic lab=vbt}
T {2 kohm, drops M2's drain into the 1.32 V limit} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M3 l=0.5u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l19 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1900 0 0 0 {name=l20 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1940 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {sink diode, one tail unit, 7.5 um fingers as every sink of the tree} 1960 -60 0 0 0.2 0.2 {}
