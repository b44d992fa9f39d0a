* Tyrvik front end: bias, input termination, preamplifier, three limiting stages and the offset DAC

* Every bench that carries mismatch places this subcircuit first, because the
* kit draws one mismatch factor per device in the order ngspice expands them,
* and only then is a seed the same part in the scan, the block runs and the lane.
.subckt front_end padp padn mute dac0 dac1 dac2 dac3 dac4 dac5 la3_p la3_n vbn vcc vss

* bias
xbias vbn vbp vcc vss bias_gen

* data path
xrx padp padn ctap vcc vss rx_term
xpre padp padn ctap mute pre_p pre_n vbn vcc vss preamp
xla1 pre_p pre_n la1_p la1_n la1_ep la1_en vbn vcc vss la_stage
xdac la1_ep la1_en dac0 dac1 dac2 dac3 dac4 dac5 vbn vbp vcc vss offset_dac
xla2 la1_p la1_n la2_p la2_n la2_e la2_e vbn vcc vss la_stage
xla3 la2_p la2_n la3_p la3_n la3_e la3_e vbn vcc vss la_stage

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
