* front end small signal: pad to preamplifier and la_stage1 to la_stage3, retiming flip-flop as load
.include $ROOT/spice/front_end.spice

.option warn=1

* front end
xfe padp padn mute d0 d1 d2 d3 d4 d5 la3_p la3_n vbn vcc 0 front_end

* retiming flip-flop on la3, its clock held with the master tracking
xff la3_p la3_n ckp ckn qp qn vbn vcc 0 ff_retime

* vbn across the die, estimated at 200 fF
cw_vbn vbn 0 200f

* supplies, mute off
vcc vcc 0 {vdd}
vmute mute 0 0

* offset code 32
* The nominal part has no mismatch, and the DAC is balanced at code 32 by its
* dummy unit, so code 32 is the code nearest its zero. la1_dc_mv shows it.
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd_lv}

* clock at ckf's tt levels (0.767 V common mode, 0.73 Vppd), ckn high
* The master's data pair is on while ckn is high, which is the heavier of the
* two loads the flip-flop puts on la3.
vckp ckp 0 0.584
vckn ckn 0 0.950

* host: 50 ohm per side through the external coupling capacitors
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp scp 50
rsn sn scn 50
csp scp padp 100n
csn scn padn 100n

.control
op
let la1_dc = (v(xfe.la1_p) - v(xfe.la1_n)) * 1e3
echo "la1_dc_mv = $&la1_dc"

ac dec 40 10meg 200g
let pre = v(xfe.pre_p, xfe.pre_n) / v(padp, padn)
let chain = v(la3_p, la3_n) / v(xfe.pre_p, xfe.pre_n)
let pre_db = db(pre)
let chain_db = db(chain)
let pre_low_db = pre_db[0]
let chain_low_db = chain_db[0]
let pre_cut = pre_low_db - 3
let chain_cut = chain_low_db - 3
meas ac f_pre when pre_db = pre_cut fall=1
meas ac f_chain when chain_db = chain_cut fall=1
let preamp_bw = f_pre / 1e9
let la_bw = f_chain / 1e9
let pre_peak = vecmax(pre_db) - pre_low_db
let chain_peak = vecmax(chain_db) - chain_low_db
echo "preamp_gain_db = $&pre_low_db"
echo "preamp_peak_db = $&pre_peak"
echo "preamp_bw_ghz = $&preamp_bw"
echo "la_gain_db = $&chain_low_db"
echo "la_peak_db = $&chain_peak"
echo "la_bw_ghz = $&la_bw"
rusage time
.endc

.end
