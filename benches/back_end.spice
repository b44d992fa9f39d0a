* Lane back end for the demux and divider benches: clock pad to the eight converters
* Needs div2.spice, demux_1to2.spice, demux_tree.spice and tyrvik_lane.spice.
* The including deck drives the flip-flop's data at dsp and dsn.

* Supplies, one source for the back end's current
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}
vback vcc vcc_back 0

* Bias as in the lane, with the wire load of vbn across the die, est.
xbias vbn vbp vcc 0 bias_gen
cvbn vbn 0 200f

* 16 GHz sine, 300 mVppd into a matched 100 ohm load, AC-coupled outside the die
vckp ckp_src 0 sin(0 0.15 16g 0 0 0)
vckn ckn_src 0 sin(0 0.15 16g 0 0 180)
rckp ckp_src ckp_ac 50
rckn ckn_src ckn_ac 50
ccp ckp_ac padp 100n
ccn ckn_ac padn 100n
xterm padp padn vcc 0 ck_term
xbuf padp padn ckfp ckfn ckdp ckdn vbn vcc 0 clk_buf

* Clock wires as in the lane, 0.2 fF/um over 100 um est.
cckfp ckfp 0 20f
cckfn ckfn 0 20f
cckdp ckdp 0 20f
cckdn ckdn 0 20f

* Retiming flip-flop, its data at EF level behind a follower's 40 ohm est.
rdp dsp dp 40
rdn dsn dn 40
xff dp dn ckfp ckfn qp qn vbn vcc 0 ff_retime
cqp qp 0 10f
cqn qn 0 10f

* Demux tree and converters as in the lane, with their own 2.5 V supply
xback qp qn ckdp ckdn o0 o1 o2 o3 o4 o5 o6 o7 ock2 vbn vcc_back vdd 0 lane_back

* deser8 inputs, est.
co0 o0 0 5f
co1 o1 0 5f
co2 o2 0 5f
co3 o3 0 5f
co4 o4 0 5f
co5 o5 0 5f
co6 o6 0 5f
co7 o7 0 5f
cock2 ock2 0 5f
