Offset DAC code steps across the worst carries, preamplifier muted, la_stage1 output settling
.include $ROOT/spice/front_end.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option warn=1

* supplies
vcc vcc 0 {vdd}
vlv lv 0 {vdd_lv}
vmute mute 0 {vdd_lv}

* front end, muted behind a quiet 100 ohm host
xfe padp padn mute d0 d1 d2 d3 d4 d5 la3_p la3_n vbn vcc 0 front_end
rhost padp padn 100

* ff_retime data pair, est. 30 fF per side
cff_p la3_p 0 30f
cff_n la3_n 0 30f

* vbn across the die, est. 200 fF
cw_vbn vbn 0 200f

* ramp aid on the nodes that float at low rail, zero from 80% of the rail on
* rail is loaded, because KLU refused the held start's .ic on a node that a
* source alone drives ("out of memory")
brail rail 0 v = v(vcc) / {vdd}
rrail rail 0 1meg
* {AID}

* Code 15, 16, 15, 31, 32, 31, one code every 5 ns from 1 ns, with 50 ps edges.
* Bits 0 to 3 move together, so one source serves them.
vcode03 code03 0 pwl(0 {vdd_lv} 1n {vdd_lv} 1.05n 0 6n 0 6.05n {vdd_lv} 16n {vdd_lv} 16.05n 0 21n 0 21.05n {vdd_lv})
vcode4 code4 0 pwl(0 0 1n 0 1.05n {vdd_lv} 6n {vdd_lv} 6.05n 0 11n 0 11.05n {vdd_lv} 16n {vdd_lv} 16.05n 0
+ 21n 0 21.05n {vdd_lv})
vcode5 code5 0 pwl(0 0 16n 0 16.05n {vdd_lv} 21n {vdd_lv} 21.05n 0)

* code register outputs, kit buffers on vdd_lv
xbuf0 b0 code03 lv 0 sg13g2_buf_1
xbuf1 b1 code03 lv 0 sg13g2_buf_1
xbuf2 b2 code03 lv 0 sg13g2_buf_1
xbuf3 b3 code03 lv 0 sg13g2_buf_1
xbuf4 b4 code4 lv 0 sg13g2_buf_1
xbuf5 b5 code5 lv 0 sg13g2_buf_1

* code wires from the logic, est. 0.2 fF/um over 100 um and 20 ohm
rw0 b0 d0 20
rw1 b1 d1 20
rw2 b2 d2 20
rw3 b3 d3 20
rw4 b4 d4 20
rw5 b5 d5 20
cw_d0 d0 0 20f
cw_d1 d1 0 20f
cw_d2 d2 0 20f
cw_d3 d3 0 20f
cw_d4 d4 0 20f
cw_d5 d5 0 20f

.control
save xfe.la1_p xfe.la1_n d0 d4 d5 xfe.xdac.dd0 xfe.xdac.dd4 xfe.xdac.dd5 xfe.xdac.db5 vbn
tran 1p 26n 0 5p

let la1 = v(xfe.la1_p) - v(xfe.la1_n)

* Each step's final value is its window's last 0.5 ns, and one step is the
* distance between the two codes' final values.
compose starts values 1n 6n 16n 21n
let settle_ns = 0
let step_min_mv = 1e3
let glitch_lsb = 0
let index = 0
foreach step 15_16 16_15 31_32 32_31
  let start = starts[index]
  let finish = start + 5n
  let ahead = start - 0.5n
  let tail = finish - 0.5n
  meas tran before avg la1 from=$&ahead to=$&start
  meas tran after avg la1 from=$&tail to=$&finish
  let half = abs(after - before) / 2
  let error = abs(la1 - after)
  * a failed meas keeps its old value, so each starts from zero
  let settled = 0
  meas tran settled when error=$&half fall=last from=$&start to=$&finish
  if settled <= start
    echo "error: la1 never settles after step $step"
  end
  meas tran peak max error from=$&start to=$&finish
  let settle = (settled - start) * 1e9
  let step_mv = 2 * half * 1e3
  let peak_lsb = peak / (2 * half)
  if settle > settle_ns
    let settle_ns = settle
  end
  if step_mv < step_min_mv
    let step_min_mv = step_mv
  end
  if peak_lsb > glitch_lsb
    let glitch_lsb = peak_lsb
  end
  echo "settle_{$step}_ns = $&settle"
  echo "step_{$step}_mv = $&step_mv"
  echo "glitch_{$step}_lsb = $&peak_lsb"
  let index = index + 1
end

echo "settle_ns = $&settle_ns"
echo "step_min_mv = $&step_min_mv"
echo "glitch_lsb = $&glitch_lsb"
rusage time
.endc

.end
