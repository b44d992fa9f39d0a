Clock buffer at 16 GHz into the retiming flip-flop and the first divider, biased from bias_gen
.include $ROOT/spice/div2.spice
.include $ROOT/spice/demux_1to2.spice
.include $ROOT/benches/clock_in.spice
.include $ROOT/benches/tree_head.spice
.option warn=1

vcc vcc 0 {vdd}
vff vcc vcc_ff 0

* Flip-flop on ckf, data held at EF level behind a follower's 40 ohm est.
vdata_p dsp 0 {vdd-0.95+0.1}
vdata_n dsn 0 {vdd-0.95-0.1}
rdata_p dsp dp 40
rdata_n dsn dn 40
xff dp dn ckfp ckfn qp qn vbn vcc_ff 0 ff_retime

.control
set num_threads=1
save padp padn ckfp ckfn ckdp ckdn vcc_buf vbuf#branch xbuf.pg xbuf.pd xbuf.vg vbn
tran 0.2p 1.5n 0 2p

let pad = v(padp) - v(padn)
let ckf = v(ckfp) - v(ckfn)
let ckf_cm = (v(ckfp) + v(ckfn)) / 2
let ckd = v(ckdp) - v(ckdn)
let ckd_cm = (v(ckdp) + v(ckdn)) / 2
let ibuf = vbuf#branch

* Terminal pairs of the replica devices (the mirror sources and bodies sit on vcc)
let mirror_gate = v(vcc_buf) - v(xbuf.pg)
let mirror_drain = v(vcc_buf) - v(xbuf.pd)
let mirror_gd = v(xbuf.pg) - v(xbuf.pd)
let replica_gate = v(xbuf.vg)
let lv_max = 0
foreach pair mirror_gate mirror_drain mirror_gd replica_gate
  let peak = vecmax(abs($pair))
  if peak > lv_max
    let lv_max = peak
  end
end

* Eight whole cycles after start-up
meas tran pad_pp pp pad from=1n to=1.5n
meas tran ckf_pp pp ckf from=1n to=1.5n
meas tran ckf_avg avg ckf_cm from=1n to=1.5n
meas tran ckd_pp pp ckd from=1n to=1.5n
meas tran ckd_avg avg ckd_cm from=1n to=1.5n
meas tran ibuf_avg avg ibuf from=1n to=1.5n
meas tran vbn_avg avg v(vbn) from=1n to=1.5n
meas tran t_pad when pad=0 rise=1 from=1n
meas tran t_ckf when ckf=0 rise=1 from=$&t_pad

let pad_vppd = pad_pp
let ckf_vppd = ckf_pp
let ckf_cm_v = ckf_avg
let ckd_vppd = ckd_pp
let ckd_cm_v = ckd_avg
let icc_ma = ibuf_avg * 1e3
let ck_delay_ps = (t_ckf - t_pad) * 1e12
let lv_pair_max_v = lv_max
let vbn_v = vbn_avg
echo "pad_vppd = $&pad_vppd"
echo "ckf_vppd = $&ckf_vppd"
echo "ckf_cm_v = $&ckf_cm_v"
echo "ckd_vppd = $&ckd_vppd"
echo "ckd_cm_v = $&ckd_cm_v"
echo "icc_ma = $&icc_ma"
echo "ck_delay_ps = $&ck_delay_ps"
echo "lv_pair_max_v = $&lv_pair_max_v"
echo "vbn_v = $&vbn_v"
.endc
.end
