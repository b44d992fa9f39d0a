* Tyrvik lane core: front end, clock path and retiming flip-flop

.subckt lane_core rxp rxn ckp ckn mute dac0 dac1 dac2 dac3 dac4 dac5 q_p q_n ckd_p ckd_n vbn vcc vss

* front end first, so that its mismatch draws match the scan and block-run decks
xfe rxp rxn mute dac0 dac1 dac2 dac3 dac4 dac5 la3_p la3_n vbn vcc vss front_end

* Supply branches, one zero-volt source per block, as in front_end
vsup_ck vcc vcc_ck 0
vsup_cb vcc vcc_cb 0
vsup_ff vcc vcc_ff 0

* clock path
xck ckp ckn vcc_ck vss ck_term
xcb ckp ckn ckf_p ckf_n ckd_p ckd_n vbn vcc_cb vss clk_buf

* clock wires, estimated at 0.2 fF/um over 100 um
cw_ckf_p ckf_p vss 20f
cw_ckf_n ckf_n vss 20f
cw_ckd_p ckd_p vss 20f
cw_ckd_n ckd_n vss 20f

* retiming
xff la3_p la3_n ckf_p ckf_n q_p q_n vbn vcc_ff vss ff_retime

* vbn runs across the die, estimated at 200 fF
cw_vbn vbn vss 200f

.ends lane_core
