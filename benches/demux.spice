Demux tree at 16 Gb/s behind the lane's clock path and flip-flop, PRBS7
.include $ROOT/spice/div2.spice
.include $ROOT/spice/demux_1to2.spice
.include $ROOT/spice/demux_tree.spice
.include $ROOT/spice/tyrvik_lane.spice
.include $ROOT/benches/clock_in.spice
.include $ROOT/benches/back_end.spice
.option warn=1

* PRBS7 data, one period repeated, at la3's EF level and 250 mVppd
* Each bit starts 20 ps after a rising crossing of the clock source, delayed by
* tdata, which the control block sets so that the bits change halfway between
* the flip-flop's sampling edges.
.param tdata=0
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
+ ) r=0 td={tdata}
vlow low 0 {vdd-0.95-0.125}
vhigh high 0 {vdd-0.95+0.125}
edp dsp low bit 0 0.25
edn dsn high bit 0 -0.25

* Saturation voltage of one sink unit at the tree's gate voltage: a bench
* device on the tree's vbt with its drain held, read in the run (the tree's own
* devices are renumbered in an extraction)
xsink_probe sink_probe_d xback.xdmx.vbt 0 0 sg13_lv_nmos w=30u l=0.5u ng=4 m=1
vsink_probe sink_probe_d 0 0.4

.control
set num_threads=1

* Bits change halfway between ckf's rising crossings, 20 ps after the source's
save ckfp ckfn
tran 1p 1n 0 2p
let ckf = v(ckfp) - v(ckfn)
meas tran t_ck when ckf=0 rise=10
let lag = t_ck - 62.5p * floor(t_ck / 62.5p)
let shift = lag + 31.25p - 20p
let shift = shift - 62.5p * floor(shift / 62.5p)
echo "data_delay_ps = $&shift"
alterparam tdata = $&shift
reset

save dp dn qp qn ckdp ckdn xback.ck2_p xback.ck2_n vbn xback.dm0_p xback.dm0_n xback.dm1_p xback.dm1_n xback.dm2_p xback.dm2_n xback.dm3_p xback.dm3_n xback.dm4_p xback.dm4_n
+ xback.dm5_p xback.dm5_n xback.dm6_p xback.dm6_n xback.dm7_p xback.dm7_n xback.xdmx.c8p xback.xdmx.c8n xback.xdmx.c4p xback.xdmx.c4n xback.xdmx.c2p xback.xdmx.c2n
+ xback.xdmx.l1ap xback.xdmx.l1an xback.xdmx.l1bp xback.xdmx.l1bn xback.xdmx.l2aap xback.xdmx.l2aan xback.xdmx.l2abp
+ xback.xdmx.l2abn xback.xdmx.l2bap xback.xdmx.l2ban xback.xdmx.l2bbp xback.xdmx.l2bbn vback#branch
+ xback.xdmx.xdiv8.xmaster.nt xback.xdmx.xdiv8.xslave.nt xback.xdmx.xl1.xa1.nt xback.xdmx.xdiv4.xmaster.x1.nt
+ xback.xdmx.xl2a.xa1.x1.nt xback.xdmx.xdiv2.xmaster.nt xback.xdmx.xl3aa.xa1.nt
+ @n.xsink_probe.nsg13_lv_nmos[vdss]
tran 1p 20n 0 2p

let din = v(qp) - v(qn)
let ck16 = v(ckdp) - v(ckdn)
let ck8 = v(xback.xdmx.c8p) - v(xback.xdmx.c8n)
let ck4 = v(xback.xdmx.c4p) - v(xback.xdmx.c4n)
let ck2i = v(xback.xdmx.c2p) - v(xback.xdmx.c2n)
let l1a = v(xback.xdmx.l1ap) - v(xback.xdmx.l1an)
let l1b = v(xback.xdmx.l1bp) - v(xback.xdmx.l1bn)
let l2aa = v(xback.xdmx.l2aap) - v(xback.xdmx.l2aan)
let l2ab = v(xback.xdmx.l2abp) - v(xback.xdmx.l2abn)
let l2ba = v(xback.xdmx.l2bap) - v(xback.xdmx.l2ban)
let l2bb = v(xback.xdmx.l2bbp) - v(xback.xdmx.l2bbn)
let d0 = v(xback.dm0_p) - v(xback.dm0_n)
let d1 = v(xback.dm1_p) - v(xback.dm1_n)
let d2 = v(xback.dm2_p) - v(xback.dm2_n)
let d3 = v(xback.dm3_p) - v(xback.dm3_n)
let d4 = v(xback.dm4_p) - v(xback.dm4_n)
let d5 = v(xback.dm5_p) - v(xback.dm5_n)
let d6 = v(xback.dm6_p) - v(xback.dm6_n)
let d7 = v(xback.dm7_p) - v(xback.dm7_n)
let ck2 = v(xback.ck2_p) - v(xback.ck2_n)
let nt_div8m = v(xback.xdmx.xdiv8.xmaster.nt)
let nt_div8s = v(xback.xdmx.xdiv8.xslave.nt)
let nt_l1 = v(xback.xdmx.xl1.xa1.nt)
let nt_div4 = v(xback.xdmx.xdiv4.xmaster.x1.nt)
let nt_l2 = v(xback.xdmx.xl2a.xa1.x1.nt)
let nt_div2 = v(xback.xdmx.xdiv2.xmaster.nt)
let nt_l3 = v(xback.xdmx.xl3aa.xa1.nt)

* The followers' npn sinks: base at vbn, collector at the lower clock side
let vbc_ef8 = v(vbn) - (v(xback.xdmx.c8p) + v(xback.xdmx.c8n) - abs(ck8)) / 2
let vbc_ef4 = v(vbn) - (v(xback.xdmx.c4p) + v(xback.xdmx.c4n) - abs(ck4)) / 2
let vbc_ef2 = v(vbn) - (v(xback.xdmx.c2p) + v(xback.xdmx.c2n) - abs(ck2i)) / 2
let icc = vback#branch
let sink_vdsat = @n.xsink_probe.nsg13_lv_nmos[vdss]
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata demux.txt din ck16 ck8 ck4 ck2i l1a l1b l2aa l2ab l2ba l2bb d0 d1 d2 d3 d4 d5 d6 d7 ck2
+ nt_div8m nt_div8s nt_l1 nt_div4 nt_l2 nt_div2 nt_l3 vbc_ef8 vbc_ef4 vbc_ef2 icc sink_vdsat
.endc
.end
