Clock buffer at 16 GHz into the retiming flip-flop and the first divider
.option warn=1

* Supplies, one source per block for its current
vcc vcc 0 {vdd}
vbuf vcc vcc_buf 0
vff vcc vcc_ff 0

* Tail bias replica
ibias vcc vbn 0.5m
xreplica vbn vbn ereplica 0 npn13G2 Nx=1
xreplica_r ereplica 0 0 rppd w=1e-6 l=1.28e-6 m=1 b=0
cvbn vbn 0 10p

* 16 GHz sine, 300 mVppd into a matched 100 ohm load, AC-coupled outside the die
vckp ckp_src 0 sin(0 0.15 16g 0 0 0)
vckn ckn_src 0 sin(0 0.15 16g 0 0 180)
rckp ckp_src ckp_ac 50
rckn ckn_src ckn_ac 50
ccp ckp_ac padp 100n
ccn ckn_ac padn 100n
xterm padp padn vcc 0 ck_term

* Block under test
xbuf padp padn ckfp ckfn ckdp ckdn vbn vcc_buf 0 clk_buf

* Flip-flop on ckf, data held at EF level
vdata_p dsp 0 {vdd-0.95+0.1}
vdata_n dsn 0 {vdd-0.95-0.1}
rdata_p dsp dp 40
rdata_n dsn dn 40
xff dp dn ckfp ckfn qp qn vbn vcc_ff 0 ff_retime
cqp qp 0 30f
cqn qn 0 30f

* Two cml_latch clock inputs per side on ckd, est.
cckdp ckdp 0 40f
cckdn ckdn 0 40f

.control
set num_threads=1
save padp padn ckfp ckfn ckdp ckdn vcc_buf vbuf#branch xbuf.pg xbuf.pd xbuf.vg
save @n.xff.xmmd.nsg13_lv_nmos[ids] @n.xff.xmmr.nsg13_lv_nmos[ids]
save @n.xff.xmsd.nsg13_lv_nmos[ids] @n.xff.xmsr.nsg13_lv_nmos[ids]
tran 0.2p 1.5n 0 0.5p

let pad = v(padp) - v(padn)
let ckf = v(ckfp) - v(ckfn)
let ckf_cm = (v(ckfp) + v(ckfn)) / 2
let ckd = v(ckdp) - v(ckdn)
let ckd_cm = (v(ckdp) + v(ckdn)) / 2
let master = @n.xff.xmmd.nsg13_lv_nmos[ids] + @n.xff.xmmr.nsg13_lv_nmos[ids]
let slave = @n.xff.xmsd.nsg13_lv_nmos[ids] + @n.xff.xmsr.nsg13_lv_nmos[ids]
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
meas tran master_avg avg master from=1n to=1.5n
meas tran slave_avg avg slave from=1n to=1.5n
meas tran ibuf_avg avg ibuf from=1n to=1.5n
meas tran t_pad when pad=0 rise=1 from=1n
meas tran t_ckf when ckf=0 rise=1 from=$&t_pad

let pad_vppd = pad_pp
let ckf_vppd = ckf_pp
let ckf_cm_v = ckf_avg
let ckd_vppd = ckd_pp
let ckd_cm_v = ckd_avg
let latch_ma_master = master_avg * 1e3
let latch_ma_slave = slave_avg * 1e3
let icc_ma = ibuf_avg * 1e3
let ck_delay_ps = (t_ckf - t_pad) * 1e12
let lv_pair_max_v = lv_max
echo "pad_vppd = $&pad_vppd"
echo "ckf_vppd = $&ckf_vppd"
echo "ckf_cm_v = $&ckf_cm_v"
echo "ckd_vppd = $&ckd_vppd"
echo "ckd_cm_v = $&ckd_cm_v"
echo "latch_ma_master = $&latch_ma_master"
echo "latch_ma_slave = $&latch_ma_slave"
echo "icc_ma = $&icc_ma"
echo "ck_delay_ps = $&ck_delay_ps"
echo "lv_pair_max_v = $&lv_pair_max_v"
.endc
.end
