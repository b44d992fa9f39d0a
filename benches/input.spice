* input match: rx_term with the preamplifier behind it, 100 ohm differential port

.option warn=1

* supplies
vcc vcc 0 {vdd}
vmute mute 0 0

* bias as in the lane
xbias vbn vbp vcc 0 bias_gen

* port: 50 ohm per side through the external coupling capacitors, sensed at the pad
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp scp 50
rsn sn scn 50
csp scp senp 100n
csn scn senn 100n
vsensep senp padp 0
vsensen senn padn 0
xterm padp padn ctap vcc 0 rx_term
xpre padp padn ctap mute outp outn vbn vcc 0 preamp

* la_stage1 as the preamplifier's load, with la_stage2 behind it as in the
* lane. la_stage1's emitters are left to its own tails, since the offset DAC
* that trims them is not in this bench.
xla1 outp outn la1_p la1_n la1_ep la1_en vbn vcc 0 la_stage
xla2 la1_p la1_n la2_p la2_n la2_e la2_e vbn vcc 0 la_stage

* stage-to-stage wires, estimated at 0.2 fF/um over 50 um as in the lane
cwoutp outp 0 10f
cwoutn outn 0 10f
cwla1p la1_p 0 10f
cwla1n la1_n 0 10f

* la_stage3's input and its wire behind la_stage2, 30 fF per side estimated
cla3p la2_p 0 30f
cla3n la2_n 0 30f

* the same termination alone, for the pad and ESD capacitance
vbarep barep 0 dc 0 ac 0.5
vbaren baren 0 dc 0 ac -0.5
rbarep barep bcp 50
rbaren baren bcn 50
cbp bcp bsenp 100n
cbn bcn bsenn 100n
vbsensep bsenp bpadp 0
vbsensen bsenn bpadn 0
xtermalone bpadp bpadn bctap vcc 0 rx_term

.control
ac lin 800 10meg 8g
let f = real(frequency)
let zd = (v(padp) - v(padn)) / ((i(vsensep) - i(vsensen)) / 2)
let rl = db((zd - 100) / (zd + 100))
let low = f le 4e9
let high = f ge 4e9
let rl_4g_db = vecmax(rl * low - 1000 * (1 - low))
let rl_8g_db = vecmax(rl * high - 1000 * (1 - high))

* each side is half the differential impedance
let last = length(f) - 1
let c_side_ff = imag(2 / zd[last]) / (2 * pi * f[last]) * 1e15
let zpad = (v(bpadp) - v(bpadn)) / ((i(vbsensep) - i(vbsensen)) / 2)
let c_pad_esd_ff = imag(2 / zpad[last]) / (2 * pi * f[last]) * 1e15

echo "rl_4g_db = $&rl_4g_db"
echo "rl_8g_db = $&rl_8g_db"
echo "c_side_ff = $&c_side_ff"
echo "c_pad_esd_ff = $&c_pad_esd_ff"
rusage time
.endc

.end
