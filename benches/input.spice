* input match: rx_term with the preamplifier behind it, 100 ohm differential port

.option warn=1

* supplies
vcc vcc 0 {vdd}
vmute mute 0 0

* tail bias replica, replaced by bias_gen in the lane
ibias vcc vbn 0.5m
xqbias vbn vbn ebias 0 npn13G2 Nx=1
xrbias ebias 0 0 rppd w=1e-6 l=1.28e-6 m=1 b=0
cbias vbn 0 10p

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
* la_stage input, 30 fF per side estimated
clp outp 0 30f
cln outn 0 30f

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
