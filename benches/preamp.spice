* preamp block bench: gain, bandwidth, output level and mute switch

.option warn=1

* supplies
vcc vcc 0 {vdd}
vcca vcca 0 {vdd}
vccb vccb 0 {vdd}
vmuteh muteh 0 {vdd_lv}

* tail bias replica, replaced by bias_gen in the lane
ibias vcc vbn 0.5m
xqbias vbn vbn ebias 0 npn13G2 Nx=1
xrbias ebias 0 0 rppd w=1e-6 l=1.28e-6 m=1 b=0
cbias vbn 0 10p

* live copy: 50 ohm per side through the external coupling capacitors
vsa sa 0 dc 0 ac 0.5
vna na 0 dc 0 ac -0.5
rsa sa sca 50
rna na nca 50
csa sca padpa 100n
cna nca padna 100n
xterma padpa padna ctapa vcc 0 rx_term
xpa padpa padna ctapa 0 outpa outna vbn vcca 0 preamp
* la_stage input, 30 fF per side estimated
clpa outpa 0 30f
clna outna 0 30f

* muted copy, input sensed for the switch current
vsb sb 0 dc 0 ac 0.5
vnb nb 0 dc 0 ac -0.5
rsb sb scb 50
rnb nb ncb 50
csb scb padpb 100n
cnb ncb padnb 100n
xtermb padpb padnb ctapb vcc 0 rx_term
vsensep padpb inpb 0
vsensen padnb innb 0
xpb inpb innb ctapb muteh outpb outnb vbn vccb 0 preamp
clpb outpb 0 30f
clnb outnb 0 30f

.control
op
let out_cm_v = (v(outpa) + v(outna)) / 2
let icc_ma = -i(vcca) * 1000
echo "out_cm_v = $&out_cm_v"
echo "icc_ma = $&icc_ma"

* The largest pair voltage of a device is its highest terminal less its lowest.
* The terminal nets below follow the preamp schematic and must change with it.
let lv_pair_max_v = 0
let t = vector(4)

* M1 mute switch
let t[0] = v(padpa)
let t[1] = v(xpa.gate)
let t[2] = v(padna)
let t[3] = v(ctapa)
let lv_pair_max_v = vecmax(t) - vecmin(t)
let t[0] = v(inpb)
let t[1] = v(xpb.gate)
let t[2] = v(innb)
let t[3] = v(ctapb)
let lv_pair_max_v = max(lv_pair_max_v, vecmax(t) - vecmin(t))

* M2 gate pull-up
let t[0] = v(xpa.gate)
let t[1] = v(xpa.shift)
let t[2] = v(vcca)
let t[3] = v(vcca)
let lv_pair_max_v = max(lv_pair_max_v, vecmax(t) - vecmin(t))
let t[0] = v(xpb.gate)
let t[1] = v(xpb.shift)
let t[2] = v(vccb)
let t[3] = v(vccb)
let lv_pair_max_v = max(lv_pair_max_v, vecmax(t) - vecmin(t))

* M3 gate pull-down
let t[0] = v(xpa.gate)
let t[1] = v(xpa.shift)
let t[2] = v(ctapa)
let t[3] = v(ctapa)
let lv_pair_max_v = max(lv_pair_max_v, vecmax(t) - vecmin(t))
let t[0] = v(xpb.gate)
let t[1] = v(xpb.shift)
let t[2] = v(ctapb)
let t[3] = v(ctapb)
let lv_pair_max_v = max(lv_pair_max_v, vecmax(t) - vecmin(t))

* M4 mute input
let t[0] = v(xpa.ld)
let t[1] = 0
let t[2] = 0
let t[3] = 0
let lv_pair_max_v = max(lv_pair_max_v, vecmax(t) - vecmin(t))
let t[0] = v(xpb.ld)
let t[1] = v(muteh)
let lv_pair_max_v = max(lv_pair_max_v, vecmax(t) - vecmin(t))
echo "lv_pair_max_v = $&lv_pair_max_v"

ac dec 40 10meg 100g
let f = real(frequency)
let gain = abs(v(outpa) - v(outna)) / abs(v(padpa) - v(padna))
let k = 0
while f[k] < 100e6
  let k = k + 1
end
let gain_db = 20 * log10(gain[k])

* first point below -3 dB, interpolated on a log frequency scale
let corner = gain[k] / sqrt(2)
while gain[k] > corner
  let k = k + 1
end
let fraction = (gain[k - 1] - corner) / (gain[k - 1] - gain[k])
let bw_ghz = f[k - 1] * (f[k] / f[k - 1]) ^ fraction / 1e9
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"

* 40 mVppd into a matched load is 80 mVppd behind the source resistors
let k = 0
while f[k] < 100e6
  let k = k + 1
end
let leak = abs(v(inpb) - v(innb))
let mute_leak_mvppd = 80 * leak[k]
let rsw = abs(v(inpb) - v(innb)) / abs((i(vsensep) - i(vsensen)) / 2)
let switch_ohm = rsw[k]
echo "mute_leak_mvppd = $&mute_leak_mvppd"
echo "switch_ohm = $&switch_ohm"
rusage time
.endc

.end
