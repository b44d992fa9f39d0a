v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {opin.sym} -400 40 0 0 {name=p2 lab=ckt}
C {opin.sym} -400 80 0 0 {name=p3 lab=ld}
C {opin.sym} -400 120 0 0 {name=p4 lab=wclk}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {ck2g buffer tree, five inverting stages} -400 -200 0 0 0.2 0.2 {}
T {the shift edges come one tree delay after the data edge, 200 to 300 ps over corners} -400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tr1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {x1, light load on the converter} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=tr1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=tr2}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=tr1}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {x2} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=tr2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=tr1}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNT3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=tr3}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=tr2}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {x5} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPT3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 sig_type=std_logic lab=tr3}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=tr2}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNT4 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 sig_type=std_logic lab=tr4}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=tr3}
C {lab_pin.sym} 2420 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {x14} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPT4 l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l29 sig_type=std_logic lab=tr4}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=tr3}
C {lab_pin.sym} 2820 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MNT5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l33 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 3180 0 0 0 {name=l34 sig_type=std_logic lab=tr4}
C {lab_pin.sym} 3220 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {x32, 64 flop clocks and wire, about 300 fF} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPT5 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l37 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 3580 0 0 0 {name=l38 sig_type=std_logic lab=tr4}
C {lab_pin.sym} 3620 -30 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {ripple divide-by-8, retimed on the rising ck edge} -400 160 0 0 0.2 0.2 {}
T {flop devices 0.3/0.6u in inverters and clock buffers, 0.3u in gates and keepers, 0.5/1u at the output for the next D and its wire} -400 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNF0C1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 sig_type=std_logic lab=f0_ckb}
C {lab_pin.sym} -20 200 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {clocked by ck ahead of the tree, so ld lands between shift edges} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPF0C1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l45 sig_type=std_logic lab=f0_ckb}
C {lab_pin.sym} 380 200 0 0 {name=l46 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 170 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNF0C2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l49 sig_type=std_logic lab=f0_ckp}
C {lab_pin.sym} 780 200 0 0 {name=l50 sig_type=std_logic lab=f0_ckb}
C {lab_pin.sym} 820 230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPF0C2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l53 sig_type=std_logic lab=f0_ckp}
C {lab_pin.sym} 1180 200 0 0 {name=l54 sig_type=std_logic lab=f0_ckb}
C {lab_pin.sym} 1220 170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNF0T1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l57 sig_type=std_logic lab=f0_m}
C {lab_pin.sym} 1580 200 0 0 {name=l58 sig_type=std_logic lab=f0_ckb}
C {lab_pin.sym} 1620 230 0 1 {name=l59 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 1620 200 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPF0T1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l61 sig_type=std_logic lab=f0_m}
C {lab_pin.sym} 1980 200 0 0 {name=l62 sig_type=std_logic lab=f0_ckp}
C {lab_pin.sym} 2020 170 0 1 {name=l63 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 2020 200 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNF0I1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l65 sig_type=std_logic lab=f0_mb}
C {lab_pin.sym} 2380 200 0 0 {name=l66 sig_type=std_logic lab=f0_m}
C {lab_pin.sym} 2420 230 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MPF0I1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l69 sig_type=std_logic lab=f0_mb}
C {lab_pin.sym} 2780 200 0 0 {name=l70 sig_type=std_logic lab=f0_m}
C {lab_pin.sym} 2820 170 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 200 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MPF0K1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 1 {name=l73 sig_type=std_logic lab=f0_k1p}
C {lab_pin.sym} 3180 200 0 0 {name=l74 sig_type=std_logic lab=f0_mb}
C {lab_pin.sym} 3220 170 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 200 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=MPF0K1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 230 0 1 {name=l77 sig_type=std_logic lab=f0_m}
C {lab_pin.sym} 3580 200 0 0 {name=l78 sig_type=std_logic lab=f0_ckb}
C {lab_pin.sym} 3620 170 0 1 {name=l79 sig_type=std_logic lab=f0_k1p}
C {lab_pin.sym} 3620 200 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=MNF0K1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l81 sig_type=std_logic lab=f0_m}
C {lab_pin.sym} 3980 200 0 0 {name=l82 sig_type=std_logic lab=f0_ckp}
C {lab_pin.sym} 4020 230 0 1 {name=l83 sig_type=std_logic lab=f0_k1n}
C {lab_pin.sym} 4020 200 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 200 0 0 {name=MNF0K1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 170 0 1 {name=l85 sig_type=std_logic lab=f0_k1n}
C {lab_pin.sym} 4380 200 0 0 {name=l86 sig_type=std_logic lab=f0_mb}
C {lab_pin.sym} 4420 230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 200 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNF0T2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l89 sig_type=std_logic lab=f0_s}
C {lab_pin.sym} -20 400 0 0 {name=l90 sig_type=std_logic lab=f0_ckp}
C {lab_pin.sym} 20 430 0 1 {name=l91 sig_type=std_logic lab=f0_mb}
C {lab_pin.sym} 20 400 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPF0T2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l93 sig_type=std_logic lab=f0_s}
C {lab_pin.sym} 380 400 0 0 {name=l94 sig_type=std_logic lab=f0_ckb}
C {lab_pin.sym} 420 370 0 1 {name=l95 sig_type=std_logic lab=f0_mb}
C {lab_pin.sym} 420 400 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNF0I2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l97 sig_type=std_logic lab=f0_sb}
C {lab_pin.sym} 780 400 0 0 {name=l98 sig_type=std_logic lab=f0_s}
C {lab_pin.sym} 820 430 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPF0I2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l101 sig_type=std_logic lab=f0_sb}
C {lab_pin.sym} 1180 400 0 0 {name=l102 sig_type=std_logic lab=f0_s}
C {lab_pin.sym} 1220 370 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPF0K2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l105 sig_type=std_logic lab=f0_k2p}
C {lab_pin.sym} 1580 400 0 0 {name=l106 sig_type=std_logic lab=f0_sb}
C {lab_pin.sym} 1620 370 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPF0K2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l109 sig_type=std_logic lab=f0_s}
C {lab_pin.sym} 1980 400 0 0 {name=l110 sig_type=std_logic lab=f0_ckp}
C {lab_pin.sym} 2020 370 0 1 {name=l111 sig_type=std_logic lab=f0_k2p}
C {lab_pin.sym} 2020 400 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNF0K2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l113 sig_type=std_logic lab=f0_s}
C {lab_pin.sym} 2380 400 0 0 {name=l114 sig_type=std_logic lab=f0_ckb}
C {lab_pin.sym} 2420 430 0 1 {name=l115 sig_type=std_logic lab=f0_k2n}
C {lab_pin.sym} 2420 400 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNF0K2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l117 sig_type=std_logic lab=f0_k2n}
C {lab_pin.sym} 2780 400 0 0 {name=l118 sig_type=std_logic lab=f0_sb}
C {lab_pin.sym} 2820 430 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 400 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=MNF0Q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l121 sig_type=std_logic lab=q0}
C {lab_pin.sym} 3180 400 0 0 {name=l122 sig_type=std_logic lab=f0_s}
C {lab_pin.sym} 3220 430 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 400 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=MPF0Q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 430 0 1 {name=l125 sig_type=std_logic lab=q0}
C {lab_pin.sym} 3580 400 0 0 {name=l126 sig_type=std_logic lab=f0_s}
C {lab_pin.sym} 3620 370 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 400 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l129 sig_type=std_logic lab=q0b}
C {lab_pin.sym} -20 600 0 0 {name=l130 sig_type=std_logic lab=q0}
C {lab_pin.sym} 20 630 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l132 sig_type=std_logic lab=vss}
T {0.3/0.6u, one flop input} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l133 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 380 600 0 0 {name=l134 sig_type=std_logic lab=q0}
C {lab_pin.sym} 420 570 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNF1C1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l137 sig_type=std_logic lab=f1_ckb}
C {lab_pin.sym} 780 600 0 0 {name=l138 sig_type=std_logic lab=q0}
C {lab_pin.sym} 820 630 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l140 sig_type=std_logic lab=vss}
T {toggles on q0 rising} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPF1C1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l141 sig_type=std_logic lab=f1_ckb}
C {lab_pin.sym} 1180 600 0 0 {name=l142 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1220 570 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNF1C2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l145 sig_type=std_logic lab=f1_ckp}
C {lab_pin.sym} 1580 600 0 0 {name=l146 sig_type=std_logic lab=f1_ckb}
C {lab_pin.sym} 1620 630 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPF1C2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l149 sig_type=std_logic lab=f1_ckp}
C {lab_pin.sym} 1980 600 0 0 {name=l150 sig_type=std_logic lab=f1_ckb}
C {lab_pin.sym} 2020 570 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MNF1T1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l153 sig_type=std_logic lab=f1_m}
C {lab_pin.sym} 2380 600 0 0 {name=l154 sig_type=std_logic lab=f1_ckb}
C {lab_pin.sym} 2420 630 0 1 {name=l155 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 2420 600 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MPF1T1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 1 {name=l157 sig_type=std_logic lab=f1_m}
C {lab_pin.sym} 2780 600 0 0 {name=l158 sig_type=std_logic lab=f1_ckp}
C {lab_pin.sym} 2820 570 0 1 {name=l159 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 2820 600 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MNF1I1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l161 sig_type=std_logic lab=f1_mb}
C {lab_pin.sym} 3180 600 0 0 {name=l162 sig_type=std_logic lab=f1_m}
C {lab_pin.sym} 3220 630 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=MPF1I1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 630 0 1 {name=l165 sig_type=std_logic lab=f1_mb}
C {lab_pin.sym} 3580 600 0 0 {name=l166 sig_type=std_logic lab=f1_m}
C {lab_pin.sym} 3620 570 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 600 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 600 0 0 {name=MPF1K1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 630 0 1 {name=l169 sig_type=std_logic lab=f1_k1p}
C {lab_pin.sym} 3980 600 0 0 {name=l170 sig_type=std_logic lab=f1_mb}
C {lab_pin.sym} 4020 570 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 600 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 600 0 0 {name=MPF1K1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 630 0 1 {name=l173 sig_type=std_logic lab=f1_m}
C {lab_pin.sym} 4380 600 0 0 {name=l174 sig_type=std_logic lab=f1_ckb}
C {lab_pin.sym} 4420 570 0 1 {name=l175 sig_type=std_logic lab=f1_k1p}
C {lab_pin.sym} 4420 600 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNF1K1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l177 sig_type=std_logic lab=f1_m}
C {lab_pin.sym} -20 800 0 0 {name=l178 sig_type=std_logic lab=f1_ckp}
C {lab_pin.sym} 20 830 0 1 {name=l179 sig_type=std_logic lab=f1_k1n}
C {lab_pin.sym} 20 800 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNF1K1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l181 sig_type=std_logic lab=f1_k1n}
C {lab_pin.sym} 380 800 0 0 {name=l182 sig_type=std_logic lab=f1_mb}
C {lab_pin.sym} 420 830 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNF1T2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l185 sig_type=std_logic lab=f1_s}
C {lab_pin.sym} 780 800 0 0 {name=l186 sig_type=std_logic lab=f1_ckp}
C {lab_pin.sym} 820 830 0 1 {name=l187 sig_type=std_logic lab=f1_mb}
C {lab_pin.sym} 820 800 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPF1T2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l189 sig_type=std_logic lab=f1_s}
C {lab_pin.sym} 1180 800 0 0 {name=l190 sig_type=std_logic lab=f1_ckb}
C {lab_pin.sym} 1220 770 0 1 {name=l191 sig_type=std_logic lab=f1_mb}
C {lab_pin.sym} 1220 800 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNF1I2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l193 sig_type=std_logic lab=f1_sb}
C {lab_pin.sym} 1580 800 0 0 {name=l194 sig_type=std_logic lab=f1_s}
C {lab_pin.sym} 1620 830 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MPF1I2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 1 {name=l197 sig_type=std_logic lab=f1_sb}
C {lab_pin.sym} 1980 800 0 0 {name=l198 sig_type=std_logic lab=f1_s}
C {lab_pin.sym} 2020 770 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 800 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MPF1K2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 830 0 1 {name=l201 sig_type=std_logic lab=f1_k2p}
C {lab_pin.sym} 2380 800 0 0 {name=l202 sig_type=std_logic lab=f1_sb}
C {lab_pin.sym} 2420 770 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 800 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MPF1K2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 830 0 1 {name=l205 sig_type=std_logic lab=f1_s}
C {lab_pin.sym} 2780 800 0 0 {name=l206 sig_type=std_logic lab=f1_ckp}
C {lab_pin.sym} 2820 770 0 1 {name=l207 sig_type=std_logic lab=f1_k2p}
C {lab_pin.sym} 2820 800 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=MNF1K2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=l209 sig_type=std_logic lab=f1_s}
C {lab_pin.sym} 3180 800 0 0 {name=l210 sig_type=std_logic lab=f1_ckb}
C {lab_pin.sym} 3220 830 0 1 {name=l211 sig_type=std_logic lab=f1_k2n}
C {lab_pin.sym} 3220 800 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MNF1K2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l213 sig_type=std_logic lab=f1_k2n}
C {lab_pin.sym} 3580 800 0 0 {name=l214 sig_type=std_logic lab=f1_sb}
C {lab_pin.sym} 3620 830 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 800 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 800 0 0 {name=MNF1Q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 770 0 1 {name=l217 sig_type=std_logic lab=q1}
C {lab_pin.sym} 3980 800 0 0 {name=l218 sig_type=std_logic lab=f1_s}
C {lab_pin.sym} 4020 830 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 800 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 800 0 0 {name=MPF1Q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 830 0 1 {name=l221 sig_type=std_logic lab=q1}
C {lab_pin.sym} 4380 800 0 0 {name=l222 sig_type=std_logic lab=f1_s}
C {lab_pin.sym} 4420 770 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 800 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l225 sig_type=std_logic lab=q1b}
C {lab_pin.sym} -20 1000 0 0 {name=l226 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 1030 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l229 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 380 1000 0 0 {name=l230 sig_type=std_logic lab=q1}
C {lab_pin.sym} 420 970 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1000 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MNF2C1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l233 sig_type=std_logic lab=f2_ckb}
C {lab_pin.sym} 780 1000 0 0 {name=l234 sig_type=std_logic lab=q1}
C {lab_pin.sym} 820 1030 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l236 sig_type=std_logic lab=vss}
T {toggles on q1 rising} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPF2C1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l237 sig_type=std_logic lab=f2_ckb}
C {lab_pin.sym} 1180 1000 0 0 {name=l238 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1220 970 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MNF2C2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l241 sig_type=std_logic lab=f2_ckp}
C {lab_pin.sym} 1580 1000 0 0 {name=l242 sig_type=std_logic lab=f2_ckb}
C {lab_pin.sym} 1620 1030 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MPF2C2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l245 sig_type=std_logic lab=f2_ckp}
C {lab_pin.sym} 1980 1000 0 0 {name=l246 sig_type=std_logic lab=f2_ckb}
C {lab_pin.sym} 2020 970 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1000 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MNF2T1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l249 sig_type=std_logic lab=f2_m}
C {lab_pin.sym} 2380 1000 0 0 {name=l250 sig_type=std_logic lab=f2_ckb}
C {lab_pin.sym} 2420 1030 0 1 {name=l251 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 2420 1000 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=MPF2T1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1030 0 1 {name=l253 sig_type=std_logic lab=f2_m}
C {lab_pin.sym} 2780 1000 0 0 {name=l254 sig_type=std_logic lab=f2_ckp}
C {lab_pin.sym} 2820 970 0 1 {name=l255 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 2820 1000 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1000 0 0 {name=MNF2I1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l257 sig_type=std_logic lab=f2_mb}
C {lab_pin.sym} 3180 1000 0 0 {name=l258 sig_type=std_logic lab=f2_m}
C {lab_pin.sym} 3220 1030 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1000 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1000 0 0 {name=MPF2I1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1030 0 1 {name=l261 sig_type=std_logic lab=f2_mb}
C {lab_pin.sym} 3580 1000 0 0 {name=l262 sig_type=std_logic lab=f2_m}
C {lab_pin.sym} 3620 970 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 1000 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1000 0 0 {name=MPF2K1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1030 0 1 {name=l265 sig_type=std_logic lab=f2_k1p}
C {lab_pin.sym} 3980 1000 0 0 {name=l266 sig_type=std_logic lab=f2_mb}
C {lab_pin.sym} 4020 970 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 1000 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1000 0 0 {name=MPF2K1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1030 0 1 {name=l269 sig_type=std_logic lab=f2_m}
C {lab_pin.sym} 4380 1000 0 0 {name=l270 sig_type=std_logic lab=f2_ckb}
C {lab_pin.sym} 4420 970 0 1 {name=l271 sig_type=std_logic lab=f2_k1p}
C {lab_pin.sym} 4420 1000 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNF2K1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l273 sig_type=std_logic lab=f2_m}
C {lab_pin.sym} -20 1200 0 0 {name=l274 sig_type=std_logic lab=f2_ckp}
C {lab_pin.sym} 20 1230 0 1 {name=l275 sig_type=std_logic lab=f2_k1n}
C {lab_pin.sym} 20 1200 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNF2K1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l277 sig_type=std_logic lab=f2_k1n}
C {lab_pin.sym} 380 1200 0 0 {name=l278 sig_type=std_logic lab=f2_mb}
C {lab_pin.sym} 420 1230 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNF2T2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l281 sig_type=std_logic lab=f2_s}
C {lab_pin.sym} 780 1200 0 0 {name=l282 sig_type=std_logic lab=f2_ckp}
C {lab_pin.sym} 820 1230 0 1 {name=l283 sig_type=std_logic lab=f2_mb}
C {lab_pin.sym} 820 1200 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPF2T2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l285 sig_type=std_logic lab=f2_s}
C {lab_pin.sym} 1180 1200 0 0 {name=l286 sig_type=std_logic lab=f2_ckb}
C {lab_pin.sym} 1220 1170 0 1 {name=l287 sig_type=std_logic lab=f2_mb}
C {lab_pin.sym} 1220 1200 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNF2I2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l289 sig_type=std_logic lab=f2_sb}
C {lab_pin.sym} 1580 1200 0 0 {name=l290 sig_type=std_logic lab=f2_s}
C {lab_pin.sym} 1620 1230 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MPF2I2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l293 sig_type=std_logic lab=f2_sb}
C {lab_pin.sym} 1980 1200 0 0 {name=l294 sig_type=std_logic lab=f2_s}
C {lab_pin.sym} 2020 1170 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1200 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MPF2K2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l297 sig_type=std_logic lab=f2_k2p}
C {lab_pin.sym} 2380 1200 0 0 {name=l298 sig_type=std_logic lab=f2_sb}
C {lab_pin.sym} 2420 1170 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1200 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MPF2K2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l301 sig_type=std_logic lab=f2_s}
C {lab_pin.sym} 2780 1200 0 0 {name=l302 sig_type=std_logic lab=f2_ckp}
C {lab_pin.sym} 2820 1170 0 1 {name=l303 sig_type=std_logic lab=f2_k2p}
C {lab_pin.sym} 2820 1200 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=MNF2K2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l305 sig_type=std_logic lab=f2_s}
C {lab_pin.sym} 3180 1200 0 0 {name=l306 sig_type=std_logic lab=f2_ckb}
C {lab_pin.sym} 3220 1230 0 1 {name=l307 sig_type=std_logic lab=f2_k2n}
C {lab_pin.sym} 3220 1200 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1200 0 0 {name=MNF2K2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 1 {name=l309 sig_type=std_logic lab=f2_k2n}
C {lab_pin.sym} 3580 1200 0 0 {name=l310 sig_type=std_logic lab=f2_sb}
C {lab_pin.sym} 3620 1230 0 1 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1200 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1200 0 0 {name=MNF2Q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 1 {name=l313 sig_type=std_logic lab=q2}
C {lab_pin.sym} 3980 1200 0 0 {name=l314 sig_type=std_logic lab=f2_s}
C {lab_pin.sym} 4020 1230 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 1200 0 1 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1200 0 0 {name=MPF2Q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1230 0 1 {name=l317 sig_type=std_logic lab=q2}
C {lab_pin.sym} 4380 1200 0 0 {name=l318 sig_type=std_logic lab=f2_s}
C {lab_pin.sym} 4420 1170 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 1200 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l321 sig_type=std_logic lab=q2b}
C {lab_pin.sym} -20 1400 0 0 {name=l322 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 1430 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1430 0 1 {name=l325 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 380 1400 0 0 {name=l326 sig_type=std_logic lab=q2}
C {lab_pin.sym} 420 1370 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1400 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNF3C1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l329 sig_type=std_logic lab=f3_ckb}
C {lab_pin.sym} 780 1400 0 0 {name=l330 sig_type=std_logic lab=ck}
C {lab_pin.sym} 820 1430 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1400 0 1 {name=l332 sig_type=std_logic lab=vss}
T {retime, the ripple settles in under one ck period} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPF3C1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l333 sig_type=std_logic lab=f3_ckb}
C {lab_pin.sym} 1180 1400 0 0 {name=l334 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 1370 0 1 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1400 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MNF3C2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l337 sig_type=std_logic lab=f3_ckp}
C {lab_pin.sym} 1580 1400 0 0 {name=l338 sig_type=std_logic lab=f3_ckb}
C {lab_pin.sym} 1620 1430 0 1 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MPF3C2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 1 {name=l341 sig_type=std_logic lab=f3_ckp}
C {lab_pin.sym} 1980 1400 0 0 {name=l342 sig_type=std_logic lab=f3_ckb}
C {lab_pin.sym} 2020 1370 0 1 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1400 0 1 {name=l344 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=MNF3T1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l345 sig_type=std_logic lab=f3_m}
C {lab_pin.sym} 2380 1400 0 0 {name=l346 sig_type=std_logic lab=f3_ckb}
C {lab_pin.sym} 2420 1430 0 1 {name=l347 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2420 1400 0 1 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=MPF3T1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1430 0 1 {name=l349 sig_type=std_logic lab=f3_m}
C {lab_pin.sym} 2780 1400 0 0 {name=l350 sig_type=std_logic lab=f3_ckp}
C {lab_pin.sym} 2820 1370 0 1 {name=l351 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2820 1400 0 1 {name=l352 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1400 0 0 {name=MNF3I1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l353 sig_type=std_logic lab=f3_mb}
C {lab_pin.sym} 3180 1400 0 0 {name=l354 sig_type=std_logic lab=f3_m}
C {lab_pin.sym} 3220 1430 0 1 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1400 0 1 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1400 0 0 {name=MPF3I1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1430 0 1 {name=l357 sig_type=std_logic lab=f3_mb}
C {lab_pin.sym} 3580 1400 0 0 {name=l358 sig_type=std_logic lab=f3_m}
C {lab_pin.sym} 3620 1370 0 1 {name=l359 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 1400 0 1 {name=l360 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1400 0 0 {name=MPF3K1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1430 0 1 {name=l361 sig_type=std_logic lab=f3_k1p}
C {lab_pin.sym} 3980 1400 0 0 {name=l362 sig_type=std_logic lab=f3_mb}
C {lab_pin.sym} 4020 1370 0 1 {name=l363 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 1400 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1400 0 0 {name=MPF3K1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1430 0 1 {name=l365 sig_type=std_logic lab=f3_m}
C {lab_pin.sym} 4380 1400 0 0 {name=l366 sig_type=std_logic lab=f3_ckb}
C {lab_pin.sym} 4420 1370 0 1 {name=l367 sig_type=std_logic lab=f3_k1p}
C {lab_pin.sym} 4420 1400 0 1 {name=l368 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNF3K1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l369 sig_type=std_logic lab=f3_m}
C {lab_pin.sym} -20 1600 0 0 {name=l370 sig_type=std_logic lab=f3_ckp}
C {lab_pin.sym} 20 1630 0 1 {name=l371 sig_type=std_logic lab=f3_k1n}
C {lab_pin.sym} 20 1600 0 1 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MNF3K1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l373 sig_type=std_logic lab=f3_k1n}
C {lab_pin.sym} 380 1600 0 0 {name=l374 sig_type=std_logic lab=f3_mb}
C {lab_pin.sym} 420 1630 0 1 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1600 0 1 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MNF3T2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l377 sig_type=std_logic lab=f3_s}
C {lab_pin.sym} 780 1600 0 0 {name=l378 sig_type=std_logic lab=f3_ckp}
C {lab_pin.sym} 820 1630 0 1 {name=l379 sig_type=std_logic lab=f3_mb}
C {lab_pin.sym} 820 1600 0 1 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MPF3T2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 1 {name=l381 sig_type=std_logic lab=f3_s}
C {lab_pin.sym} 1180 1600 0 0 {name=l382 sig_type=std_logic lab=f3_ckb}
C {lab_pin.sym} 1220 1570 0 1 {name=l383 sig_type=std_logic lab=f3_mb}
C {lab_pin.sym} 1220 1600 0 1 {name=l384 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MNF3I2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l385 sig_type=std_logic lab=f3_sb}
C {lab_pin.sym} 1580 1600 0 0 {name=l386 sig_type=std_logic lab=f3_s}
C {lab_pin.sym} 1620 1630 0 1 {name=l387 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MPF3I2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 1 {name=l389 sig_type=std_logic lab=f3_sb}
C {lab_pin.sym} 1980 1600 0 0 {name=l390 sig_type=std_logic lab=f3_s}
C {lab_pin.sym} 2020 1570 0 1 {name=l391 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1600 0 1 {name=l392 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=MPF3K2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1630 0 1 {name=l393 sig_type=std_logic lab=f3_k2p}
C {lab_pin.sym} 2380 1600 0 0 {name=l394 sig_type=std_logic lab=f3_sb}
C {lab_pin.sym} 2420 1570 0 1 {name=l395 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1600 0 1 {name=l396 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=MPF3K2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1630 0 1 {name=l397 sig_type=std_logic lab=f3_s}
C {lab_pin.sym} 2780 1600 0 0 {name=l398 sig_type=std_logic lab=f3_ckp}
C {lab_pin.sym} 2820 1570 0 1 {name=l399 sig_type=std_logic lab=f3_k2p}
C {lab_pin.sym} 2820 1600 0 1 {name=l400 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1600 0 0 {name=MNF3K2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 1 {name=l401 sig_type=std_logic lab=f3_s}
C {lab_pin.sym} 3180 1600 0 0 {name=l402 sig_type=std_logic lab=f3_ckb}
C {lab_pin.sym} 3220 1630 0 1 {name=l403 sig_type=std_logic lab=f3_k2n}
C {lab_pin.sym} 3220 1600 0 1 {name=l404 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1600 0 0 {name=MNF3K2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1570 0 1 {name=l405 sig_type=std_logic lab=f3_k2n}
C {lab_pin.sym} 3580 1600 0 0 {name=l406 sig_type=std_logic lab=f3_sb}
C {lab_pin.sym} 3620 1630 0 1 {name=l407 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1600 0 1 {name=l408 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1600 0 0 {name=MNF3Q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1570 0 1 {name=l409 sig_type=std_logic lab=q3}
C {lab_pin.sym} 3980 1600 0 0 {name=l410 sig_type=std_logic lab=f3_s}
C {lab_pin.sym} 4020 1630 0 1 {name=l411 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 1600 0 1 {name=l412 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1600 0 0 {name=MPF3Q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1630 0 1 {name=l413 sig_type=std_logic lab=q3}
C {lab_pin.sym} 4380 1600 0 0 {name=l414 sig_type=std_logic lab=f3_s}
C {lab_pin.sym} 4420 1570 0 1 {name=l415 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 1600 0 1 {name=l416 sig_type=std_logic lab=vdd}
T {word clock to the logic, load strobe to 64 load flops} -400 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l417 sig_type=std_logic lab=w1}
C {lab_pin.sym} -20 1800 0 0 {name=l418 sig_type=std_logic lab=q3}
C {lab_pin.sym} 20 1830 0 1 {name=l419 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l420 sig_type=std_logic lab=vss}
T {logic clock pin and wire, est. 30 fF} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l421 sig_type=std_logic lab=w1}
C {lab_pin.sym} 380 1800 0 0 {name=l422 sig_type=std_logic lab=q3}
C {lab_pin.sym} 420 1770 0 1 {name=l423 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1800 0 1 {name=l424 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MNW2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l425 sig_type=std_logic lab=wclk}
C {lab_pin.sym} 780 1800 0 0 {name=l426 sig_type=std_logic lab=w1}
C {lab_pin.sym} 820 1830 0 1 {name=l427 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l428 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPW2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l429 sig_type=std_logic lab=wclk}
C {lab_pin.sym} 1180 1800 0 0 {name=l430 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1220 1770 0 1 {name=l431 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l432 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l433 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 1800 0 0 {name=l434 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1620 1830 0 1 {name=l435 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l436 sig_type=std_logic lab=vss}
T {ld is wclk inverted, rising at the falling wclk edge} 1640 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l437 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1980 1800 0 0 {name=l438 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2020 1770 0 1 {name=l439 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1800 0 1 {name=l440 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MND2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l441 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2380 1800 0 0 {name=l442 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2420 1830 0 1 {name=l443 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1800 0 1 {name=l444 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=MPD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 1 {name=l445 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2780 1800 0 0 {name=l446 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2820 1770 0 1 {name=l447 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1800 0 1 {name=l448 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1800 0 0 {name=MND3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 1 {name=l449 sig_type=std_logic lab=ld}
C {lab_pin.sym} 3180 1800 0 0 {name=l450 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3220 1830 0 1 {name=l451 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1800 0 1 {name=l452 sig_type=std_logic lab=vss}
T {64 flop clocks and wire, about 300 fF} 3240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1800 0 0 {name=MPD3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1830 0 1 {name=l453 sig_type=std_logic lab=ld}
C {lab_pin.sym} 3580 1800 0 0 {name=l454 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3620 1770 0 1 {name=l455 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 1800 0 1 {name=l456 sig_type=std_logic lab=vdd}
