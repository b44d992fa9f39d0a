* Divide-by-two stages and the rate-scaled latch group

* Rate scaling by parallel cells
* The instance multiplier m does not reach the transistor inside npn13G2
* (the kit writes m=1 on it), so the 4 GHz rate runs two cells side by side.
.subckt cml_latch_x2 dp dn ckp ckn qp qn vbt vcc vss
x1 dp dn ckp ckn qp qn vbt vcc vss cml_latch
x2 dp dn ckp ckn qp qn vbt vcc vss cml_latch
.ends cml_latch_x2

* Dividers
* q is the master output and changes after the rising clock edge, qb is the
* slave output and changes after the falling edge.
.subckt div2 ckp ckn qp qn qbp qbn vbt vcc vss
xmaster qbn qbp ckp ckn qp qn vbt vcc vss cml_latch
xslave qp qn ckn ckp qbp qbn vbt vcc vss cml_latch
.ends div2

.subckt div2_x2 ckp ckn qp qn qbp qbn vbt vcc vss
xmaster qbn qbp ckp ckn qp qn vbt vcc vss cml_latch_x2
xslave qp qn ckn ckp qbp qbn vbt vcc vss cml_latch_x2
.ends div2_x2

.subckt div2_8g ckp ckn qp qn qbp qbn vbt vcc vss
xmaster qbn qbp ckp ckn qp qn vbt vcc vss cml_latch_8g
xslave qp qn ckn ckp qbp qbn vbt vcc vss cml_latch_8g
.ends div2_8g
