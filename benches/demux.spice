Demux tree at 16 Gb/s, PRBS7 from a retimed collector-level source
.include $ROOT/spice/div2.spice
.include $ROOT/spice/demux_1to2.spice
.include $ROOT/spice/demux_tree.spice
.option warn=1

* Supplies
vcc vcc 0 {vdd}
vtree vcc vcc_tree 0

* Tail bias replica
* The replica's base is driven through a buffer, as bias_gen will drive vbn,
* because the base current of the 94 tail units would otherwise take about
* 11% of the replica's 0.5 mA.
ibias vcc vreplica 0.5m
xreplica vreplica vbn ereplica 0 npn13G2 Nx=1
xreplica_r ereplica 0 0 rppd w=1e-6 l=1.28e-6 m=1 b=0
ebuffer vbn_buffer 0 vreplica 0 1
rbuffer vbn_buffer vbn 10
cvbn vbn 0 10p

* 16 GHz clock from the clk_buf divider output, EF level, 500 mVppd
vck16p ck16p_src 0 sin({vdd-0.95} 0.125 16g 0 0 0)
vck16n ck16n_src 0 sin({vdd-0.95} 0.125 16g 0 0 180)
rck16p ck16p_src ck16p 50
rck16n ck16n_src ck16n 50

* PRBS7 data, one period repeated
* Each bit starts 20 ps after a rising clock crossing, 15 ps ramps, 0.3 V
* per side behind the 150 ohm collector load of ff_retime.
vbit bit 0 pwl(
+ 0p 1 12.5p 1 27.5p 0 387.5p 0 402.5p 1 450p 1 465p 0 762.5p 0
+ 777.5p 1 887.5p 1 902.5p 0 1137.5p 0 1152.5p 1 1200p 1 1215p 0 1262.5p 0
+ 1277.5p 1 1325p 1 1340p 0 1512.5p 0 1527.5p 1 1762.5p 1 1777.5p 0 1887.5p 0
+ 1902.5p 1 1950p 1 1965p 0 2137.5p 0 2152.5p 1 2200p 1 2215p 0 2262.5p 0
+ 2277.5p 1 2387.5p 1 2402.5p 0 2512.5p 0 2527.5p 1 2700p 1 2715p 0 2762.5p 0
+ 2777.5p 1 2825p 1 2840p 0 2887.5p 0 2902.5p 1 2950p 1 2965p 0 3075p 0
+ 3090p 1 3387.5p 1 3402.5p 0 3450p 0 3465p 1 3512.5p 1 3527.5p 0 3762.5p 0
+ 3777.5p 1 3950p 1 3965p 0 4137.5p 0 4152.5p 1 4200p 1 4215p 0 4325p 0
+ 4340p 1 4387.5p 1 4402.5p 0 4512.5p 0 4527.5p 1 4637.5p 1 4652.5p 0 4700p 0
+ 4715p 1 4825p 1 4840p 0 4887.5p 0 4902.5p 1 4950p 1 4965p 0 5012.5p 0
+ 5027.5p 1 5137.5p 1 5152.5p 0 5200p 0 5215p 1 5450p 1 5465p 0 5512.5p 0
+ 5527.5p 1 5637.5p 1 5652.5p 0 5825p 0 5840p 1 5950p 1 5965p 0 6012.5p 0
+ 6027.5p 1 6075p 1 6090p 0 6200p 0 6215p 1 6262.5p 1 6277.5p 0 6325p 0
+ 6340p 1 6512.5p 1 6527.5p 0 6575p 0 6590p 1 6762.5p 1 6777.5p 0 6887.5p 0
+ 6902.5p 1 7012.5p 1 7027.5p 0 7137.5p 0 7152.5p 1 7200p 1 7215p 0 7262.5p 0
+ 7277.5p 1 7325p 1 7340p 0 7387.5p 0 7402.5p 1 7450p 1 7465p 0 7512.5p 0
+ 7527.5p 1 7937.5p 1
+ ) r=0
vhigh high 0 {vdd}
vlow low 0 {vdd-0.3}
edp dp_src low bit 0 0.3
edn dn_src high bit 0 -0.3
rdp dp_src dp 150
rdn dn_src dn 150

* Tree
xtree dp dn ck16p ck16n d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n
+ d6p d6n d7p d7n ck2p ck2n vbn vcc_tree 0 demux_tree

* Converter inputs, 25 fF per side est.
cd0p d0p 0 25f
cd0n d0n 0 25f
cd1p d1p 0 25f
cd1n d1n 0 25f
cd2p d2p 0 25f
cd2n d2n 0 25f
cd3p d3p 0 25f
cd3n d3n 0 25f
cd4p d4p 0 25f
cd4n d4n 0 25f
cd5p d5p 0 25f
cd5n d5n 0 25f
cd6p d6p 0 25f
cd6n d6n 0 25f
cd7p d7p 0 25f
cd7n d7n 0 25f
cck2p ck2p 0 25f
cck2n ck2n 0 25f

.control
set num_threads=1
save dp dn ck16p ck16n d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n
+ d7p d7n ck2p ck2n xtree.c8p xtree.c8n xtree.c4p xtree.c4n xtree.c2p xtree.c2n
+ xtree.l1ap xtree.l1an xtree.l1bp xtree.l1bn xtree.l2aap xtree.l2aan xtree.l2abp
+ xtree.l2abn xtree.l2bap xtree.l2ban xtree.l2bbp xtree.l2bbn vtree#branch
+ xtree.xdiv8.xmaster.x1.x1.nt xtree.xdiv8.xmaster.x1.x1.ne xtree.xl1.xa1.x1.x1.nt
+ xtree.xl1.xa1.x1.x1.ne xtree.xl3aa.xa1.nt xtree.xl3aa.xa1.ne
tran 1p 40n 0 2p

let din = v(dp) - v(dn)
let ck16 = v(ck16p) - v(ck16n)
let ck8 = v(xtree.c8p) - v(xtree.c8n)
let ck4 = v(xtree.c4p) - v(xtree.c4n)
let ck2i = v(xtree.c2p) - v(xtree.c2n)
let l1a = v(xtree.l1ap) - v(xtree.l1an)
let l1b = v(xtree.l1bp) - v(xtree.l1bn)
let l2aa = v(xtree.l2aap) - v(xtree.l2aan)
let l2ab = v(xtree.l2abp) - v(xtree.l2abn)
let l2ba = v(xtree.l2bap) - v(xtree.l2ban)
let l2bb = v(xtree.l2bbp) - v(xtree.l2bbn)
let d0 = v(d0p) - v(d0n)
let d1 = v(d1p) - v(d1n)
let d2 = v(d2p) - v(d2n)
let d3 = v(d3p) - v(d3n)
let d4 = v(d4p) - v(d4n)
let d5 = v(d5p) - v(d5n)
let d6 = v(d6p) - v(d6n)
let d7 = v(d7p) - v(d7n)
let ck2 = v(ck2p) - v(ck2n)
let icc = vtree#branch
let vce_div8 = v(xtree.xdiv8.xmaster.x1.x1.nt) - v(xtree.xdiv8.xmaster.x1.x1.ne)
let vce_l1 = v(xtree.xl1.xa1.x1.x1.nt) - v(xtree.xl1.xa1.x1.x1.ne)
let vce_l3 = v(xtree.xl3aa.xa1.nt) - v(xtree.xl3aa.xa1.ne)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata demux.txt din ck16 ck8 ck4 ck2i l1a l1b l2aa l2ab l2ba l2bb d0 d1 d2 d3 d4 d5 d6 d7 ck2 icc vce_div8 vce_l1 vce_l3
.endc
.end
