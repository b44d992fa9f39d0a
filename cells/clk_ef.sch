v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -140 0 0 {name=p2 lab=inn}
C {opin.sym} 900 -200 0 0 {name=p3 lab=outp}
C {opin.sym} 900 -140 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 100 0 0 {name=p5 lab=vbn}
C {iopin.sym} -600 160 0 0 {name=p6 lab=vcc}
C {iopin.sym} -600 220 0 0 {name=p7 lab=vss}
T {clock followers, 3 mA per side} -200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 1 {name=l8 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 -200 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -170 0 1 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -200 0 1 {name=l11 sig_type=std_logic lab=vss}
T {follower, Nx=1 at 3 mA near its peak fT, one VBE down to EF level} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 1 {name=l12 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 380 -200 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -170 0 1 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 -200 0 1 {name=l15 sig_type=std_logic lab=vss}
T {follower, Nx=1 at 3 mA near its peak fT, one VBE down to EF level} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 -30 0 1 {name=l16 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l18 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {sink 3 mA, six tail units in one device, sets the falling slew into the latch clocks} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=R1 w=6e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 70 0 1 {name=l20 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 130 0 1 {name=l21 sig_type=std_logic lab=vss}
T {67 ohm, six tail units} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 420 -30 0 1 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l24 sig_type=std_logic lab=e2}
C {lab_pin.sym} 420 0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {sink 3 mA, six tail units in one device, sets the falling slew into the latch clocks} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 100 0 0 {name=R2 w=6e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 70 0 1 {name=l26 sig_type=std_logic lab=e2}
C {lab_pin.sym} 420 130 0 1 {name=l27 sig_type=std_logic lab=vss}
T {67 ohm, six tail units} 460 50 0 0 0.2 0.2 {}
