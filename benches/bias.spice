Bias start-up on a 100 ns supply ramp, loaded as in the lane
.include $ROOT/benches/lane_bias_load.spice
.option warn=1

* The DC value is the full supply, for the reference operating point; the
* transient starts from every node at zero and ramps from 10 ns to 110 ns.
.param tstart=10n tramp=100n
vcc vcc 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})

xbias vbn vbp vcc 0 bias_gen
xload vbn vbp vcc 0 lane_bias_load

* Steers the reference operating point to the running state, so that a core
* that can also rest at zero current is compared with its running state
.nodeset v(vbn)=0.9 v(vbp)={vdd-1}

.control
set num_threads=1
save vbn vbp vcc
op
let vbn_ref = v(vbn)
let vbp_ref = v(vbp)
set vbn_ref_v = $&vbn_ref
set vbp_ref_v = $&vbp_ref
let full = v(vcc)
let step = full / 100
set full_v = $&full
set step_v = $&step

* Supply brought up in DC steps, a ramp too slow to couple anything into the core
dc vcc 0 $full_v $step_v
let vbn_dc = v(vbn)[length(v(vbn)) - 1]
let dc_error = abs(vbn_dc - $vbn_ref_v) / $vbn_ref_v * 100
set vbn_dc_v = $&vbn_dc
set vbn_dc_error_pct = $&dc_error

* The operating point and the sweep above keep Sparse; the transient runs on
* the solver setting of benches/spice_run.py
option klu method=trap abstol=1e-10 vntol=1e-5 pivrel=0.1
tran 0.1n 3.11u 0 2n
let t95 = 10n + 0.95 * 100n
let away = abs(v(vbn) - $vbn_ref_v) gt 0.01 * $vbn_ref_v
* Last time vbn was more than 1% from its running value
let last_away = vecmax(away * time)
let last_ns = (last_away - 10n) * 1e9
* Settled before the supply reached 95% counts as zero
let settle = (last_away - t95) * 1e9
if settle < 0
  let settle = 0
end
meas tran vbn_end_v find v(vbn) at=3.1u
meas tran vbp_end_v find v(vbp) at=3.1u
echo "vbn_ref_v = $vbn_ref_v"
echo "vbp_ref_v = $vbp_ref_v"
echo "vbn_last_off_ns = $&last_ns"
echo "vbn_dc_v = $vbn_dc_v"
echo "vbn_dc_error_pct = $vbn_dc_error_pct"
echo "vbn_settle_ns = $&settle"
rusage time
.endc
.end
