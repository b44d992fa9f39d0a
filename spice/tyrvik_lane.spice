* Tyrvik receive lane, pad to 1.2 V CMOS bits

* Back end: demultiplexer and CML to CMOS converters, eight data and the 2 GHz clock
.subckt lane_back q_p q_n ckd_p ckd_n d0 d1 d2 d3 d4 d5 d6 d7 ck2g vbn vcc vdd vss

* Supply branches, one zero-volt source per block and supply, as in front_end
vsup_dmx vcc vcc_dmx 0
vsup_cv vcc vcc_cv 0
vsup_cv_lv vdd vdd_cv 0

xdmx q_p q_n ckd_p ckd_n
+ dm0_p dm0_n dm1_p dm1_n dm2_p dm2_n dm3_p dm3_n dm4_p dm4_n dm5_p dm5_n dm6_p dm6_n dm7_p dm7_n
+ ck2_p ck2_n vbn vcc_dmx vss demux_tree

xcv0 dm0_p dm0_n d0 vbn vcc_cv vdd_cv vss cml2cmos
xcv1 dm1_p dm1_n d1 vbn vcc_cv vdd_cv vss cml2cmos
xcv2 dm2_p dm2_n d2 vbn vcc_cv vdd_cv vss cml2cmos
xcv3 dm3_p dm3_n d3 vbn vcc_cv vdd_cv vss cml2cmos
xcv4 dm4_p dm4_n d4 vbn vcc_cv vdd_cv vss cml2cmos
xcv5 dm5_p dm5_n d5 vbn vcc_cv vdd_cv vss cml2cmos
xcv6 dm6_p dm6_n d6 vbn vcc_cv vdd_cv vss cml2cmos
xcv7 dm7_p dm7_n d7 vbn vcc_cv vdd_cv vss cml2cmos
xcvk ck2_p ck2_n ck2g vbn vcc_cv vdd_cv vss cml2cmos

.ends lane_back

.subckt tyrvik_lane rxp rxn ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 ck2g mute dac0 dac1 dac2 dac3 dac4 dac5 vcc vdd vss

xcore rxp rxn ckp ckn mute dac0 dac1 dac2 dac3 dac4 dac5 q_p q_n ckd_p ckd_n vbn vcc vss lane_core

* flip-flop to first demux level, estimated at 0.2 fF/um over 50 um
cw_q_p q_p vss 10f
cw_q_n q_n vss 10f

xback q_p q_n ckd_p ckd_n d0 d1 d2 d3 d4 d5 d6 d7 ck2g vbn vcc vdd vss lane_back

.ends tyrvik_lane
