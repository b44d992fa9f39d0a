* Head of the demux tree as in demux_tree: the first 1:2 level on the flip-flop's
* output and its 8 GHz divider on ckd, with the tail bias that both stand on
* Needs div2.spice and demux_1to2.spice.

* The wires from the flip-flop (lane) and into the tree (demux_tree), 10 fF each est.
cqp qp 0 20f
cqn qn 0 20f
xtb vbn vbt vcc 0 tail_bias
xdiv8 ckdp ckdn m8p m8n s8p s8n vbt vcc 0 div2_8g
xef8 s8p s8n c8p c8n vbn vcc 0 clk_ef
cc8p c8p 0 15f
cc8n c8n 0 15f
xl1 qp qn c8p c8n l1ap l1an l1bp l1bn vbt vcc 0 demux_1to2_8g
cl1ap l1ap 0 10f
cl1an l1an 0 10f
cl1bp l1bp 0 10f
cl1bn l1bn 0 10f
