* Tyrvik lane core: bias, front end, clock path and retiming flip-flop

.subckt lane_core rxp rxn ckp ckn mute dac0 dac1 dac2 dac3 dac4 dac5 q_p q_n ckd_p ckd_n vbn vcc vss

* bias
xbias vbn vbp vcc vss bias_gen

* data front end
xrx rxp rxn ctap vcc vss rx_term
xpre rxp rxn ctap mute pre_p pre_n vbn vcc vss preamp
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

* clock path
xck ckp ckn vcc vss ck_term
xcb ckp ckn ckf_p ckf_n ckd_p ckd_n vbn vcc vss clk_buf

* clock wires, estimated at 0.2 fF/um over 100 um
cw_ckf_p ckf_p vss 20f
cw_ckf_n ckf_n vss 20f
cw_ckd_p ckd_p vss 20f
cw_ckd_n ckd_n vss 20f

* retiming
xff la3_p la3_n ckf_p ckf_n q_p q_n vbn vcc vss ff_retime

* vbn runs across the die, estimated at 200 fF
cw_vbn vbn vss 200f

.ends lane_core
