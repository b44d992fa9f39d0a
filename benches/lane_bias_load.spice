* What bias_gen drives in the lane, counted on the lane's netlist
* vbn: 43 tail units of 0.5 mA, 3 of 0.25 mA, 27 converter tails, the DAC's
* unit and the six clock follower sinks; vbp: the DAC's PTAT mirror.
* Every tail's collector sits one pair VBE under an EF-level input, as in a
* CML stage, so that the tails saturate while the supply is low.

.subckt tail_unit vbn ctail vss l=1.28e-6
xq ctail vbn e vss npn13G2 Nx=1
xr e vss vss rppd w=1e-6 l={l} m=1 b=0
.ends

.subckt tail_units5 vbn ctail vss l=1.28e-6
xu1 vbn ctail vss tail_unit l={l}
xu2 vbn ctail vss tail_unit l={l}
xu3 vbn ctail vss tail_unit l={l}
xu4 vbn ctail vss tail_unit l={l}
xu5 vbn ctail vss tail_unit l={l}
.ends

.subckt follower_sink vbn ctail vss
xq ctail vbn e vss npn13G2 Nx=6
xr e vss vss rppd w=6e-6 l=1.28e-6 m=1 b=0
.ends

.subckt lane_bias_load vbn vbp vcc vss
bctail ctail vss v = max(v(vcc, vss) - 1.85, 0)

* 0.5 mA units, 8 x 5 + 3
xh1 vbn ctail vss tail_units5
xh2 vbn ctail vss tail_units5
xh3 vbn ctail vss tail_units5
xh4 vbn ctail vss tail_units5
xh5 vbn ctail vss tail_units5
xh6 vbn ctail vss tail_units5
xh7 vbn ctail vss tail_units5
xh8 vbn ctail vss tail_units5
xh9 vbn ctail vss tail_unit
xh10 vbn ctail vss tail_unit
xh11 vbn ctail vss tail_unit

* 0.25 mA units of la_stage
xq1 vbn ctail vss tail_unit l=2.56e-6
xq2 vbn ctail vss tail_unit l=2.56e-6
xq3 vbn ctail vss tail_unit l=2.56e-6

* Converter tails, three in each of nine
xc1 vbn ctail vss tail_units5 l=7.5e-6
xc2 vbn ctail vss tail_units5 l=7.5e-6
xc3 vbn ctail vss tail_units5 l=7.5e-6
xc4 vbn ctail vss tail_units5 l=7.5e-6
xc5 vbn ctail vss tail_units5 l=7.5e-6
xc6 vbn ctail vss tail_unit l=7.5e-6
xc7 vbn ctail vss tail_unit l=7.5e-6

* DAC unit
xd1 vbn ctail vss tail_unit l=9.9e-6

* Clock follower sinks, two in each of three
xf1 vbn ctail vss follower_sink
xf2 vbn ctail vss follower_sink
xf3 vbn ctail vss follower_sink
xf4 vbn ctail vss follower_sink
xf5 vbn ctail vss follower_sink
xf6 vbn ctail vss follower_sink

* vbn across the die and the DAC's switch gates, est.
cvbn vbn vss 200f

* DAC's PTAT mirror, its load and its decoupling, and 50 fF of wire, est.
xmdac rd vbp vcc vcc sg13_lv_pmos w=32u l=2u ng=1 m=4
xrdac rd vss vss rppd w=1e-6 l=21.4e-6 m=1 b=0
xcdac vbp vcc cap_cmim w=10e-6 l=10e-6 m=1
cvbp vbp vss 50f
.ends
