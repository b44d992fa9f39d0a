* 1:8 demultiplexer tree, 16 Gb/s to eight 2 Gb/s outputs and the 2 GHz clock
* Needs cml_latch, cml_latch_8g, clk_ef, tail_bias, div2.spice and demux_1to2.spice.

* Serial order
* Output dk carries serial bit 8i+k, where bit 0 of a word is the one taken
* by path a of every level. A divider's start state moves the word boundary,
* and ck2 with it, but leaves d0 to d7 in serial order. Its other state moves
* the boundary by one bit for xdiv8, two for xdiv4 and four for xdiv2, so the
* eight start states give the eight boundaries with the same delay from the
* input to d0 (demux_start bench at tt and ss_hot). In the logic bench the
* PRBS checker locks on every boundary at lane rotation 0.

.subckt demux_tree dp dn ck16p ck16n d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n
+ d5p d5n d6p d6n d7p d7n ck2p ck2n vbn vcc vss

* Tail sinks
* Every latch stands on an sg13_lv sink whose gate is vbt, because an npn tail
* under an EF-level clock pair sits in saturation at ss_cold. The sinks' gates,
* about 10 pF, hold vbt.
xtb vbn vbt vcc vss tail_bias

* Input wire from ff_retime, 10 fF est.
cdp dp vss 10f
cdn dn vss 10f

* 8 GHz clock
* Each level takes its clock from the slave of its divider, so it samples
* about one latch and one follower delay after the middle of the bit above.
* The 8 GHz divider and level run 2 mA latches on single Nx=1 devices, for
* the clock pins' capacitance and the devices' transit time.
xdiv8 ck16p ck16n m8p m8n s8p s8n vbt vcc vss div2_8g
xef8 s8p s8n c8p c8n vbn vcc vss clk_ef
* 8 GHz clock wire to five latches and the 4 GHz divider, 15 fF est.
cc8p c8p vss 15f
cc8n c8n vss 15f

* Level 1 at 8 GHz
xl1 dp dn c8p c8n l1ap l1an l1bp l1bn vbt vcc vss demux_1to2_8g
* Level 1 to level 2 wires, 10 fF est.
cl1ap l1ap vss 10f
cl1an l1an vss 10f
cl1bp l1bp vss 10f
cl1bn l1bn vss 10f

* 4 GHz clock
xdiv4 c8p c8n m4p m4n s4p s4n vbt vcc vss div2_x2
xef4 s4p s4n c4p c4n vbn vcc vss clk_ef
* 4 GHz clock wire to ten x2 latches and the 2 GHz divider, 25 fF est.
cc4p c4p vss 25f
cc4n c4n vss 25f

* Level 2 at 4 GHz
xl2a l1ap l1an c4p c4n l2aap l2aan l2abp l2abn vbt vcc vss demux_1to2_x2
xl2b l1bp l1bn c4p c4n l2bap l2ban l2bbp l2bbn vbt vcc vss demux_1to2_x2
* Level 2 to level 3 wires, 10 fF est.
cl2aap l2aap vss 10f
cl2aan l2aan vss 10f
cl2abp l2abp vss 10f
cl2abn l2abn vss 10f
cl2bap l2bap vss 10f
cl2ban l2ban vss 10f
cl2bbp l2bbp vss 10f
cl2bbn l2bbn vss 10f

* 2 GHz clock
* ck2 leaves inverted, so the outputs change on its falling edge.
xdiv2 c4p c4n m2p m2n ck2n ck2p vbt vcc vss div2
xef2 ck2n ck2p c2p c2n vbn vcc vss clk_ef
* 2 GHz clock wire to twenty latches, 40 fF est.
cc2p c2p vss 40f
cc2n c2n vss 40f

* Level 3 at 2 GHz
xl3aa l2aap l2aan c2p c2n d0p d0n d4p d4n vbt vcc vss demux_1to2
xl3ab l2abp l2abn c2p c2n d2p d2n d6p d6n vbt vcc vss demux_1to2
xl3ba l2bap l2ban c2p c2n d1p d1n d5p d5n vbt vcc vss demux_1to2
xl3bb l2bbp l2bbn c2p c2n d3p d3n d7p d7n vbt vcc vss demux_1to2

.ends demux_tree
