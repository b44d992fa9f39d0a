v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=padp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=padn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=ctap}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {The pads are drawn in the layout; their capacitance comes from its extraction.} -400 700 0 0 0.3 0.3 {}
T {ctap sits slightly above vcc/2 so that vcc - ctap, the mute switch gate drive,
stays under 1.32 V at ff_cold (1.29 V) while ctap stays within 1.15 to 1.35 V.} -400 900 0 0 0.3 0.3 {}
C {sg13g2_pr/diodevdd_2kv.sym} 200 0 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
T {kit 2 kV clamp, about 25 fF at 1.2 V reverse} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=padp}
C {lab_pin.sym} 170 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 200 200 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
T {kit 2 kV clamp, about 25 fF at 1.2 V reverse} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 200 0 0 {name=l8 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 200 170 0 0 {name=l9 sig_type=std_logic lab=padp}
C {lab_pin.sym} 200 230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=5e-6 l=0.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 ohm termination} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l11 sig_type=std_logic lab=padp}
C {lab_pin.sym} 400 30 0 0 {name=l12 sig_type=std_logic lab=ctap}
C {sg13g2_pr/diodevdd_2kv.sym} 800 0 0 0 {name=D3 model=diodevdd_2kv m=1 spiceprefix=X}
T {kit 2 kV clamp, about 25 fF at 1.2 V reverse} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 800 30 0 0 {name=l18 sig_type=std_logic lab=padn}
C {lab_pin.sym} 770 0 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 800 200 0 0 {name=D4 model=diodevss_2kv m=1 spiceprefix=X}
T {kit 2 kV clamp, about 25 fF at 1.2 V reverse} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 200 0 0 {name=l20 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 800 170 0 0 {name=l21 sig_type=std_logic lab=padn}
C {lab_pin.sym} 800 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=5e-6 l=0.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 ohm termination} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l23 sig_type=std_logic lab=padn}
C {lab_pin.sym} 1000 30 0 0 {name=l24 sig_type=std_logic lab=ctap}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R3 w=1e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4.08 k; with R4 0.3 mA, ctap at 0.51 vcc} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 470 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 530 0 0 {name=l26 sig_type=std_logic lab=ctap}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=R4 w=1e-6 l=16.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4.25 k} 240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 470 0 0 {name=l27 sig_type=std_logic lab=ctap}
C {lab_pin.sym} 200 530 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C5 model=cap_cmim w=25e-6 l=25e-6 m=2 spiceprefix=X}
T {1.9 pF, 10 ohm at 8 GHz for common mode} 440 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 470 0 0 {name=l29 sig_type=std_logic lab=ctap}
C {lab_pin.sym} 400 530 0 0 {name=l30 sig_type=std_logic lab=vss}
