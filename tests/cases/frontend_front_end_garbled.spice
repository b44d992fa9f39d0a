* front end whose DAC line lost its continuation mark
.subckt front_end padp padn mute dac0 dac1 dac2 dac3 dac4 dac5 la3_p la3_n vbn vcc vss
xbias vbn vbp vcc vss bias_gen
xrx padp padn ctap vcc vss rx_term
xpre padp padn ctap mute pre_p pre_n vbn vcc vss preamp
xla1 pre_p pre_n la1_p la1_n la1_ep la1_en vbn vcc vss la_stage
xdac la1_ep la1_en dac0 dac1 dac2
 dac3 dac4 dac5 vbn vbp vcc vss offset_dac
xla2 la1_p la1_n la2_p la2_n la2_e la2_e vbn vcc vss la_stage
xla3 la2_p la2_n la3_p la3_n la3_e la3_e vbn vcc vss la_stage
cw_vbp vbp vss 50f
.ends front_end
