Supply power of each CML block of the lane, clock running and data at rest
.include $ROOT/spice/div2.spice
.include $ROOT/spice/demux_1to2.spice
.include $ROOT/spice/demux_tree.spice
.include $ROOT/channel/channel.spice

* Supplies, one sensed branch per block
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}
vs_bias vcc vcc_bias 0
vs_rx_term vcc vcc_rx_term 0
vs_preamp vcc vcc_preamp 0
vs_la1 vcc vcc_la1 0
vs_offset_dac vcc vcc_offset_dac 0
vs_la2 vcc vcc_la2 0
vs_la3 vcc vcc_la3 0
vs_ck_term vcc vcc_ck_term 0
vs_clk_buf vcc vcc_clk_buf 0
vs_ff_retime vcc vcc_ff_retime 0
vs_demux vcc vcc_demux 0
vs_conv vcc vcc_conv 0
vs_conv_lv vdd vdd_conv 0

* The lane's nodes need a path to ground for Newton, as in the lane bench
.option rshunt=1e9

* Bench driver at rest behind 50 ohm per side and the channel, as in the
* lane; the channel's coupling capacitors block DC
vdata_p drv_p 0 0
vdata_n drv_n 0 0
rdrv_p drv_p src_p 50
rdrv_n drv_n src_n 50
xchannel src_p src_n rxp rxn channel

* 16 GHz clock at 300 mVppd behind 50 ohm per side, AC-coupled, as in use.
* With the clock at rest every divider latch sat at its balanced point and
* the run stalled there, in the first level's latch at tt.
.param clock_amplitude=0.15
vck_p ck_src_p 0 sin(0 {clock_amplitude} 16g 0 0 0)
vck_n ck_src_n 0 sin(0 {clock_amplitude} 16g 0 0 180)
rck_p ck_src_p ck_ac_p 50
rck_n ck_src_n ck_ac_n 50
cck_p ck_ac_p ckp 100n
cck_n ck_ac_n ckn 100n

* Logic inputs: mute off, offset code 32
vmute mute 0 0
vdac0 dac0 0 0
vdac1 dac1 0 0
vdac2 dac2 0 0
vdac3 dac3 0 0
vdac4 dac4 0 0
vdac5 dac5 0 {vdd_lv}

* Bias
xbias vbn vbp vcc_bias 0 bias_gen

* Data front end
xrx rxp rxn ctap vcc_rx_term 0 rx_term
xpre rxp rxn ctap mute pre_p pre_n vbn vcc_preamp 0 preamp
xla1 pre_p pre_n la1_p la1_n la1_ep la1_en vbn vcc_la1 0 la_stage
xdac la1_ep la1_en dac0 dac1 dac2 dac3 dac4 dac5 vbn vbp vcc_offset_dac 0 offset_dac
xla2 la1_p la1_n la2_p la2_n la2_e la2_e vbn vcc_la2 0 la_stage
xla3 la2_p la2_n la3_p la3_n la3_e la3_e vbn vcc_la3 0 la_stage

* Clock path and retiming
xck ckp ckn vcc_ck_term 0 ck_term
xcb ckp ckn ckf_p ckf_n ckd_p ckd_n vbn vcc_clk_buf 0 clk_buf
xff la3_p la3_n ckf_p ckf_n q_p q_n vbn vcc_ff_retime 0 ff_retime

* Demultiplexer and converters
xdmx q_p q_n ckd_p ckd_n
+ dm0_p dm0_n dm1_p dm1_n dm2_p dm2_n dm3_p dm3_n dm4_p dm4_n dm5_p dm5_n dm6_p dm6_n dm7_p dm7_n
+ ck2_p ck2_n vbn vcc_demux 0 demux_tree
xcv0 dm0_p dm0_n d0 vbn vcc_conv vdd_conv 0 cml2cmos
xcv1 dm1_p dm1_n d1 vbn vcc_conv vdd_conv 0 cml2cmos
xcv2 dm2_p dm2_n d2 vbn vcc_conv vdd_conv 0 cml2cmos
xcv3 dm3_p dm3_n d3 vbn vcc_conv vdd_conv 0 cml2cmos
xcv4 dm4_p dm4_n d4 vbn vcc_conv vdd_conv 0 cml2cmos
xcv5 dm5_p dm5_n d5 vbn vcc_conv vdd_conv 0 cml2cmos
xcv6 dm6_p dm6_n d6 vbn vcc_conv vdd_conv 0 cml2cmos
xcv7 dm7_p dm7_n d7 vbn vcc_conv vdd_conv 0 cml2cmos
xcvk ck2_p ck2_n ck2g vbn vcc_conv vdd_conv 0 cml2cmos

.control
set num_threads=1

* The last half of 1 ns at rest, long after every block's own edges, on the
* lane bench's one solver setting
option method=gear
tran 0.5p 1n 0 1p
meas tran vcc_v avg v(vcc) from=0.5n to=1n
meas tran vdd_v avg v(vdd) from=0.5n to=1n
meas tran i_bias_gen avg i(vs_bias) from=0.5n to=1n
meas tran i_rx_term avg i(vs_rx_term) from=0.5n to=1n
meas tran i_preamp avg i(vs_preamp) from=0.5n to=1n
meas tran i_la1 avg i(vs_la1) from=0.5n to=1n
meas tran i_offset_dac avg i(vs_offset_dac) from=0.5n to=1n
meas tran i_la2 avg i(vs_la2) from=0.5n to=1n
meas tran i_la3 avg i(vs_la3) from=0.5n to=1n
meas tran i_ck_term avg i(vs_ck_term) from=0.5n to=1n
meas tran i_clk_buf avg i(vs_clk_buf) from=0.5n to=1n
meas tran i_ff_retime avg i(vs_ff_retime) from=0.5n to=1n
meas tran i_demux_tree avg i(vs_demux) from=0.5n to=1n
meas tran i_conv avg i(vs_conv) from=0.5n to=1n
meas tran i_conv_lv avg i(vs_conv_lv) from=0.5n to=1n
meas tran i_vcc avg i(vcc) from=0.5n to=1n
meas tran i_vdd avg i(vdd) from=0.5n to=1n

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
let cml2cmos_mw = (i_conv * vcc_v + i_conv_lv * vdd_v) * 1e3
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
.endc
.end
