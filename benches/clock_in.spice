* Bias and 16 GHz clock path as in the lane, for the benches around the flip-flop
* The including deck supplies vcc. clk_buf draws its current through vbuf.

* Bias, with the wire load of vbn across the die, est.
xbias vbn vbp vcc 0 bias_gen
cvbn vbn 0 200f

* 16 GHz sine, 300 mVppd into a matched 100 ohm load, AC-coupled outside the die
vckp ckp_src 0 sin(0 0.15 16g 0 0 0)
vckn ckn_src 0 sin(0 0.15 16g 0 0 180)
rckp ckp_src ckp_ac 50
rckn ckn_src ckn_ac 50
ccp ckp_ac padp 100n
ccn ckn_ac padn 100n
xterm padp padn vcc 0 ck_term
vbuf vcc vcc_buf 0
xbuf padp padn ckfp ckfn ckdp ckdn vbn vcc_buf 0 clk_buf

* Clock wires as in the lane, 0.2 fF/um over 100 um est.
cckfp ckfp 0 20f
cckfn ckfn 0 20f
cckdp ckdp 0 20f
cckdn ckdn 0 20f
