* Tyrvik front end: bias, input termination, preamplifier, three limiting stages and the offset DAC

* Every bench that carries mismatch places this subcircuit first, because the
* kit draws one mismatch factor per device in the order ngspice expands them,
* and only then is a seed the same part in the scan, the block runs and the lane.
.subckt front_end padp padn mute dac0 dac1 dac2 dac3 dac4 dac5 la3_p la3_n vbn vcc vss

* Supply branches
* Each block takes vcc through a zero-volt source of its own, so that a deck
* can read the block's supply current as i(v.xfe.vsup_pre) and the like.
vsup_bias vcc vcc_bias 0
vsup_rx vcc vcc_rx 0
vsup_pre vcc vcc_pre 0
vsup_la1 vcc vcc_la1 0
vsup_dac vcc vcc_dac 0
vsup_la2 vcc vcc_la2 0
vsup_la3 vcc vcc_la3 0

* bias
xbias vbn vbp vcc_bias vss bias_gen

* data path
xrx padp padn ctap vcc_rx vss rx_term
xpre padp padn ctap mute pre_p pre_n vbn vcc_pre vss preamp
xla1 pre_p pre_n la1_p la1_n la1_ep la1_en vbn vcc_la1 vss la_stage
xdac la1_ep la1_en dac0 dac1 dac2 dac3 dac4 dac5 vbn vbp vcc_dac vss offset_dac
xla2 la1_p la1_n la2_p la2_n la2_e la2_e vbn vcc_la2 vss la_stage
xla3 la2_p la2_n la3_p la3_n la3_e la3_e vbn vcc_la3 vss la_stage

* stage-to-stage wires, estimated at 0.2 fF/um over 50 um
cw_pre_p pre_p vss 10f
cw_pre_n pre_n vss 10f
cw_la1_p la1_p vss 10f
cw_la1_n la1_n vss 10f
cw_la2_p la2_p vss 10f
cw_la2_n la2_n vss 10f
cw_la3_p la3_p vss 10f
cw_la3_n la3_n vss 10f

* vbp from bias_gen to the DAC, estimated at 50 fF
cw_vbp vbp vss 50f

.ends front_end
