* Divide-by-two stages and rate-scaled latch and follower groups

* Rate scaling by parallel cells
* The instance multiplier m does not reach the transistor inside npn13G2
* (the kit writes m=1 on it), so the rates are scaled with parallel cells.
.subckt cml_latch_x2 dp dn ckp ckn qp qn vbn vcc vss
x1 dp dn ckp ckn qp qn vbn vcc vss cml_latch
x2 dp dn ckp ckn qp qn vbn vcc vss cml_latch
.ends cml_latch_x2

.subckt cml_latch_x4 dp dn ckp ckn qp qn vbn vcc vss
x1 dp dn ckp ckn qp qn vbn vcc vss cml_latch_x2
x2 dp dn ckp ckn qp qn vbn vcc vss cml_latch_x2
.ends cml_latch_x4

.subckt clk_ef_x2 inp inn outp outn vbn vcc vss
x1 inp inn outp outn vbn vcc vss clk_ef
x2 inp inn outp outn vbn vcc vss clk_ef
.ends clk_ef_x2

.subckt clk_ef_x4 inp inn outp outn vbn vcc vss
x1 inp inn outp outn vbn vcc vss clk_ef_x2
x2 inp inn outp outn vbn vcc vss clk_ef_x2
.ends clk_ef_x4

* Dividers
* q is the master output and changes after the rising clock edge, qb is the
* slave output and changes after the falling edge.
.subckt div2 ckp ckn qp qn qbp qbn vbn vcc vss
xmaster qbn qbp ckp ckn qp qn vbn vcc vss cml_latch
xslave qp qn ckn ckp qbp qbn vbn vcc vss cml_latch
.ends div2

.subckt div2_x2 ckp ckn qp qn qbp qbn vbn vcc vss
xmaster qbn qbp ckp ckn qp qn vbn vcc vss cml_latch_x2
xslave qp qn ckn ckp qbp qbn vbn vcc vss cml_latch_x2
.ends div2_x2

.subckt div2_x4 ckp ckn qp qn qbp qbn vbn vcc vss
xmaster qbn qbp ckp ckn qp qn vbn vcc vss cml_latch_x4
xslave qp qn ckn ckp qbp qbn vbn vcc vss cml_latch_x4
.ends div2_x4
