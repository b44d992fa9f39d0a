Retiming flip-flop on the real clock buffer, loaded by the first demux level
.include $ROOT/spice/div2.spice
.include $ROOT/spice/demux_1to2.spice
.include $ROOT/benches/clock_in.spice
.include $ROOT/benches/tree_head.spice
.option warn=1

* Data edge time, amplitude per side and 0-100% edge time
.param tedge=500p amp=0.125 tedge_rise=15p
.param dcm={vdd-0.95}

* Supplies, one source per block for its current
vcc vcc 0 {vdd}
vff vcc vcc_ff 0

* Data at EF level behind a follower's 40 ohm est. It sits at zero differential
* until tsmall, about five clock cycles before the sampling edge, then takes the step's
* low level and steps up at tedge. benches/ff_retime.py holds every node at the
* operating point of this zero-differential start.
.param tsmall=150p
vdp dsp 0 pwl(0 {dcm} {tsmall} {dcm} {tsmall+tedge_rise} {dcm-amp} {tedge} {dcm-amp} {tedge+tedge_rise} {dcm+amp})
vdn dsn 0 pwl(0 {dcm} {tsmall} {dcm} {tsmall+tedge_rise} {dcm+amp} {tedge} {dcm+amp} {tedge+tedge_rise} {dcm-amp})
rdp dsp dp 40
rdn dsn dn 40

* Block under test
xff dp dn ckfp ckfn qp qn vbn vcc_ff 0 ff_retime

.control
set num_threads=1
save dp dn ckfp ckfn qp qn vff#branch
save xff.med xff.mer xff.sed xff.ser

* Clock edge that samples, the tenth rising ckf crossing
alterparam tedge = 2n
reset
tran 0.25p 0.7n 0 2p
let ckf = v(ckfp) - v(ckfn)
meas tran t_ck when ckf=0 rise=10
set tck = $&t_ck
let t_centre = t_ck - 31.25p - 7.5p
set tcentre = $&t_centre

* Full swing with the data crossing half a UI ahead of the sampling edge
alterparam amp = 0.125
alterparam tedge = $tcentre
reset
tran 0.25p 0.8n 0 2p
let qd = v(qp) - v(qn)
meas tran t_q when qd=0 cross=1 from=$tck
let clk_q = (t_q - $tck) * 1e12
set clk_q_ps = $&clk_q
let iff = vff#branch
meas tran iff_avg avg iff from=$tck to=0.8n
let icc = iff_avg * 1e3
set ff_icc_ma = $&icc
let gd_mmd = v(xff.med) - v(ckfn)
let gd_mmr = v(xff.mer) - v(ckfp)
let gd_msd = v(xff.sed) - v(ckfp)
let gd_msr = v(xff.ser) - v(ckfn)
let gate_p = v(ckfp)
let gate_n = v(ckfn)
let drain_mmd = v(xff.med)
let drain_mmr = v(xff.mer)
let drain_msd = v(xff.sed)
let drain_msr = v(xff.ser)
let lv_max = 0
foreach pair gd_mmd gd_mmr gd_msd gd_msr gate_p gate_n drain_mmd drain_mmr drain_msd drain_msr
  let peak = vecmax(abs($pair))
  if peak > lv_max
    let lv_max = peak
  end
end
set lv_pair_max_v = $&lv_max

* 30 mVppd at the eye centre
alterparam amp = 0.0075
reset
tran 0.25p 0.8n 0 2p
let qd = v(qp) - v(qn)
meas tran t_q30 when qd=0 cross=1 from=$tck
let decide = (t_q30 - $tck) * 1e12
set decide_ps = $&decide

* Aperture, bisection on the data edge with full swing
* aperture_ps is the data crossing at dp/dn minus the rising ckf crossing at
* the flip-flop pins. A negative value means the edge that flips the captured
* bit leads the clock. Data edges belong half a UI away from this point.
alterparam amp = 0.125
let early_v = $tck - 31.25p
let late_v = $tck + 31.25p
set early = $&early_v
set late = $&late_v
let t_look_v = $tck + 50p
set t_look = $&t_look_v
repeat 8
  let mid = ($early + $late) / 2
  set tmid = $&mid
  alterparam tedge = $tmid
  reset
  tran 0.25p 0.75n 0 2p
  let qd = v(qp) - v(qn)
  meas tran q_look find qd at=$t_look
  if q_look > 0
    set early = $tmid
  else
    set late = $tmid
  end
end
let mid = ($early + $late) / 2
set tmid = $&mid
alterparam tedge = $tmid
reset
tran 0.25p 0.75n 0 2p
let dd = v(dp) - v(dn)
meas tran t_data when dd=0 cross=1 from=$early
let aperture = (t_data - $tck) * 1e12
set aperture_ps = $&aperture

echo "lv_pair_max_v = $lv_pair_max_v"
echo "decide_ps = $decide_ps"
echo "clk_q_ps = $clk_q_ps"
echo "aperture_ps = $aperture_ps"
echo "ff_icc_ma = $ff_icc_ma"
.endc
.end
