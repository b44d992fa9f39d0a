* 1:2 demultiplexer stages at 2, 4 and 8 GHz

* Path a (latch, master, slave) takes the bit at the falling clock edge and
* path b (master, slave) the bit at the rising edge, which follows it. Both
* outputs change after the rising edge.
.subckt demux_1to2 dp dn ckp ckn ap an bp bn vbt vcc vss
xa1 dp dn ckp ckn a1p a1n vbt vcc vss cml_latch
xa2 a1p a1n ckn ckp a2p a2n vbt vcc vss cml_latch
xa3 a2p a2n ckp ckn ap an vbt vcc vss cml_latch
xb1 dp dn ckn ckp b1p b1n vbt vcc vss cml_latch
xb2 b1p b1n ckp ckn bp bn vbt vcc vss cml_latch
.ends demux_1to2

.subckt demux_1to2_x2 dp dn ckp ckn ap an bp bn vbt vcc vss
xa1 dp dn ckp ckn a1p a1n vbt vcc vss cml_latch_x2
xa2 a1p a1n ckn ckp a2p a2n vbt vcc vss cml_latch_x2
xa3 a2p a2n ckp ckn ap an vbt vcc vss cml_latch_x2
xb1 dp dn ckn ckp b1p b1n vbt vcc vss cml_latch_x2
xb2 b1p b1n ckp ckn bp bn vbt vcc vss cml_latch_x2
.ends demux_1to2_x2

.subckt demux_1to2_8g dp dn ckp ckn ap an bp bn vbt vcc vss
xa1 dp dn ckp ckn a1p a1n vbt vcc vss cml_latch_8g
xa2 a1p a1n ckn ckp a2p a2n vbt vcc vss cml_latch_8g
xa3 a2p a2n ckp ckn ap an vbt vcc vss cml_latch_8g
xb1 dp dn ckn ckp b1p b1n vbt vcc vss cml_latch_8g
xb2 b1p b1n ckp ckn bp bn vbt vcc vss cml_latch_8g
.ends demux_1to2_8g
