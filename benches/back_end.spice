* Lane back end for the demux and divider benches: clock pad to the eight converters
* Needs div2.spice, demux_1to2.spice, demux_tree.spice and tyrvik_lane.spice; the including deck places clock_in.spice beside it.
* The including deck drives the flip-flop's data at dsp and dsn.

* Supplies, one source for the back end's current
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}
vback vcc vcc_back 0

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
