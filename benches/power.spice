Supply power of each CML block of the lane, carrying PRBS7 at 16 Gb/s
* benches/power.py places the lane with the lane bench's sources and loads,
* starts it from the lane's held start with the dividers split off their
* balanced point, and puts the lane's transient where marked. Each block's
* current is read from its own zero-volt supply branch inside the level
* that places it.
.control
save v(vcc) v(vdd) i(vcc) i(vdd) v(ck2g)
+ i(v.xlane.xcore.xfe.vsup_bias)
+ i(v.xlane.xcore.xfe.vsup_rx)
+ i(v.xlane.xcore.xfe.vsup_pre)
+ i(v.xlane.xcore.xfe.vsup_la1)
+ i(v.xlane.xcore.xfe.vsup_dac)
+ i(v.xlane.xcore.xfe.vsup_la2)
+ i(v.xlane.xcore.xfe.vsup_la3)
+ i(v.xlane.xcore.vsup_ck)
+ i(v.xlane.xcore.vsup_cb)
+ i(v.xlane.xcore.vsup_ff)
+ i(v.xlane.xback.vsup_dmx)
+ i(v.xlane.xback.vsup_cv) i(v.xlane.xback.vsup_cv_lv)

* lane transient

* The last nanosecond of the run, two periods of the 2 GHz clock
meas tran vcc_v avg v(vcc) from=2n to=3n
meas tran vdd_v avg v(vdd) from=2n to=3n
meas tran i_bias_gen avg i(v.xlane.xcore.xfe.vsup_bias) from=2n to=3n
meas tran i_rx_term avg i(v.xlane.xcore.xfe.vsup_rx) from=2n to=3n
meas tran i_preamp avg i(v.xlane.xcore.xfe.vsup_pre) from=2n to=3n
meas tran i_la1 avg i(v.xlane.xcore.xfe.vsup_la1) from=2n to=3n
meas tran i_offset_dac avg i(v.xlane.xcore.xfe.vsup_dac) from=2n to=3n
meas tran i_la2 avg i(v.xlane.xcore.xfe.vsup_la2) from=2n to=3n
meas tran i_la3 avg i(v.xlane.xcore.xfe.vsup_la3) from=2n to=3n
meas tran i_ck_term avg i(v.xlane.xcore.vsup_ck) from=2n to=3n
meas tran i_clk_buf avg i(v.xlane.xcore.vsup_cb) from=2n to=3n
meas tran i_ff_retime avg i(v.xlane.xcore.vsup_ff) from=2n to=3n
meas tran i_demux_tree avg i(v.xlane.xback.vsup_dmx) from=2n to=3n
meas tran i_cml2cmos avg i(v.xlane.xback.vsup_cv) from=2n to=3n
meas tran i_cml2cmos_lv avg i(v.xlane.xback.vsup_cv_lv) from=2n to=3n
meas tran i_vcc avg i(vcc) from=2n to=3n
meas tran i_vdd avg i(vdd) from=2n to=3n

* The 2 GHz clock must swing rail to rail, or a divider did not run
meas tran ck2g_low min v(ck2g) from=2n to=3n
meas tran ck2g_high max v(ck2g) from=2n to=3n
let ck2g_swing = (ck2g_high - ck2g_low) / vdd_v

let bias_gen_mw = i_bias_gen * vcc_v * 1e3
let rx_term_mw = i_rx_term * vcc_v * 1e3
let preamp_mw = i_preamp * vcc_v * 1e3
let la1_mw = i_la1 * vcc_v * 1e3
let offset_dac_mw = i_offset_dac * vcc_v * 1e3
let la2_mw = i_la2 * vcc_v * 1e3
let la3_mw = i_la3 * vcc_v * 1e3
let ck_term_mw = i_ck_term * vcc_v * 1e3
let clk_buf_mw = i_clk_buf * vcc_v * 1e3
let ff_retime_mw = i_ff_retime * vcc_v * 1e3
let demux_tree_mw = i_demux_tree * vcc_v * 1e3
let cml2cmos_mw = (i_cml2cmos * vcc_v + i_cml2cmos_lv * vdd_v) * 1e3
let total_mw = bias_gen_mw + rx_term_mw + preamp_mw + la1_mw + offset_dac_mw + la2_mw + la3_mw + ck_term_mw + clk_buf_mw + ff_retime_mw + demux_tree_mw + cml2cmos_mw

* the supplies' own draw, against the sum of the blocks
let supply_mw = -(i_vcc * vcc_v + i_vdd * vdd_v) * 1e3
echo "bias_gen_mw = $&bias_gen_mw"
echo "rx_term_mw = $&rx_term_mw"
echo "preamp_mw = $&preamp_mw"
echo "la1_mw = $&la1_mw"
echo "offset_dac_mw = $&offset_dac_mw"
echo "la2_mw = $&la2_mw"
echo "la3_mw = $&la3_mw"
echo "ck_term_mw = $&ck_term_mw"
echo "clk_buf_mw = $&clk_buf_mw"
echo "ff_retime_mw = $&ff_retime_mw"
echo "demux_tree_mw = $&demux_tree_mw"
echo "cml2cmos_mw = $&cml2cmos_mw"
echo "total_mw = $&total_mw"
echo "supply_mw = $&supply_mw"
echo "ck2g_swing = $&ck2g_swing"
rusage time
.endc
.end
