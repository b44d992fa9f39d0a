* Tyrvik front end: raw offset, DAC reach and la_stage1 gain at DC

.option warn=1

* supplies
vcc vcc 0 {vdd}
vlv lv 0 {vdd_lv}

* quiet host input: centre tap and a differential source behind 50 ohm per side
vct ctap 0 {vdd/2}
vid sp ctap 0
eid sn ctap sp ctap -1
rsp sp inp 50
rsn sn inn 50
vmute mute 0 0

* offset code, set in the control block
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0

* chain
xbias vbn vcc 0 bias_gen
xpre inp inn ctap mute pre_p pre_n vbn vcc 0 preamp
xla1 pre_p pre_n la1_p la1_n la1_ep la1_en vbn vcc 0 la_stage
xdac la1_ep la1_en d0 d1 d2 d3 d4 d5 vbn vcc 0 offset_dac
xla2 la1_p la1_n la2_p la2_n la2_e la2_e vbn vcc 0 la_stage
xla3 la2_p la2_n la3_p la3_n la3_e la3_e vbn vcc 0 la_stage

* stage-to-stage wires, est. 10 fF per side
cw_pre_p pre_p 0 10f
cw_pre_n pre_n 0 10f
cw_la1_p la1_p 0 10f
cw_la1_n la1_n 0 10f
cw_la2_p la2_p 0 10f
cw_la2_n la2_n 0 10f
cw_la3_p la3_p 0 10f
cw_la3_n la3_n 0 10f

* ff_retime data pair, est. 30 fF per side
cff_p la3_p 0 30f
cff_n la3_n 0 30f

* vbn across the die, est. 200 fF
cw_vbn vbn 0 200f

.control
define mx(x1, x2) (x1 + x2 + abs(x1 - x2)) / 2
define mn(x1, x2) (x1 + x2 - abs(x1 - x2)) / 2
define span(t1, t2, t3, t4) mx(mx(t1, t2), mx(t3, t4)) - mn(mn(t1, t2), mn(t3, t4))

op
let icc_ma = -i(vcc) * 1000
echo "icc_ma = $&icc_ma"
set vlv = "$&v(lv)"
set zeros = ( )
set slopes = ( )
set pairs = ( )

* The input that zeroes la3 is interpolated on a DC sweep at each code, and
* la_stage1 gain is the slope of its output over the preamp output there.
foreach code 0 32 63
  let word = $code
  let level = $vlv * (floor(word / 1) - 2 * floor(word / 2))
  alter vd0 dc = $&level
  let level = $vlv * (floor(word / 2) - 2 * floor(word / 4))
  alter vd1 dc = $&level
  let level = $vlv * (floor(word / 4) - 2 * floor(word / 8))
  alter vd2 dc = $&level
  let level = $vlv * (floor(word / 8) - 2 * floor(word / 16))
  alter vd3 dc = $&level
  let level = $vlv * (floor(word / 16) - 2 * floor(word / 32))
  alter vd4 dc = $&level
  let level = $vlv * (floor(word / 32) - 2 * floor(word / 64))
  alter vd5 dc = $&level

  dc vid -0.08 0.08 0.001
  let vin = v(inp) - v(inn)
  let vout = v(la3_p) - v(la3_n)
  let slope = deriv(v(la1_p) - v(la1_n)) / deriv(v(pre_p) - v(pre_n))

  * A sweep without a sign change runs off the end of the vector and fails.
  let n = 1
  while vout[n - 1] * vout[n] > 0
    let n = n + 1
  end
  let w = vout[n - 1] / (vout[n - 1] - vout[n])
  let vin_zero = vin[n - 1] + w * (vin[n] - vin[n - 1])
  let slope_zero = slope[n - 1] + w * (slope[n] - slope[n - 1])
  set zeros = ( $zeros $&vin_zero )
  set slopes = ( $slopes $&slope_zero )

  * largest terminal-pair voltage of the sg13_lv devices
  op
  let pair = span(v(xdac.pg), v(xdac.pg), v(vcc), v(vcc))
  let pair = mx(pair, span(v(xdac.rd), v(xdac.pg), v(vcc), v(vcc)))
  let pair = mx(pair, span(v(xdac.ng), v(xdac.ng), 0, 0))
  let pair = mx(pair, span(v(la1_en), v(xdac.ng), 0, 0))
  foreach bit 0 1 2 3 4 5
    let pair = mx(pair, span(v(xdac.x$bit), v(xdac.ng), 0, 0))
    let pair = mx(pair, span(v(la1_ep), v(d$bit), v(xdac.x$bit), 0))
    let pair = mx(pair, span(v(la1_en), v(xdac.db$bit), v(xdac.x$bit), 0))
    let pair = mx(pair, span(v(xdac.db$bit), v(d$bit), v(vbn), v(vbn)))
    let pair = mx(pair, span(v(xdac.db$bit), v(d$bit), 0, 0))
  end
  let pair = mx(pair, span(v(xbias.c1), v(xbias.ng1), v(vcc), v(vcc)))
  let pair = mx(pair, span(v(xbias.ng1), v(xbias.ng1), v(vcc), v(vcc)))
  let pair = mx(pair, span(v(xbias.y), v(xbias.ng2), v(vcc), v(vcc)))
  let pair = mx(pair, span(v(xbias.ng2), v(xbias.ng2), v(vcc), v(vcc)))
  let pair = mx(pair, span(v(xbias.r), v(xbias.ng1), v(vcc), v(vcc)))
  let pair = mx(pair, span(v(xbias.r), v(xbias.ng2), v(vcc), v(vcc)))
  set pairs = ( $pairs $&pair )
end

* zero points are listed for codes 0, 32 and 63
let reach_code0_mv = ($zeros[1] - $zeros[2]) * 1000
let reach_code32_mv = $zeros[2] * 1000
let reach_code63_mv = ($zeros[3] - $zeros[2]) * 1000
let trim_range_mv = mn(abs(reach_code0_mv), abs(reach_code63_mv))
let offset_raw_mv = reach_code32_mv
let dac_step_mv = abs($zeros[3] - $zeros[1]) * 1000 / 63
let la1_gain_db_code0 = 20 * log10(abs($slopes[1]))
let la1_gain_db_code32 = 20 * log10(abs($slopes[2]))
let la1_gain_db_code63 = 20 * log10(abs($slopes[3]))
let lv_pair_max_v = mx(mx($pairs[1], $pairs[2]), $pairs[3])
echo "reach_code0_mv = $&reach_code0_mv"
echo "reach_code32_mv = $&reach_code32_mv"
echo "reach_code63_mv = $&reach_code63_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "offset_raw_mv = $&offset_raw_mv"
echo "dac_step_mv = $&dac_step_mv"
echo "la1_gain_db_code0 = $&la1_gain_db_code0"
echo "la1_gain_db_code32 = $&la1_gain_db_code32"
echo "la1_gain_db_code63 = $&la1_gain_db_code63"
echo "lv_pair_max_v = $&lv_pair_max_v"
.endc

.end
