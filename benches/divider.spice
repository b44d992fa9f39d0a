Dividers and clock followers of the demux tree, clocked from clk_buf, data held
.include $ROOT/spice/div2.spice
.include $ROOT/spice/demux_1to2.spice
.include $ROOT/spice/demux_tree.spice
.include $ROOT/spice/tyrvik_lane.spice
.include $ROOT/benches/clock_in.spice
.include $ROOT/benches/back_end.spice
.option warn=1

* Data held at one level, so that every latch of the tree loads its clock as in the lane
vdsp dsp 0 {vdd-0.95+0.125}
vdsn dsn 0 {vdd-0.95-0.125}

* Saturation voltage of one sink unit at the tree's gate voltage: a bench
* device on the tree's vbt with its drain held, read in the run (the tree's own
* devices are renumbered in an extraction)
xsink_probe sink_probe_d xback.xdmx.vbt 0 0 sg13_lv_nmos w=30u l=0.5u ng=4 m=1
vsink_probe sink_probe_d 0 0.4

.control
set num_threads=1

save ckdp ckdn xback.ck2_p xback.ck2_n vbn xback.xdmx.c8p xback.xdmx.c8n xback.xdmx.c4p xback.xdmx.c4n xback.xdmx.c2p xback.xdmx.c2n
+ xback.xdmx.xdiv8.xmaster.nt xback.xdmx.xdiv8.xslave.nt xback.xdmx.xl1.xa1.nt xback.xdmx.xdiv4.xmaster.x1.nt
+ xback.xdmx.xl2a.xa1.x1.nt xback.xdmx.xdiv2.xmaster.nt xback.xdmx.xl3aa.xa1.nt vback#branch
+ @n.xsink_probe.nsg13_lv_nmos[vdss]
tran 1p 6n 0 2p
let ck16 = v(ckdp) - v(ckdn)
let ck8 = v(xback.xdmx.c8p) - v(xback.xdmx.c8n)
let ck4 = v(xback.xdmx.c4p) - v(xback.xdmx.c4n)
let ck2i = v(xback.xdmx.c2p) - v(xback.xdmx.c2n)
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
wrdata divider.txt ck16 ck8 ck4 ck2i ck2 nt_div8m nt_div8s nt_l1 nt_div4 nt_l2 nt_div2 nt_l3 vbc_ef8 vbc_ef4 vbc_ef2 icc sink_vdsat
.endc
.end
