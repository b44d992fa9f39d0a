# Design notes

Failures met while designing the first transistor lane, each with its cause and fix.

## Channel

- The pulse check against the inverse FFT of S21 was off by about 3% of the peak over a 2 ns window. The coupling capacitors make S21 zero at DC, so a plain inverse FFT moves the whole pulse by its mean. The DC term now takes S21 at the first grid point (125 MHz), which is valid because the coupling corner is near 16 kHz.
- The first fit put the 5.0 dB at 8 GHz on the whole subcircuit with the driver's 200 fF inside it. The loss belongs to the bare ladder, so the fit now scales the ladder alone to 5.0 dB and the written channel, with 200 fF, reads 5.25 dB.

## Terminations and preamplifier

- The first preamp netlist had a PMOS with drain and source swapped. The kit's sg13_lv_pmos symbol puts S at the top pin and D at the bottom, the reverse of the NMOS. Every PMOS in every cell was read back from its netlist.
- The preamp pair saw 1.84 V of VCE at tt, above the model's vce_max of 1.6 V, because its collectors sit near vcc and its emitters near the centre tap less VBE. A cascode biased at 0.76 vcc brings the pair to 0.55 V and the cascode to 1.4 V.
- A tail unit under the preamp pair saturates at ss_cold, where the pair emitters sit at 0.35 V. The pair has 300 ohm rppd tails instead.
- The first cut had 9.8 dB of gain. A split-tail degenerated pair gives 2 Rc / (2/gm + R_deg), twice the figure used at first. Rc = 80 ohm and R_deg = 25 ohm give 6 dB.
- With Nx=1 followers the EF level fell to 1.31 V at ss_cold. Nx=2 followers and a smaller collector drop give 1.39 V.
- Vectors made after an `op` can't be read once `.ac` has run in the same ngspice control block, so the input and preamp benches print their operating-point figures before the ac analysis.

## Clock buffer and flip-flop

- The ckf followers peaked at 4.0 mA into their coupling capacitors at ff_cold with Nx=1, above the 3.5 mA per emitter of npn13G2. They are Nx=2.
- 2 um stage-one loads would carry 2.8 mA at ff_cold, above rppd's 1.2 mA per um. They are 3 um wide, and 4 um where they carry more than 3 mA.
- The reference npn of the clock-gate replica reached 1.62 V of VCE at ff_cold with 6 um mirror PMOS. 4 um mirror devices take about 0.9 V of source-gate drop and lower its collector.
- At 1 Vppd of clock the latch current fell 19% at ss_hot. 0.7 to 0.8 Vppd leaves the idle clock device about 10% of the on current and holds the latch current within 16% of tt.

### Clock buffer bench

The locked clk_buf_swing row was first the figure of a deck that biased clk_buf from an ideal 0.5 mA into a replica, loaded ckd with 40 fF in place of the divider and held ck_term as a schematic with estimated pads. `benches/clk_buf.spice` now takes the bias, the clock source, ck_term and clk_buf from `benches/clock_in.spice`, the same file as the flip-flop, divider and demux benches, and loads ckd with the real 8 GHz divider, its follower and the first level (`benches/tree_head.spice`, shared with the flip-flop bench). It runs from a held operating point (`benches/clk_buf.py`), because from a cold Newton start at ff_cold the self-heating model ran bias_gen's nodes to NaN on the extracted cells. The ck_input bench (`benches/ck_input.spice`) reads the capacitance at each pad at 16 GHz from a differential test voltage beside the 50 ohm clock source, with pads, clamps, termination and clk_buf's input biased from bias_gen.

| Corner | ckf_vppd, old deck (schematic) | ckf_vppd, new deck (extracted, CI on c4b5274) | ckd_vppd, old, new | ck_input c_side_ff (own extraction, same CI) |
|---|---|---|---|---|
| tt | 0.746 | 0.733 | 0.759, 0.821 | 155.7 |
| ss_hot | 0.745 | 0.706 | 0.766, 0.763 | 157.2 |
| ss_cold | 0.784 | 0.708 | 0.808, 0.776 | 155.1 |
| ff_cold | 0.702 | 0.747 | 0.708, 0.848 | 155.3 |

The old deck's figures are from `signoff sim signoff/tyrvik.toml clk_buf --schematic` on a checkout of 8b93bd3. Our own extraction of ck_term leaves out the pads' 23 to 25 fF to vcc and the other pad that Magic finds, so the pad capacitance is about 30 fF a side higher than ck_input reads, still well under 250 fF.

## Limiting stages, offset DAC and bias

- The plan's DAC reach was off by a factor of 2. A DAC that only sinks changes each tail half by I_dac and R_E carries half the difference, so the reach is I_dac x R_E / 2 at the first stage's input. 0.5 mA and 130 ohm give only 16 mV input-referred. The DAC now carries 1.45 mA with R_E = 92 ohm, which also raises the first stage's split gain from 2 to 4.4 dB.
- The DAC's switch gates were driven high at 1.2 V on one side and at vbn on the other, so the unit sinks saw different drain voltages and code 32 was one unit off (0.5 mV). Both switch gates now come from inverters on vbn, and the dummy unit has its own held-on switch.
- The DAC's reference PMOS had 1.30 V of VGS at 4 um, close to the 1.32 V limit. It is 30 um wide.
- A start-up resistor into the PTAT ratio made the bias move 3.4% over vcc +/-5%. A 500 um rppd at 4 uA brings it to 1%.
- Single followers took most of la_stage1's offset (2.55 mV sigma). Two Nx=1 followers per side bring it to 1.71 mV sigma and raise the bandwidth from 27 to 32 GHz.
- Tails that are a voltage across rppd move with the sheet resistance, so they spread -12% to +9% over corners instead of 10%. The tracking that keeps I_dac x R_E constant was kept.
- la_stage's HBT tail units saturated behind the first stage. The next pair's emitters sit two VBE and a load drop below vcc, and la_stage1's loads also carry the DAC's 1.45 mA, so at ss_cold the la_stage2 tail units had 0.22 V of VCE and 0.65 V forward on their base-collector junction (frontend bench, schematic, pad at 40 mV each way). An HBT tail needs its base at VBE plus its emitter drop, so no emitter resistor or device size brings the forward bias under about 0.45 V at that emitter level. The tail units are now sg13_lv NMOS sinks (80/2 um, three per half), which stay saturated with about 0.3 V of drain. Their gate, vbt, comes from a replica inside each la_stage: an HBT at vbn on 800 ohm, a PMOS mirror and an NMOS diode, so the tails still follow bias_gen and the ports are unchanged. The diode is 46/80 of a unit rather than half, because the tails run at a higher VDS than the diode and channel-length modulation adds about 8%.

  | Corner | Smallest VCE, before | Largest forward VBC, before | Smallest VCE, after | Largest forward VBC, after |
  |---|---|---|---|---|
  | tt | 0.389 V | 0.457 V | 1.109 V | -0.265 V |
  | ss_hot | 0.380 V | 0.412 V | 0.986 V | -0.220 V |
  | ss_cold | 0.221 V | 0.655 V | 0.985 V | -0.112 V |
  | ff_cold | 0.469 V | 0.393 V | 1.195 V | -0.336 V |

  The figures cover every current-source HBT of the front end (preamp and la_stage follower tails, the la_stage replicas, the DAC reference and bias_gen's output devices) at codes 0, 32 and 63, nominal at each corner. Before the change the pad was held at 0 and 40 mV each way. After it, in the final bench with the PTAT DAC below, the pad swings 40 mV each way about each code's own zero. Over the ten seeds of each corner the smallest VCE is 0.965 V (ss_hot) and the largest forward bias -0.099 V (ss_cold). The worst device before was an la_stage2 tail unit, and after it is an la_stage follower tail or replica. The largest gate-drain voltage of any NMOS sink is 0.18 V, well under VTH. The front end draws about 2.5 mA more at tt (26.7 mA), and la_stage1's gain went from 4.44 to 4.57 dB at tt. The sink drains add capacitance on la_stage1's emitters, which peaks its response by 2.2 dB. From the pad to la_stage3 the gain went from 33.8 to 34.6 dB and the bandwidth from 23 to 31 GHz at tt (a hand-run ac deck on the same circuit at code 32, not part of the bench). The la_stage pair devices still see up to 1.9 V of VCE when off at ff_cold, as before, with their bases driven from followers.

- The DAC step grew only 1.13 times from 0 to 100 C (dac_step_mv 1.090 mV at ss_cold and 1.235 mV at ss_hot, nominal), while the raw offset of the HBT pairs grows about 1.33 times, because area mismatch gives a VBE difference of VT ln(ratio). A part trimmed cold kept about a fifth of its offset hot. Half of the DAC reference now comes from bias_gen's PTAT core. bias_gen brings the gate of its PTAT mirror out as vbp, offset_dac mirrors four times that current (32/2 um PMOS, m=4) into its reference resistor, and its own HBT reference runs at 90 uA on 2.7 kohm instead of 180 uA on 1.26 kohm. Both bias_gen and offset_dac gained the vbp port before vcc, and lane_core connects it. Over the ten seeds at ss_cold (frontend bench, schematic) the step grows 1.303 to 1.314 times from 0 to 100 C against 1.288 to 1.395 times for the raw offset, and the same seed trims to the same code at both ends in every case. The trim range at ff_cold went from 29.3 to 31.4 mV (nominal) and the step is 1.01 mV at ff_cold and 1.54 mV at ss_hot.

- The offset_drift row holds the code found at one end of the range at the other end. At ss_cold the bench trims at 0 C and measures the residual at 100 C, and at ss_hot the reverse. Both ends of one seed share their mismatch, which the bench's operating-point fingerprints and the raw offsets confirm (seed 1: -10.2109 mV at 100 C in the ss_cold run, -10.2111 mV in the ss_hot run). The first attempt, above, reaches 1.27 mV worst over the twenty runs, against 3 mV.

- The DAC code table for the loop is built from code 32 and one code for each bit, by superposition. Codes 31 and 63 are measured as well, and the table misses them by 0.45 to 1.37 mV (dac_table_error_mv), most at ss_hot where the step is largest. The loop only uses the table to steer, and the residual is measured on transistors at the code it found, so this error shows up in the residual and nowhere else.

### Bias start-up

bias_gen's start-up is held by `signoff/bias_gen.toml` on the `bias` bench (`benches/bias.spice`): the supply ramps from 0 V to the corner's vdd in 100 ns, from every node at zero, and the bench prints the time from the supply reaching 95% until vbn stays within 1% of the running operating point. The load is what bias_gen drives in the lane, counted on the lane's netlist and written once in `benches/lane_bias_load.spice`: 43 tail units of 0.5 mA, 3 of 0.25 mA, 27 converter tails, the DAC's unit and the six Nx=6 follower sinks on vbn, and the DAC's PTAT mirror on vbp. Each tail's collector sits 1.85 V under vcc, as under an EF-level pair, so the tails saturate while the supply is low. The reference is an operating point at full supply steered to the running state, so a core that can also rest at zero current is compared with its running state. The bench also brings the supply up in 100 DC steps and prints how far vbn ends from the reference (vbn_dc_error_pct).

A core that rests at zero current fails the bench. With R3, the PTAT core's start-up resistor, tied to vss instead of vcc in a copy of the netlist, vbn sat 6.4% low after the ramp and in the DC steps, and the bench read 3005 ns, the rest of its 3.1 us run (`signoff sim signoff/bias_gen.toml bias --corner tt`, schematic). With R3 simply removed the core still started, in the ramp and in the DC steps, because M1's leakage charges c1 with nothing to pull it down, so the model gives that core no zero-current state.

The first runs of the bench showed bias_gen's own npn above the model's vce_max of 1.6 V in the running state: Q2 to Q9 at 1.97 V and Q10 at 1.84 V (collectors on vbp and vcc), and Q13, the tail replica, at 1.70 V (ff_cold, 2.625 V). R8 (20 kohm) now drops 0.5 V between vbp and the eight units' collectors, which leaves them at 1.47 V, close to Q1's 1.55 V; R10 (20 kohm) puts Q10 at 1.45 V; and R9 (1 kohm) in Q13's collector leaves the replica at 1.2 V, nearer the 0.4 to 0.7 V of the lane's tails. vbn moved from 1.0629 to 1.0653 V at ff_cold. The SOA check still reports the PTAT units at up to 1.61 V for a few ns during the ramp, while the core starts with its collectors high, and not afterwards.

| Corner | vbn (V) | Settling after 95% (ns), schematic | Settling, extracted (CI on c4b5274) |
|---|---|---|---|
| tt | 1.0445 | 198 | 198 |
| ss_hot | 0.9880 | 236 | 236 |
| ss_cold | 1.0682 | 228 | 226 |
| ff_cold | 1.0653 | 170 | 168 |

## Demultiplexer

- An instance multiplier on a cml_latch does not scale its transistors: the kit's npn13G2 subcircuit writes m=1 on the device inside, so m scaled the resistors alone. A latch at m=4 gave 1.41 mA and 0.21 V of swing. Rates are scaled with parallel cells in `spice/div2.spice` instead.
- The base current of the tree's 94 tail units took 11% of a plain replica's 0.5 mA in the demux bench. The bench drives vbn from a buffered replica, and bias_gen drives vbn through a follower.
- 1 and 2 mA clock followers gave 68.6 and 33.2 ps edges at ss_hot on the 2 and 4 GHz clocks. They run at 2 and 4 mA.
- Clocking each level from its divider's master put level 1 only 8 ps after the data transition. Each level is clocked from the divider's slave.
- In the demux bench's operating point every divider sits balanced, so the state each one starts in was left to numerical noise. The demux_start bench forces each of the three dividers into either state by `.ic`, from the levels of a latched output of the same latch size, checks at the first clock edge that the state took, and runs PRBS7 from each of the eight start states (`signoff sim signoff/tyrvik.toml demux_start --corner tt`, and `--corner ss_hot`, before CI). Every start state kept d0 to d7 in serial order with 0 errors in 144 bits. The other state of xdiv8 moves the word boundary by one bit, of xdiv4 by two and of xdiv2 by four, so the eight states give the eight boundaries with the same delay to d0 (14.6 UI at tt, 14.8 UI at ss_hot). A moved boundary keeps the serial order, so the PRBS checker locks at lane rotation 0. The logic bench's word source now moves the word boundary by 1 to 7 bits as well as rotating lanes, and the logic locks and counts injected errors exactly at every offset, for PRBS7 and PRBS31 (368 checks, 0 failures). The demux_start bench was not run at ss_cold or ff_cold.
- On the tree with the sg13_lv sinks the demux_start deck (now the lane's back end from the clock pad) found no cold operating point at tt, so it takes the held start of the other bench scripts: the deck's operating point from the vcc ramp, every node outside the dividers, their followers and the clocks they drive held there, and the dividers' outputs forced. Two first tries failed the bench's own check that the forcing took, both at tt. Held at the balanced point, the 4 GHz clock crossed zero at the release, and the check read that crossing as xdiv2's first falling edge (state 010). With the clock chain left free, the 16 GHz clock from clk_buf, held balanced at the start, did the same for xdiv8 (state 100), where the master then took its forced state at the first real edge 46 ps later. The check now takes the first falling edge after the clock has been clearly high (tests/test_demux_start.py holds such a start). With that, at tt on 0e645a1 (`signoff sim signoff/tyrvik.toml demux_start --corner tt --out build/signoff/demux_start_final`), every start state took, kept d0 to d7 in serial order with 0 errors in 144 bits, and the eight states gave the eight word boundaries with d0 14.68 to 14.69 UI behind the input. The ss_hot run on that tree was stopped unfinished, two states in, for the session's time.
- The 8 GHz clock edges were 16 to 26 ps against a quarter of the half period (15.6 ps), because the 16>8 divider ran four parallel Nx=1 latches at 0.5 mA each, far below their fT peak. The next subsection has the fix.
- The bullets above on the 94 tail units and the 2 and 4 mA followers describe the tree before that fix. Its latches now stand on sg13_lv sinks and every follower runs at 3 mA.

### Tail headroom and the 8 GHz clock

In the lane's own operating point the tree's npn tails sat in saturation: the 8 GHz divider's tail had 0.45 V of forward base-collector bias at tt and 0.65 V at ss_cold, and the other tail units 0.58 V at ss_cold. The demux bench never showed it, because it clocked the tree at vdd - 0.95 V, 128 to 152 mV above clk_buf's ckd, and took vbn from an ideal buffer. The stack has no room for an npn tail at 2.375 V. The data pair's base sits at the previous latch's output level, vcc - 0.15 V, and the clock pair's at one follower VBE below it, so the clock pair's emitters sit at vcc - 0.15 V - 2 VBE, 0.33 to 0.45 V at ss_cold. An npn tail with 0.2 V of degeneration has its base at VBE + 0.2 V, about 1.06 V there, so its collector can never reach its base. A higher ckd would help the 8 GHz divider alone, because every other level is clocked from a follower of a latch output.

- Every latch of the tree now stands on an sg13_lv NMOS sink, 20/0.5 um in four fingers for each 0.5 mA unit, as la_stage's tails do. A new cell, tail_bias, copies one npn tail unit at vbn (npn13G2 over 400 ohm, 0.5 mA) through a PMOS mirror into an NMOS diode of the same size, whose gate vbt drives all 74 sink units. Their gates, about 7 pF, hold vbt. bias_gen is unchanged, so the mismatch draws of the front end and the lane's scan are as before.
- The demux bench (`benches/demux.py` around `benches/demux.spice`) now carries the lane's back end: the clock pad's ck_term, clk_buf at a 300 mVppd clock, bias_gen, the flip-flop with PRBS7 at la3's level, the tree from ckd and the nine converters (`benches/back_end.spice`, which the divider bench places as well). The bits are placed halfway between ckf's edges from a short first run. It prints the sinks' least drain voltage over the run, its margin over the saturation voltage of a sink unit (a bench device on the tree's vbt), and the largest forward base-collector bias of the followers' npn pull-downs, balanced and switching.
- The 8 GHz divider and the first demux level use a latch of their own, cml_latch_8g: single Nx=1 devices at 2 mA on 150 ohm loads, the same 0.3 V swing and loop gain as the 0.5 mA cml_latch. An Nx=1 device at VCE 1 V has an fT of 215 GHz at 0.38 mA and 340 GHz at 1.9 to 2.5 mA (`.ac` sweep of the kit's model at tt), so the four parallel 0.5 mA devices ran at two thirds of the peak with four times the junction capacitance. The first level's data pins now take 6 fF a side and the divider's clock pins 12 fF (`.ac` at tt), against the lane bench's old estimates of 30 and 40 fF for the parallel latches, so the phase run's loads are now 16 and 14 fF.
- With 2 mA followers the 8 GHz edge read 13.5 ps at ss_hot on the schematic cells. A 2.5 mA latch on 120 ohm gave 13.4 ps and 3 mA followers 12.3 ps (the divider bench at ss_hot, schematic cells without wire estimates), so the follower into the clock pins sets the edge, not the divider. clk_ef is now one cell at 3 mA a side (an Nx=1 follower over an Nx=6 pull-down on 67 ohm), used once for each of the three clocks. That costs 5 mA over the 2 mA followers.
- At ff_cold the 8 GHz clock carries 16 GHz glitches from the divider on its flat tops, which dip under the 80% level. The first edge measure took such a dip as the start of a falling edge and read 25.6 ps. Each edge is now taken around its zero crossing, from the last crossing of its first level before it to the first crossing of its second level after it (tests/test_divider.py holds such a glitch).
- With the 3 mA followers the divider deck found no operating point at tt from a cold start: the self-heating nodes ran to NaN and gmin and source stepping failed. The demux and divider benches now run from the held start of the flip-flop's bench (spice_run.held_deck_run), solved without self-heating at 0 C and then at the corner.

The divider bench on the extracted latches, follower and tail bias (`signoff/divider.toml` and `signoff/clk_ef.toml` in CI on a clean clone of 6edc537, the same figures in both; ck_term, clk_buf, bias_gen and cml2cmos are schematic):

| Corner | 16 GHz edge (ps) | 8 GHz edge (ps, at most 15.6) | 4 GHz edge (ps) | 2 GHz edge, pins and converter (ps, at most 62.5) | Sinks' least drain (V) | Margin over saturation (mV) | Followers' pull-downs, largest forward VBC (V) | Tree and converters, 2.5 V current (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 10.6 | 11.6 | 28.0 | 29.2 and 24.0 | 0.446 | 195 | -0.118 | 66.3 |
| ss_hot | 12.2 | 13.6 | 34.3 | 39.0 and 29.8 | 0.415 | 123 | -0.104 | 59.0 |
| ss_cold | 11.5 | 12.9 | 32.9 | 35.1 and 27.5 | 0.280 | 56 | +0.030 | 56.2 |
| ff_cold | 9.1 | 9.9 | 21.1 | 23.0 and 19.0 | 0.543 | 300 | -0.201 | 76.4 |

Every sink stays in saturation at every corner, balanced and switching, with its least margin at ss_cold on the first level's tail, where the 8 GHz clock's low side dips. The followers' npn pull-downs sit 0.14 to 0.31 V reverse with the clock balanced, but at ss_cold the bottom of the 16 GHz ripple on the 8 and 4 GHz clocks takes the 8 GHz one to 30 mV forward, against 59 mV reverse at its median. That is listed as follower_sink_headroom. A lower pull-down base needs a bias of its own, since vbn is the lane's.

## Converters, deserialiser and divider

- The replica loop of cml2cmos sat in triode with 16/0.5 um current sinks, which left the converter's input common mode 21 mV low. 4/0.5 um sinks and a 6/0.5 um amplifier tail put it at 0.85 V.
- A non-inverting ck2g tree delays the clock by 214 ps at tt. With d changing on the falling ck2g edge, sampling on the rising buffered edge left 30 ps of hold. The tree has five inverting stages, so the shift registers sample one tree delay after the data edge, with at least 172 ps either side at every corner.
- Retiming the divider on the falling clock would put the load strobe within 80 ps of a shift edge. It is retimed on the rising clock ahead of the tree.
- With vcc up and vdd at 0 V the replica loop has no supply and the sinks are off, so the amplifier gates sat one VBE under the demux outputs, 1.80 V at ff_cold against 1.32 V. Each of sp, sn and sr now has a 2/0.13 um sg13_lv PMOS to vss, gated by vdd with its well on its source. It conducts only while vdd is down and then holds those nets at 0.95 to 0.98 V over the four corners (cml2cmos bench, schematic). With vdd up its gate sits at least 0.14 V above its source, and the common mode and duty cycle at ff_cold moved by less than 0.2 mV and 0.2%.
- With bias_gen in place of the bench's ideal replica, the deser bench counted 1 error in 160 bits at ff_cold. The error sat in the first word after start-up, whose oldest bit had been shifted in before the pattern began. div8 started in another state at that corner, so the first strobe after the 6 ns settling time came at 6.4 ns instead of 8.5 ns. The post script now skips strobes before 8 ns, and the same run reads 0 errors in 152 bits.
- At a crossed corner (ss transistors with fast passives at 100 C, vcc at 2.375 V and vdd at 1.26 V) the converter's input common mode read 0.903 V, above its 0.85 V +/- 50 mV window. vref is a fixed share of vdd and takes 42 mV of each side of the window, and the error amplifier added 14 mV of systematic offset there, because its 2 um mirror load pulled ed down until the error pair's drain sat 0.19 V above its source. 8 um loads lift ed and bring that offset to between -5 and -1 mV over the corners tried, and vref was raised by 7 mV to centre the window. The locked corners then read 0.813 to 0.883 V (cml2cmos bench, schematic).

## Lane

- The whole lane's operating point failed in ngspice (gmin and source stepping), although every block and the lane without its converters solved. The lane decks set `rshunt=1e9`, 1 Gohm from every node to ground, which is far below any bias current here.
- Whole-lane transients stopped with "timestep too small" on a tail unit of la_stage 2 (first tail device on `ep`), at random points between 5 and 450 ps, with either integration method. That tail unit ran with 0.51 V forward on its base-collector junction at tt (VCE 0.32 V), because the DAC's 1.45 mA through la_stage1's loads lowers the first stage's output, and so the next pair's emitters, by 80 mV. For a while the bench retried a stalled run with other integration settings. Before the fix the phase run still stalled on `xla2.xq9` at 233 ps at tt with the default settings, and at ff_cold at 430 ps with the defaults, at 119 ps with Gear and in the lane run at 283 ps. With the NMOS tail sinks of la_stage (see the limiting stages above) the retries are gone, and every transient runs with one integration setting at every corner (Gear, for the reason under ff_cold below).
- At ff_cold even the lane with a single converter found no operating point, and at ss_hot the whole lane needed about half an hour of gmin and source stepping. At ff_cold the cause is the kit's self-heating HBT model. In the first Newton iterations the thermal nodes run to NaN ("the temperature limiting function received NaN"), and every stepping method then fails. With `selft=0` on every npn13G2 the whole lane solves at ff_cold in about a minute. At the ss corners that is not enough. Without self-heating the ss_hot operating point still failed after 13 CPU minutes of gmin and source stepping and a transient operating point, while the same circuit at 27 C solved with true gmin stepping in 40 s.
- The bench now finds the operating point the same way at every corner. It solves the whole lane without self-heating at 0 C, then at the corner's own temperature with those voltages as nodesets. Each run holds every circuit node at that point with `.ic` while its own operating point solves the thermal and inner device nodes, and releases them at time zero. The self-heating correction settles within about 1 ns (vbn moves by 16 mV at ff_cold), well inside the 3 ns before bits are compared.
- The first version of that method started at 27 C. At ff_cold's supplies the lane has no operating point at 27 C: in a CI run on a clean clone, gmin stepping, source stepping and the transient operating point all failed after 992 s, and ngspice still wrote a node file with NaN for every node. The bench stopped on the error lines of the log. Started at 0 C, the decks of the same run solved at every corner (no-heating operating point, then the corner's temperature, ngspice's own analysis time): tt 109 and 14 s, ss_cold 65 and 16 s, ss_hot 69 and 552 s, ff_cold 69 s. The bench now starts at 0 C and refuses a node file with a value that is not finite.
- Two other start-up methods were tried at ff_cold and ss_hot and dropped. A transient from a supply ramp, with the driver's common mode precharging the 100 nF coupling capacitors, starts easily but must run for tens of nanoseconds, because vbn discharges through 4.2 kohm and 2.6 pF, the converters' replica loops slew about 0.1 V/ns and the thermal time constant of an Nx=1 HBT is about 5 ns. With coarse steps the same ramp stalls on bias_gen's Q13 and Q14 during start-up, with either integration method. An `optran` from full supply stalls at its first time point.
- The clock phase came from the argmax of the la3 eye over 64 phases and 36 bits, which lands on a ripple of the clipped eye. The phase run now covers 130 bits after settling and finds the interval of phases where the eye is at least 90% of its largest height (128 phases per bit, edges interpolated). The clock goes to its middle, and its width was printed as `phase_margin_ps` (now `eye_flat_width_ps`, see Clock margins below). At tt the interval is 25.0 ps wide, and the argmax lies 6.7 ps before its middle.
- The deserialiser deck runs inside the lane bench at tt only, where the energy row is judged.

### prbs7_errors, prbs7_bits and model_eye_agreement at ff_cold

- First attempt: the lane bench stopped at ff_cold in the model's block runs, because the flip-flop's three small steps did not decide later in turn (6.10, 6.57 and 6.06 ps). The model's fit now falls back to one logarithm through all four levels there (see the model's notes). With a stand-in model that returned code 32, the transistor lane gave 0 errors in 144 bits at ff_cold, with its operating point found at 0 C directly.
- Second attempt: in a CI run on a clean clone (commit d8b1475) the operating point without self-heating failed at 27 C, the first step of the method of that commit, so the rows had no figure at ff_cold. The method now starts at 0 C (above).
- Third attempt: with the operating point from 0 C, the phase run at ff_cold stopped with "timestep too small" at 275 ps, on vcc's branch, with the trapezoidal rule. Tighter tolerances moved the stop to 136 ps, at a follower of clk_buf, and Gear integration ran the whole phase run (255 s). Every lane transient now uses Gear at every corner. With it the lane at ff_cold gave 0 errors in 144 bits, a 43.2 mV preamplifier eye against the model's 44.3 mV (2.4%) and a 29.1 ps phase margin (`signoff sim signoff/tyrvik.toml lane --corner tt,ss_hot,ss_cold,ff_cold -j 4`, schematic), and the lane transient at tt took 999 CPU seconds against 1557 with the trapezoidal rule.

## Logic

The logic has three clocks: the 250 MHz word clock from div8, the 125 MHz clock that rx_widen divides from it (a register output, so the flow needs it as a generated clock), and the bus clock. Every crossing goes through `sync_bit` (two flops, false path into the first) or `cdc_handshake` (a toggle request and acknowledge through `sync_bit`, and a hold register that the far side reads only after the request has crossed, so a multicycle path). The mute and DAC code outputs are static controls of the analog lane and need no timing to it.

- The first harness run never left idle, and every flop was unknown. The harness started with reset low, so no falling edge ever reached the asynchronous resets. Reset now starts high and falls once the clocks are stopped, and the testbench counts unknown outputs right after that edge.
- The first write after reset was lost, because the bus domain's reset synchroniser holds the registers in reset for two bus clocks after reset is released. The testbench waits four bus clocks, and the register section of the README tells the host to wait.
- In Icarus 13, `$isunknown` inside an `if` was true for a fully known value. The X checks of the testbench and the DAC model use a reduction XOR compared with `1'bx` instead.
- Icarus 13 cannot pass a parameter on to a `parameter string`, so the DAC model's table name reaches the trim harness as the macro `DAC_TABLE`.
- Icarus 13 failed at run time on a `case` over a string (an operand width error in vvp) and still exited with 0. The harness uses `if` chains, and the logic bench and the trim script fail on any line with FATAL, ERROR or SORRY in the simulation log.
- The first calibration took 40 s of CPU for 20 us. Bit-by-bit loops over the 128-bit word (ones count, the PRBS reference, one function call per rotated byte) and a `$dist_normal` call per bit were the cost. `$countones`, the reference extended 6 (PRBS7) or 28 (PRBS31) bits at a time, masked shifts for the rotation and a noise table drawn once from the seed bring it to about 4 s.
- A generic Yosys synthesis of the first RTL had 69 gate levels from the 128-bit word to the DAC code (ones count, window total, sign, distance and code in one cycle), and the PRBS error count was as deep, against an 8 ns cycle. The ones count and the error count now take two register stages (16-bit groups, then their sum), the window's sign and distance are registered with its total, and the PRBS7 reference uses x^28 + x^24 + 1, the fourth power of its polynomial, to extend 24 bits per XOR level. The longest path is now 26 levels, in the bus clock domain. This is a logic-depth count, not a timing run, which the flow makes.
- After that change 80 checks of the logic testbench failed. Icarus 13 miscounts `$countones` of a part-select with a variable index (a loop over the 16-bit groups), while Verilator and Yosys count it right. Each group now passes through a function argument before it is counted.
- With the quiet-input check at three codes either side, a result within three codes of 0 or 63 has one side clamped at the end of the range. A side that ends up within one code of the result is not judged, because the residual offset alone scatters its count. Offsets within about 2 mV of the ends of the trim range are therefore checked on one side only.
- A decaying step of 5.7 mV on the muted input (design review of the first transistor lane, row D4) leaves 1.0 mV when trim starts after the 10 us wait and 0.3 mV at the repeat 6 us later. In the logic testbench the repeat kept the code within one step of the first trim, and the final code was 0.6 mV and 0.4 mV from the settled answer for the two signs of step, with calibration times of 18.4 and 18.1 us. A 25 mV step moved the code by more than one step at the first repeat, trim ran a third time, and the result was exact at 25.2 us.
- The training trace of that case comes from the trim harness on the DAC model (1 mV step, 0.5 mV rms noise, seed 1), not from the schematic: `python -m scripts.trim --offset-mv 6.4 --dac-step-mv 1.0 --step-mv 5.7 --trace trace.csv`, drawn by `scripts/plot_trace.py trace.csv trace.png`. The ones count drifts from about 90 to 35 per word as the step decays after the first trim, and the repeat at 17.8 us keeps code 25.

## Logic through the flow

`flow/run.sh` runs the kit's stock OpenROAD flow on `tyrvik_logic` with the slow and fast Liberty corners in every timing step and the 5% derate in the SDC. The word's input delays are 241 ps (the deser bench's word_delay_min_ps at ff_cold) and 536 ps (its word_delay_max_ps at ss_hot) after the falling word clock edge, from the deser bench on the schematic in the CI run on 1519e0c. The bus and data ports have assumed budgets of 40% and 25% of their periods, written in the SDC. Between the bus and half clock domains every path ends in `sync_bit` or in a `cdc_handshake` value register, so those paths get a data-path bound of 8 ns and no hold check.

- The first flow stopped in global placement on an OpenSTA assertion in its required-time code while it undid trial buffering near the generated half clock. It is reproducible outside the flow and goes away without the generated clock. Placement is therefore routability-driven only (`GPL_TIMING_DRIVEN = 0`), and the resizer repairs timing afterwards.
- The half clock is defined on a named kit buffer after its divider register (`widen.half_clock_buffer`, under `SYNTHESIS` only), because the tree builder crashes on a generated clock at a register output.
- The flow's port buffer on `data_clk` sits on the half clock's root net and looks like an existing clock buffer, so the tree builder skipped the whole net and left 561 registers on one wire. `flow/post_global_place.tcl` removes that buffer before the tree is built.
- The `pair` register of `rx_widen` loads only on word clock edges where the half clock falls, so its hold margin into the half domain is one word period. Without a hold multicycle the flow packed hold buffers into those paths and then missed setup. With both corners loaded in one session, the half clock's latency up to its divider is taken from the other corner, which adds about 0.9 ns of pessimism to the word-to-half setup paths. Their slack stays positive.
- Detailed routing first took 976 of the flow's 1222 s on four threads. Its first passes had 1100 to 2900 violations, mostly Metal2 shorts and spacing, and reached zero at pass 16, although global routing showed no overflow. The global router does not count the Via1 landings of pin access on Metal2, so Metal2 now has a layer adjustment of 0.6 against 0.3 on the other layers, and placement is spread at 35% utilisation and a density of 0.50 (from 40% and 0.65). Detailed routing then took 404 s and the whole flow about 12 minutes. In that run two word clock tree buffers that had driven 16 sinks each, against the library's fanout limit of 8, were gone as well.
- Under signoff the flow runs on one thread. signoff sets OMP_NUM_THREADS=1 for its jobs and `nproc` in `flow/run.sh` follows it, so every stage logs "Using 1 thread(s)", where the script's comment had claimed four. In CI on a clean clone of ef7f508 detailed routing took 570 s of the flow's 12.4 minutes on that thread, and it ended the spec check, since the flow's rows come last and signoff starts it last.
- Read in a hand run from that CI's global route (`detailed_route -droute_end_iter 0`, the same 1862 violations), the router's first pass left 986 Recheck markers, where it removed redundant wire after the pass, 330 Metal2 spacing violations inside one net, mostly notches between a Via2 landing (0.21 um wide on a 0.20 um wire) and a short wrong-way Metal2 jog, 284 Metal2 shorts, 234 of them over a cell that holds a pin of one of the two nets, and 71 Metal3 shorts. They were spread evenly over the die, so the second pass reworked every tile again and cost about as much as the first.
- One violation lived from pass 4 to pass 19, about 3 minutes: Metal3 spacing between data_clk and VDD at the right edge. The clock nets carry the tree's double-spacing rule (0.42 um on Metal3), and the pin placer had put data_clk one track from a rail's via stack into the core ring, 0.22 um away. Those stacks sit on the left and right edges only, so `flow/io_constraints.tcl` keeps word_clk, bus_clk and data_clk on the bottom edge.
- Metal2's global-routing adjustment went from 0.6 to 0.8, so more vertical runs go to Metal4 and fewer cross the cells' pins (68 Metal2 shorts after the first pass against 289, at the old placement), and placement from 35% utilisation at a density of 0.50 to 30% at 0.44. Hand runs through the flow from the same tree (branch route) took detailed routing from 548 s to 336 s, and in CI on a clean clone of b47fe1e the stage took 321 s against 570, with setup and hold slack of 0.929 and 0.287 ns at the slow corner and 1.472 and 0.121 ns at the fast one, on a die of 689 um against 641 um square (16% more area) and 9725 cells of 149907 um2 against 9678 of 148253, since the longer wires take more repair buffers. At 25% and 0.37 it took 293 s on a 752 um die, with 0.707 ns of slow setup slack, and `signoff sim signoff/tyrvik.toml flow` there ran 7.7 minutes against 12.5. We kept 30%, since a quarter more area again bought 43 s. Every placement tried left 1360 to 1860 markers after the first pass, and even at 20% (836 um die) the first two passes took about 195 s, so 3 minutes of detailed routing was not reached. Two free sites either side of every cell, 45% utilisation, 0.5 on every layer, Metal3 as the lowest routing layer and at least five access points per pin were slower. In three variants a net that broke the antenna rule after routing got a diode and the whole detailed route ran again, 80 to 140 s more. The committed placement has no such net, but an RTL change can bring one back.
- Fill cells go in after detailed routing, as in the stock flow, because the antenna repair after routing legalises its diodes with detailed placement, which fails once fillers take every free site.

## Model

- A 10 mVppd step never flipped ff_retime within 0.8 ns at tt, and at 20 mVppd it took 11.5 ps against 6.8 ps at full swing, far more than a plain logarithm with the time constant of the larger steps. A step down at 30 mVppd decides exactly as fast as a step up, so this is a dead band and not an offset, and trim cannot remove it. The model's flip-flop now fits its regeneration to three small steps (40, 30 and 20 mVppd) with a dead band, keeps the full-swing clock-to-output above a knee, and holds the old bit inside the band. The statistical eye reads the band as a margin that every bit must clear.
- la_stage1 peaks by about 8% between 5 and 10 GHz, which two real poles cannot follow. The stage gain is fitted together with the poles, so it is the gain over the band and not at DC (1.65 against 1.60 at tt). Both are printed.
- The preamp falls faster than two poles above about 80 GHz, and a fit down to a tenth of its gain missed by 2.3 dB. Every stage is now fitted up to 50 GHz, where the preamp fit is within 0.2 dB.
- ngspice drops a `meas` result once a later `tran` opens a new plot, so the aperture search lost the clock time after its first run. The flip-flop deck carries the clock time in a string variable, as the ff_retime bench does. Parameter braces such as `{vdd_lv/2}` are not evaluated inside `.control`, so the script writes such levels as numbers.
- At ff_cold the flip-flop decided 40, 30 and 20 mVppd in 6.10, 6.57 and 6.06 ps against 5.76 ps at full swing, so the three small levels do not rise in turn and the dead-band fit had no solution. Regeneration does not set those times there, and the fit falls back to one logarithm through all four points with no dead band (a time constant of 0.16 ps).

- The model took its flip-flop from a deck of its own with a 400 mVppd clock, 30 fF on q and 40 fF on ckd, while the flip-flop's row runs a 300 mVppd clock through ck_term and clk_buf with the first demux level as its load. The model's clock-to-output was 7.53 ps at tt and 8.92 ps at ss_hot against the row's 9.66 and 11.82 ps. The model bench now reads the circuit of `benches/ff_retime.spice` from that file and runs its own control block on it from the same held start (`signoff sim -j 1 --out ... signoff/tyrvik.toml model --corner tt,ss_hot`, before CI). Its clock-to-output and 30 mVppd decision equal the row's bench at both corners. A second agreement figure runs the model's own flip-flop in Icarus (`model/ff_retime_step_tb.sv`) on a 25 mVppd step, a level the fit does not use, against the transistors in that circuit: 12.06 against 12.12 ps at tt (0.45%) and 20.53 against 20.56 ps at ss_hot (0.16%). The project's own row ff_model_decision holds it at 20%. 25 mVppd lies between the fitted 30 and 20 mVppd, so the figure checks the fit between its points.
- The characterisation takes 132 CPU seconds at tt and 371 at ss_hot, and the whole model bench 6.9 minutes at ss_hot, where it took about 1.2 before. The review asked for the characterisation to go into a bench of its own so that the model bench stays short. It stays in the model bench, because the model bench's sensitivity and horizontal margin rows need the flip-flop's parameters and benches share no results. The bench's limit is now 20 minutes, so the planted DAC fault, which reruns it at every corner, can't end in a time-out.

## Drawn flip-flop

ff_retime is drawn by `layout/ff_retime.py`, a KLayout script that places the kit's own SG13_dev PCells (24 npn13G2 with Nx=1, 10 rppd, 4 sg13_lv_nmos of 12/0.13 um in 6 fingers, 9 ptap1) and draws every wire by hand. `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ff_retime.py` writes `build/layout/ff_retime.gds`, and `make ff-plot` draws `doc/plots/ff_retime_layout.png` from it. The block is 86.5 by 39.7 um (3434 um2).

The master sits left of the centre line and the slave right of it, mirrored. Three bipolar rows share a 5.5 um column pitch. Row A holds the followers and the loads under the vcc strap, row B the data and regeneration pairs, and row C the follower pull-downs over their rppd tails. The master data pair fills the outer end of row B as A B B A A B B A (QMD1-4 on dp, QMD5-8 on dn) with its common emitter med on one Metal2 strip. Each regeneration pair takes the two inner columns of its latch, directly under its followers, so the loop from a follower emitter to a regeneration base is about 11 um of straight Metal3. The four clock NMOS sit at the bottom centre as MMD MMR | MSR MSD. Each clock pin is placed halfway between its two gates, so every path from a clock pin to a gate is 9.07 um long, for ckp and ckn alike.

| Port | Edge | Layer |
|---|---|---|
| dp, dn | left, at the data pair's base tracks | Metal2 |
| vbn | left, on the pull-down row's base track | Metal2 |
| qp, qn | right | Metal2 |
| ckp, ckn | bottom, 2.75 um right and left of the centre | Metal3 |
| vcc | top strap, 5.4 um wide, labelled at the left end | Metal4 |
| vss | strap over the tails and clock NMOS, 5.2 um wide, labelled at the left end | Metal4 |

vss is the only ground. Three ptap1 sit beside the clock NMOS for LU.b, and one sits at each end of every bipolar row, tied to Metal3 vss rails along both edges.

### Current density

Every wire and via that carries bias current is sized for its peak at ff_cold, the worst corner, against the kit's technology LEF figures for average DC current density: 1 mA/um on Metal1, 2 mA/um on Metal2, Metal3 and Metal4, and 0.4 mA for each Via1, Via2 or Via3 cut. Each via stack gets at least ceil(I / 0.4 mA) cuts on every level, and each wire at least I / J of width. The peaks are taken high on purpose. A latch's whole 2.4 mA can sit in one regeneration device or one side of the data pair during a long run of equal bits, and the straps carry the block's 9.6 mA, the flip-flop bench's supply current at ff_cold (ff_icc_ma).

| Path | Peak (mA) | Drawn | Needed at the kit's limit |
|---|---|---|---|
| vcc and vss straps | 9.6 | 5.4 and 5.2 um Metal4 | 4.8 um |
| Clock NMOS drain, per device | 2.4 | 6 Via1 (2 on each drain stripe), 0.4 um Metal2 fingers of 0.8 mA, 1.2 um Metal2 bus | 6 cuts, 0.4 and 1.2 um |
| Clock NMOS source, per device | 2.4 | 8 Via1, Via2 and Via3 (2 on each source stripe, 0.8 mA on an inner stripe) | 6 cuts per level, 2 per inner stripe |
| Clock NMOS stripes between cuts | 0.26 | 0.27 um Metal1 | 0.26 um |
| med, mer, sed and ser from the bus to the emitter strip | 2.4 | 6 Via2 at each end, 1.2 um Metal3 | 6 cuts, 1.2 um |
| mer, sed and ser strips, med next to its riser | 2.4 | 1.2 um Metal2 | 1.2 um |
| med along the data pair | 1.8, 1.2 | 0.9, 0.6 um Metal2 | 0.9, 0.6 um |
| Load, head to collector track | 2.4 | 9 Via1 (and 9 Via2 for mn and qn), 3.57 um Metal2 or 1.2 um Metal3, 6 Via2 on mn and qn | 6 cuts, 1.2 um |
| Load, head to vcc | 2.4 | 9 Via1, Via2 and Via3 | 6 cuts per level |
| Collector track, load to regeneration collector | 2.4 | 1.2 um Metal2 | 1.2 um |
| Collector track, data pair end | 1.8, 1.2, 0.6 | 0.9, 0.6, 0.4 um Metal2 | 0.9, 0.6, 0.3 um |
| Regeneration and slave data collectors | 2.4 | 8 Via1 in 2 rows, 1.52 um Metal2 (QSD2: 8 Via2, 1.52 um Metal3, 8 Via2) | 6 cuts, 1.2 um |
| Master data pair collectors | 0.6 | 0.6 um Metal1, 2 Via1 | 0.6 um, 2 cuts |
| Master follower collector | 1.0 | 3 Via1, Via2 and Via3 into the strap | 3 cuts per level |
| Master follower emitter to the pull-downs | 1.0 | 3 Via2 at each end, 0.5 um Metal3 | 3 cuts, 0.5 um |
| Slave follower collector and emitter | 0.5 | 2 cuts per level, 0.4 um Metal3 | 2 cuts, 0.25 um |
| Pull-down collector | 0.5 | 0.5 um Metal1, 2 Via1 | 0.5 um, 2 cuts |
| Pull-down emitter, tail and tail to vss | 0.5 | 2 cuts per level at each end, 0.4 um Metal3 | 2 cuts, 0.25 um |

The wide stretches add capacitance to fast nodes, so each is only as long as its current. A collector track is 1.2 um wide from its load to the regeneration collector, which is the one that can take the whole tail, and it tapers along the data pair, where each device carries a quarter of the tail. med widens only as the data pair's emitters join it. The signal wires that carry base current alone (dp, dn, vbn, the follower outputs into the bases, the clock gates) keep their 0.4 um.

A few things are not covered. The PCells' own metal (the npn13G2 emitter, collector and base strips and the rppd heads) is taken as the kit drew it, and only the clock NMOS stripes were widened. The cut arrays sit on a 0.41 um pitch, which the deck allows for arrays of up to three rows (V1.b1 to V3.b1 ask 0.29 um only beyond that). The technology LEF is stricter here and asks 0.29 um for a cut with three neighbours within 0.311 um, which the inner cuts of the two-row arrays have.

### Results

`signoff run signoff/ff_retime.toml` at commit 19ef1a4, and again in CI on a clean clone of 1519e0c with the same figures, reports no DRC violation in the kit's deck, an LVS match of 38 devices and 9 ports, 131.6 fF of extracted wiring and 3434 um2, and the layout fault caught by LVS. The flip-flop bench (`benches/ff_retime.py` around `benches/ff_retime.spice`) drives the extracted flip-flop from the schematic clock buffer and loads it with the first demux level and its 8 GHz divider. Its figures in that run are below. The row ff_decision_30mv is met at every corner. It was held on the schematic then, because the bench's clock buffer, bias and demux latches had no layout. With every cell of the bench drawn it is met on extracted netlists throughout: 8.50, 15.85, 11.66 and 6.65 ps at tt, ss_hot, ss_cold and ff_cold (CI on c4b5274, `signoff/ff_retime.toml` SIGNOFF PASS with --release). Mismatch was not simulated.

| Corner | decide_ps (at most 25) | clk_q_ps | aperture_ps | ff_icc_ma | lv_pair_max_v |
|---|---|---|---|---|---|
| tt | 11.37 | 9.66 | 0.87 | 8.14 | 0.953 |
| ss_hot | 18.88 | 11.82 | 1.41 | 6.92 | 0.967 |
| ss_cold | 14.09 | 11.37 | 0.92 | 6.88 | 0.989 |
| ff_cold | 8.24 | 7.94 | 0.34 | 9.60 | 1.000 |

Sizing the wires for current cost 0.93 ps of decision at tt and 1.9 ps at ss_hot, measured with the bench's earlier start (held at the step's low level from the operating point, next section) on commits 6ba797e and adb3ab5: 12.84 and 13.77 ps at tt, 22.35 and 24.26 ps at ss_hot. The added capacitance sits mostly on the tail nodes and the latch outputs. A trial at ss_hot with 3 fF added to each node in turn (first drawing, the same earlier start) moved the decision by +0.92 ps for mp and mn, +0.41 ps for mfp and mfn and -0.07 ps for med, and 10 fF on each of qp and qn by +1.4 ps. The tails therefore cost almost nothing, and the latch outputs and the demux load set the decision.

### Flip-flop bench start

The decision of a 30 mVppd step depends on the thermal state of the flip-flop's devices when the step comes. The npn13G2 self-heating network of an Nx=1 device has about 11 K/mW and a 5 ns time constant in the kit's model, so a data pair device that carried its share of the tail (in every other clock phase) for a long time runs, by a hand estimate, about 5 K warmer than its partner. That is several millivolts of VBE against a 15 mV step, and it stays for nanoseconds. The bench first held the step's low level (-15 mV) from the operating point. At ff_cold that operating point found no solution (the kit's HBT model ran its thermal nodes to NaN, and gmin, source and transient stepping all failed, with or without nodesets on the latch nodes). Taking the operating point at full swing instead converged at every corner, but it put the whole tail into one side of the data pair and the decision at ss_hot went from 24.26 to 30.06 ps.

A random data stream keeps the data pair thermally balanced, so the bench now starts there. `benches/ff_retime.py` solves the operating point at zero differential input without self-heating (at 0 C, then at the corner's temperature, as the lane bench does), holds every circuit node at it while each run's own operating point solves the thermal nodes, and releases them at time zero. The data source sits at zero differential until 150 ps, then takes the step's low level for about five clock cycles before the step. This converges at every corner in seconds and gives the table above. The three starts at ss_hot, on the same layout:

| Start | decide_ps at ss_hot |
|---|---|
| held, zero differential, thermally balanced (the bench) | 18.88 |
| operating point at the step's low level, -15 mV | 24.26 |
| operating point at full swing, -125 mV | 30.06 |

A long run of equal bits moves the data pair toward the last two rows. PRBS7's longest run is 7 bits (0.44 ns) and PRBS31's is 31 bits (1.9 ns), against the 5 ns time constant. This thermal tail is not modelled in the lane model, and the lane bench's 144 bits of PRBS7 cover it only as far as PRBS7 does.

The table compares the extracted capacitance of each internal net with the estimate it replaces. It is read from `build/signoff/ff_retime/netlists/ff_retime.spice`, the pex netlist, which holds capacitance only. "To vss" adds the capacitors between the net and vss. "Total" adds every capacitor that has the net on one side, so coupling to other nets is counted as if they were quiet. The coupling between the two sides of a pair (mp to mn 2.13 fF, mfp to mfn 1.61 fF, qp to qn 1.74 fF) is in each side's total once, and it counts twice for a differential swing.

| Net | Estimate (fF) | To vss (fF) | Total (fF) |
|---|---|---|---|
| mp | 5 | 6.90 | 11.98 |
| mn | 5 | 4.63 | 10.27 |
| mfp | 8 | 2.40 | 8.14 |
| mfn | 8 | 3.72 | 9.25 |
| qp | 5 | 3.47 | 7.74 |
| qn | 5 | 3.21 | 7.15 |
| med | 3 | 7.92 | 14.64 |
| mer | 3 | 5.87 | 9.41 |
| sed | 3 | 6.46 | 9.20 |
| ser | 3 | 5.87 | 9.38 |

med is almost five times its estimate, because the common emitter of eight devices runs 41 um along the row and 18 um down to MMD. Sizing for current added about 3.5 fF to each of med, mer, sed and ser, most of it to vss from the 1.2 um drain bus and riser under the vss strap, and about 2 fF to each latch output. mp carries 1.7 fF more than mn. Its track runs clear of the data pair over open field, while mn's runs over the pair and ends part of its field on med (with the two tracks swapped in a trial extraction of the first drawing, the difference followed the tracks). Its 1.2 um stretch is also longer, 19 um from RM1 to QMR2 against 7 um from RM2 to QMR1.

### Problems met while drawing

- In the first placement probe, `pya.DTrans(0, -6)` was read as a rotation and a mirror flag rather than a shift, so a tie and an NMOS landed on a transistor at the origin and the kit's deck reported 22 rules. Every instance is now placed with a `DVector`.
- npn13G2 instances at 4.6 by 5.6 um failed Act.b and pSD.b, and at 4.3 by 5.0 um CntB.h1, LU.d1, pSD.d and pSD.l as well. 5.0 by 6.0 um passed. The layout uses 5.5 um columns and 9 um rows, which leaves room for the Metal2 tracks.
- A ptap1 0.2 um outside an npn13G2's pSD outline failed Act.b and pSD.b, and 0.4 um passed. Every tie keeps at least 0.4 um.
- The first full drawing failed M2.b of the kit's deck in 8 places. Its 0.4 um via pads on 0.3 um tracks left 0.1 um notches between neighbouring pads of one track. The tracks are now 0.4 um wide, flush with the pads.
- The first extraction coupled mp to mn by 5.99 fF, because their tracks ran 0.8 um apart along the 50 um data pair row, and mp totalled 12.9 fF. The bench of that time gave decide_ps = 11.04 and clk_q_ps = 7.37 at tt. With the tracks 4.3 um apart the coupling was 1.30 fF and the decision 9.89 ps.
- mfp and mfn then coupled by 2.98 fF on their 0.8 um spaced tracks across to the slave's data pair. 1.8 um of spacing brought it to 1.56 fF and the decision to 9.81 ps.
- The four master pull-down emitters (qmfp_e1, qmfp_e2, qmfn_e1, qmfn_e2) come out of the extraction as emitter, emitter_, emitter__ and emitter___. The match resolves the four units as symmetries, and they keep the extractor's names, so a probe on `xff.qmfp_e1` will not find them. Every rppd body also appears as a floating net (net_X_Y, named after the lower left corner of the resistor body in um, n for minus) with 1e15 ohm to ground, and each clock NMOS as six 2 um fingers, which the match merges.
- The collectors of QMR2 and QSR2 could not cross mn on Metal3 at 2.4 mA, because their follower outputs already run down that column on Metal3. The column 0 followers now take mn from a tap 4.1 um either side of the centre, so mn stops short of those two collectors and they rise to mp on 1.52 um of Metal2.
- The first sized drawing failed M2.e of the kit's deck in 24 places on the clock NMOS. A line wider than 0.195 um needs 0.24 um of space over a parallel run of more than 1 um, and the 0.4 um drain fingers ran 1.29 um beside the source strips at 0.21 um. The source cuts now sit 0.7 um apart, so each source strip is 0.99 um long and only M2.b applies. The Metal1 stripes went from 0.25 to 0.27 um to keep the longer stretch to the first source cut within 1 mA/um.
- LVS matched at every run. No mismatch was met.
- The bench at ff_cold first drew 9.6 mA, more than the 9.2 mA that the 4.6 um vcc strap carries at 2 mA/um. The strap is now 5.4 um wide.

### Lane on the extracted flip-flop

- The lane at tt on the extracted flip-flop stopped with "timestep too small" at 43 ps, before the clock starts, at a tail device of the 8 GHz divider (`signoff sim signoff/tyrvik.toml lane` on 138eeec); ss_hot, ss_cold and ff_cold gave 0 errors in 144 bits each. While the clock is balanced the divider's tails sit with their base-collector junction 0.45 V forward (tt), and every node drifts from the held operating point. A 0.9 ps largest step ran tt past that point in a trial and then stopped ss_cold the same way at 99 ps. A relative tolerance of 5e-4 ran tt and ss_cold through 300 ps in trials, but in CI on a clean clone of 19ef1a4 (with the 5.4 um vcc strap, which moves the extracted loads slightly) it stopped tt at 71 ps and ss_hot at 200 ps at the same divider device, and the phase run at ff_cold, which has no divider and was not changed, stopped at 87 ps on vcc's branch. Only ss_cold ran through. Which setting passes changes from corner to corner and with the last digit of a wire load, so the setting is not the cause. Taking the lane's operating point with self-heating from the no-heating solution as a nodeset, so that nothing drifts at release, ran the thermal nodes to NaN in the first iterations at tt, ss_hot and ff_cold, as in D2. Gmin and source stepping then failed at tt and ff_cold, and the three runs were stopped unconverged after about 20 minutes. The lane bench now tries five solver settings in turn while a phase or lane run stops with "timestep too small", and prints which one ran through (phase_setting, lane_setting). This was a workaround. The fix at the cause came with the tree's sg13_lv sinks (Demultiplexer, Tail headroom and the 8 GHz clock), and the list is gone (Lane, One solver setting).
- In CI on a clean clone of 1519e0c every phase and lane run ran through with the first setting, except the phase run at ff_cold, which stopped at 87 ps and ran through with the second. The lane on the extracted flip-flop gave 0 errors in 144 bits at all four corners, with phase margins of 23.1 (tt), 19.3 (ss_hot), 22.1 (ss_cold) and 25.9 ps (ff_cold) against 25.2, 19.9, 23.7 and 29.1 ps on the schematic with estimated wire loads.

### Lane on a trimmed part with mismatch

- The lane bench now runs a part with mismatch. At each corner it solves the front end at DC for the ten seeds of the frontend bench's samples, takes the seed with the largest raw offset, makes the model's block runs on it, lets the real logic trim it on the model and runs the whole lane with that seed's mismatch and the code found. signoff gives the lane's rows the nominal libraries, so the bench writes its own header from signoff's, with the kit's `_mismatch` sections and `.option seed`, as signoff writes a sample's.
- The kit draws the mismatch factors in the order ngspice expands the instances, so the front end is one subcircuit, `spice/front_end.spice`, placed first in the scan, block-run, frontend-bench and lane decks. The block runs must give the scanned raw offset within 0.05 mV, and they do to the last digit, because they run the same deck. At tt the frontend bench's samples 1 and 2 gave the same stage outputs at zero input as the scan's seeds 1 and 2, to six digits. The draw order changed with it, so every sample is a new part and the frontend bench's figures of earlier runs don't carry over.
- With mismatch the whole lane without self-heating found no operating point at tt on seed 5. Newton, dynamic and true gmin stepping, source stepping and the transient operating point all failed, from no nodeset, from the nominal lane's solution and from a solution that took lane_core's nodes from its own operating point. KLU and a 1 mA differential bias into the clock pads did not help either. The lane without its converters failed the same way, while lane_core alone solved in about a second, so the demux tree at a balanced clock is where Newton fails. Seed 1 solved in 6 s from the nominal solution.
- With 10 Mohm from every node to ground instead of 1 Gohm the whole lane solved in 22 s, but that solution is wrong. It moved the drain node `rd` of the PMOS mirror in la_stage and offset_dac by 0.14 to 0.26 V, and la1's differential output at zero input by 3.3 mV, so the shunt was dropped.
- The held start is now composed. lane_core (front end, clock path and flip-flop) comes from its own operating point with the part's mismatch, solved without self-heating, and the demux tree and converters from the nominal lane's. Each transient's own operating point then holds these nodes with the part's mismatch in every device and releases them at time zero. This is a workaround at the bench. Where it leaves the demux tree away from its own solution, the tree settles with the clock running, well before bits are compared at 3 ns.
- The lane shows that it carries the scanned part. lane_core, muted at the code found and solved without self-heating, is referred to the input through the block runs' own DC sweeps without self-heating, and the bench fails if the residual differs by more than 0.5 mV. In CI on a clean clone of b8087a6 it differed by 0.0048 to 0.0112 mV over the four corners. A first version held lane_core to the block runs with self-heating, and at ss_hot that differed by 0.81 mV, which is the self-heating below and not another part. The block runs that the model uses carry self-heating, and at DC the preamplifier's imbalance heats its pair unevenly. That moves the input-referred offset by 0.3 mV at tt and 1.2 to 1.4 mV at ss_hot (raw offset of seed 1 there: -10.37 mV with self-heating, -11.77 mV without). The bench prints both (residual_model_mv and residual_expected_mv).
- A DC sweep that started at the far end (-160 mV at the pad) ran the HBTs' thermal nodes to NaN on seed 1 at ss_cold, and every stepping method failed. Each sweep of the block runs now starts at zero input and runs outward in two halves.
- A part with several millivolts of offset leaves la3 compressed at code 32, and at ff_cold (seed 5, 6.4 mV) the ac fit of the last stage found no -3 dB point below 200 GHz. The ac and noise runs now take the code nearest to nulling the offset found at DC (small_signal_code), which is 32 for the nominal part.
- With the phase deck on its own operating point, every phase, lane and PRBS31 run in CI on b8087a6 ran through with the first solver setting at every corner, and no stall was printed. The list of settings stays until the divider's tails are mended, because with forward-biased tails a stall can come back with the last digit of a wire load.
- The clock runs at 300 mVppd, the clock port's minimum, as in the flip-flop's own bench. The phase run's clock crossing plus the flip-flop's aperture, from that bench's deck at the same corner, goes to the middle of the la3 eye.
- The compare takes each output's serial slot and fails unless the eight outputs are in order or in a rotation that rx_widen undoes. Every corner run so far gave the slots 0 to 7 in order.
- In the first run at ss_hot (seed 1, -10.4 mV) the model's preamplifier eye read 14.7 mV against the transistors' 32.6 mV. The model lumps the part's offset at its input, so its preamplifier output sat 17.5 mV off zero, and an eye judged against zero called bits wrongly. On transistors the offset is spread over the stages and the DAC corrects it after the preamplifier. The model's eye run now leaves the offset out, and both eyes are taken about their own mean level.
- `make lane-untrimmed CORNER=tt` runs the same part at code 32. Run on this tree as `LANE_CODE=32 signoff sim signoff/tyrvik.toml lane --corner tt --out build/signoff/lane_untrimmed` before CI, seed 5 (7.21 mV raw) gave 0 errors in 144 PRBS7 bits and in 93 PRBS31 bits, with a la3 eye of 433 mV at the sampling instant against 693 mV trimmed, and a 90% flatness width of 7.0 ps against 22.6 ps. At ss_hot, run after CI the same way, seed 1 (-10.37 mV raw) at code 32 failed with 36 errors in 144 PRBS7 bits and 8 in 120 PRBS31 bits (counted from that run's waveforms with the bench's own functions), against none trimmed, and its flatness width fell from 19.6 to 6.25 ps. With that many errors the best assignment of slots wandered (6 1 2 3 4 5 0 7), so the bench stopped on its order check before printing the error counts. The bench should print the counts before it judges the order; that is left for the next change to the lane bench. The clock margins there are not meaningful either, because they take each bit's level from la3 at the instant, which holds only while there are no errors.

### CI time

- The review estimated 85 to 115 minutes for CI if the scan, the PRBS31 bits and the flip-flop's characterisation were added to the lane in series. They run beside each other instead, and the configurations run side by side on 6 and 2 cores. CI on a clean clone of b8087a6 took 42.6 minutes (246 CPU minutes), against 53 on ff87e58, and the lane at ss_hot still sets it. Its whole-lane PRBS7 transient took 1119 CPU seconds in that CI against 2284 in the review's loaded run, with the same Gear setting.
- lane_ci_time, attempt: the nominal lane's operating point at ss_hot was split into two temperature steps, 0 C to 50 C (8 s) and 50 C to 100 C (514 s), against 345 s for the single step from 0 C in the same run before CI. Smaller steps don't help, because Newton is slow at 100 C itself. The attempt was dropped. CI stays listed at 42.6 minutes against the 30-minute aim.
- lane_ci_time, attempt: with the tree's tails out of saturation and the lane's held start made of lane_core's and the back end's own operating points (One solver setting above), the whole lane's operating point is no longer solved, and the back end's takes 50 to 126 s under load. CI on a clean clone of 6edc537 took 37.7 minutes. The lane at ss_hot still sets it, its PRBS7 transient taking 1117 s under CI's load against 625 s on a quiet machine, and the three drawn configurations on their 2 cores ended only 2 minutes before it. CI stays listed.
- lane_ci_time, attempt: the six drawn blocks' configurations run in two queues of 2 cores beside the lane (divider, clk_buf, bias_gen and clk_ef, ff_retime, ck_term), because the divider and follower configurations run the same divider bench and took 26 minutes in turn. CI on a clean clone of c4b5274 took 52.4 minutes, with the queues done after 29 and 35 minutes and the tyrvik spec check alone 41. The lane now carries the extracted clock buffer, bias and nine converters, and its PRBS7 transient at ss_hot took 1371 CPU seconds against 1117 on 6edc537. CI stays listed with this third attempt and its figure.
- lane_ci_time and ci_cpu_total, attempt: the transient solver setting, the starts without stepping, the deserialiser's 10 ps cap and job counts that follow the machine's cores (tyrvik on all but four, two queues of 2 beside it). CI on a clean clone of e78f286 exited 0 after 68.3 minutes, on a machine that ran helper simulations on three to five more cores for its first 45 minutes; the tyrvik spec check took 54 minutes and its faults check 12. Its printed CPU total read 0.0 minutes, because `.ci/run` read bash's `times` inside a command substitution, whose subshell has no children. The script now writes `times` from its own shell. Counted from the benches' bench_cpu_s and the plain decks' analysis times (faults included) the run took 174 CPU minutes and the flow 14 more, against about 350 on c4b5274. DRC, LVS, extraction, the logic bench, the tests and the builds are not in that count, so the total was about 200 to 210 CPU minutes. The lane took 66 of them over four corners (PRBS7 and PRBS31 at 1.7 CPU s a bit), the frontend bench 40 for its 44 runs, whose sweeps still step gmin, the deserialiser deck 17 and the model bench 15 (11 more under the planted DAC fault, since its flip-flop characterisation keeps Sparse and 0.5 ps). Both rows stay listed, ci_cpu_total with this first attempt.
- lane_ci_time and ci_cpu_total, attempt: every DC analysis and operating point started by Newton (DC sweeps from zeroed state, Plain decks), supply ramps at pivrel 0.1 and the flip-flop characterisation under KLU. CI on a clean clone of e88395c, with no other work on the machine, exited 0 after 33.9 minutes on 8 cores and printed a CPU total of 103.9 minutes, so ci_cpu_total is met and its row is gone. By the benches' own counts the lane took 35.7 CPU minutes over four corners, the frontend bench 10.3 for its 44 runs (40 in CI on e78f286), the deserialiser bench 8.6, the model bench 7.9 and 7.7 more under the planted DAC fault, the divider bench 11.2 in its two configurations, and the flow 10.5. signoff/tyrvik.toml ran on 4 cores for 32.3 minutes (spec 24.4, faults 7.9), and the drawn blocks' queues ended after 5.8 and 7.0 minutes, so four cores stood idle for the last 25 minutes. A tyrvik run on all the cores once the queues end is the next step. lane_ci_time stays listed with this fifth attempt and its figure.
- lane_ci_time, attempt: tyrvik on all the cores beside the drawn blocks' two queues of 2. CI on a clean clone of bfb8f7e exited 0 after 31.4 minutes on 8 cores and 131.6 CPU minutes. The queues ended after 10.2 and 12.1 minutes against 5.8 and 7.0, and the tyrvik run took 29.5 minutes against 32.3 (spec 25.0 against 24.4, faults 4.6 against 7.9), because the spec check's end is set by the flow: its detailed routing runs on one thread for about 10 minutes and started only when the simulations left it a slot. The busier machine cost about a quarter more CPU for the same runs (the lane 46.8 CPU minutes against 35.7). Starting the flow first is the next step. CI on a clean clone of ef7f508, with the same job counts and the DC paths' finer ramps, took 32.6 minutes and 135.7 CPU minutes. lane_ci_time stays listed with this sixth attempt and its figure.
- lane_ci_time, attempt: the flow's detailed routing cut from 570 to 321 s on its one thread (Logic through the flow), the deserialiser seed and the power bench's back end started by Newton. CI on a clean clone of b47fe1e, with no other work on the machine, exited 0 after 27.2 minutes on 8 cores and printed a CPU total of 120.8 minutes, so the aim is met in this seventh recorded attempt and the row is gone. signoff/tyrvik.toml ran for 25.2 minutes (spec 20.4, faults 4.8). Its simulations ended 13.8 minutes in, and the flow, which signoff starts last, ran from 11.5 to 20.4 minutes and still sets the spec check's end. The drawn blocks' queues ended after 9.0 and 11.0 minutes. Every figure of every configuration was the same as in CI on ef7f508 but the flow's four slacks, which are the hand run's at 30% utilisation to the printed digit.

### PRBS31's longest runs

- `scripts/prbs.py` gives PRBS31 (x^31 + x^28 + 1) and its segments around the longest run of ones (31 bits) and of zeros (30 bits), found by stepping the generator back from the all-ones state and from the state that holds 30 zeros behind a one. The second lane transient carries 48 bits ahead of the run of ones to cover the settling time, the run and 16 bits after it, then 4 bits, the run of zeros, 16 bits after it and 24 more bits for the latency. It starts from the same held operating point as the PRBS7 run, beside it.
- The compare is made against the whole sent sequence, where a sample that falls outside it counts as an error, so a wrong latency can't match by wrapping round. prbs31_errors and prbs31_bits count the bits of the two segments. In CI on b8087a6 92 or 93 of their 94 bits were compared at each corner, with no error.

### Clock margins

- The lane run saves la3 and the flip-flop's clock. At each rising clock crossing plus the aperture it takes la3, keeps each bit's level there, and moves the instant early and late in 0.25 ps steps until the eye (lowest one less highest zero) falls below 30 mVppd, the level the flip-flop's row decides. The first version searched half a unit interval each way and stopped the late margin there (31.25 ps at tt). The search now runs a whole unit interval, and on the same tt run it gives 24.5 ps early and 32.0 ps late, with a 693 mV eye at the instant. The clock therefore sits about 3.8 ps early of the middle of that window, because the phase run puts it at the middle of the 90% flatness interval of a deck with estimated loads. The flatness width is printed as eye_flat_width_ps (22.6 ps at tt).

### One solver setting

- With the tree's latches on sg13_lv sinks (Demultiplexer above) the list of solver settings is gone. Every phase, PRBS7 and PRBS31 run uses Gear integration with a 1 ps largest step, and a run that stalls fails the bench with its node and time. Before CI on this tree the lane ran through on that one setting at tt and ss_cold on the schematic tree and at ss_hot and ff_cold on the extracted cells, with 0 errors in 144 PRBS7 bits and in the PRBS31 segments at each corner. Its PRBS7 transient at ss_hot took 625 CPU seconds against 1119 in CI on b8087a6.
- With the tree's sink bias the nominal whole lane found no operating point at ff_cold without self-heating: Newton ran bias_gen's nodes to NaN from the all-zero guess, and gmin and source stepping failed. Nodesets on vbn, vbp and vbt helped with one set of values and not with another, closer one, so they were dropped as luck. The lane's held start is now made of two solutions: lane_core's, with the part's mismatch (as before), and the back end's (demux tree and converters, `lane_back` in `spice/tyrvik_lane.spice`), solved without self-heating with lane_core's outputs q, ckd and vbn held at lane_core's values. The whole lane's own operating point is no longer solved, which took 220 s at ss_hot before CI and up to 750 s in earlier CI runs. Each transient's own operating point still starts from these nodes with every device of the part, as before.
- The demux bench then failed the same way at ff_cold, while the divider bench, whose circuit differs only in a DC source for the data where the demux bench has a PWL source at the same level, solved. Newton from zero at full supply was on a knife's edge for these decks. Every cold start (spice_run.cold_start, used by every bench script's held start) now sweeps vcc up from 0 V in a hundred DC steps at 0 C, each solved from the step before, and takes the last step as the operating point, from which the corner's temperature is solved as before. The demux and divider decks at ff_cold then solved in about 10 s. This is continuation in the supply, a way to find the same operating point, not a change to the circuit.

### Power bench start

- The power bench (`benches/power.spice`, the lane written out block by block with a supply branch each) found no operating point on this tree at any corner, run after CI on a clean clone of 6edc537 (`make power JOBS=4`). Its held start goes through spice_run.cold_start, whose vcc ramp stopped at 1.975 V at tt and 0 C ("trouble with" bias_gen's Q1), at the same point with a four times finer step, and at 2.025 V at 27 C. That is a turning point of bias_gen's DC solution with the whole lane on vbn, where it leaves its low-current state, and a natural continuation in vcc can't pass it. The demux and divider decks, which hold bias_gen with the back end alone, ramp through. The lane bench does not solve the whole lane and is not affected. The power bench's start is left open (pending row power_bench_start), and `doc/datasheet.md` stays the one made from CI on b8087a6, whose circuit drew 257 mW at tt against the lane bench's 283 mW now. The fold sits below the 2.375 V supply minimum, but the bias bench of the next step, a supply ramp in time, has to show that bias_gen starts there.

  The bias bench now shows it: with what bias_gen drives in the lane as its load, vbn settles 168 to 236 ns after a 100 ns supply ramp reaches 95% (Bias start-up). The power bench's held start therefore ramps the supply in time as well: `spice_run.cold_start(..., ramp="time")` raises vcc from 0 V in 100 ns of transient without self-heating at 0 C and takes the state at 300 ns, where DC steps stopped at the turning point. That is a different way to find the operating point, not a change of the circuit, and every other bench keeps the DC steps, so that their figures stay as they were. At tt the ramp took 15 s of analysis and ended with vbn at 1.061 V. The bench's 1 ns transient then stalled twice: at 230 ps in the 2 GHz converter's tail on the trapezoidal rule, which the lane left for Gear long ago, and at 674 ps in the first level's latch on the lane's setting (Gear, 1 ps), with every divider latch held at its balanced point because the clock source was at rest. The power deck now runs on the lane's solver setting with the 16 GHz clock at 300 mVppd, as the lane is used (the clock's amplitude is held at zero during the supply ramp, as the DC steps have it). This too is a bench change, not a circuit fix: a divider with no clock sits at its balanced point, which no part in use does. With the clock running the run stalled again, at 537 ps in the 8 GHz divider's master latch (tt, `signoff sim signoff/tyrvik.toml power --corner tt` on the working tree before CI). The lane bench, whose transients carry the same cells on the same setting, has not stalled, and the difference between the two held starts is not found yet. Run at the four corners on the clean clone of c4b5274 after its CI (`make datasheet`), it completed at ss_hot only (247.3 mW of CML blocks) and stalled in the 8 GHz divider's master latch at tt (537 ps), ss_cold (260 ps) and ff_cold (724 ps). The bench stays listed as power_bench_start with these attempts, and the datasheet gives the ss_hot column and the lane bench's own power at tt.

### Bench scripts

Every bench script takes its corner check, its ngspice runs and the held start from `benches/spice_run.py`. A run is written as NAME.sp in its own folder and runs with one thread. It fails on a line that starts with an error or fatal message, on "timestep too small" (named with the node in trouble), an aborted analysis, "no convergence" or a control line that ngspice does not know, on a non-zero exit and on an output file it did not write. The corner check asks for every SIGNOFF_* variable that any bench reads, the header and netlist as files, SIGNOFF_DIR as a folder and numbers for the supplies and temperature. The deserialiser's post script, which `benches/deser.py` calls after its run, keeps its own check of the variables it reads. Figures printed as "name = number" are read by one function there as well (the flip-flop, clock buffer, power, model and the lane's deserialiser run), which asks for every name and a finite number. Limits live only in signoff's rows: the flip-flop deck no longer prints its own pass flag against 25 ps, and the lane no longer stops on the deserialiser deck's errors, which the deser_errors row judges. The checks that stay in bench code guard a run's own meaning, such as the same part in two runs or the outputs' order. The circuit pieces that several decks place are written once too: the bias, the 16 GHz clock source and its coupling, ck_term and clk_buf in `benches/clock_in.spice` (flip-flop, clock buffer, clock input, divider and demux benches), the tree's head in `benches/tree_head.spice` (flip-flop and clock buffer benches) and bias_gen's load in `benches/lane_bias_load.spice`. ngspice's standard output and standard error now go to separate files (NAME.log and NAME.err), because in CI on ec2765e a solver note on standard error cut a fingerprint line that the frontend deck echoes in two, at ss_cold sample 9, and the bench stopped with no fingerprint. The echo is buffered and the note is not, so any echoed line can be cut where the buffer happens to end. At tt every figure of every bench that was touched printed the same before and after, CPU times aside (a before-and-after table of 190 figures, working tree of the branch, extracted flip-flop and demux cells, the clock path still schematic).

## Drawn demux cells

The 8 GHz latch, the 0.5 mA latch, the clock follower and the tail bias are drawn by one KLayout script each (`layout/cml_latch_8g.py`, `layout/cml_latch.py`, `layout/clk_ef.py`, `layout/tail_bias.py`), from the kit's SG13_dev PCells with hand-placed wires, in the manner of the flip-flop. The five scripts share `layout/draw.py`, which holds the layer numbers and the primitives that every script had written out again (box, wire, via stack, cut array, pin); the flip-flop's GDS is the same shape for shape. `make divider-gds` writes the GDS, `make divider-layout` runs DRC, LVS and extraction and the divider bench at one corner, and `make divider-plot` draws `doc/plots/CELL_layout.png` from each GDS. Every bench of `signoff/tyrvik.toml`, `signoff/divider.toml`, `signoff/clk_ef.toml` and `signoff/ff_retime.toml` that holds them simulates their extraction.

| Cell | Size (um) | Area (um2) | Extracted wiring (fF) | Devices matched |
|---|---|---|---|---|
| cml_latch_8g | 22.4 x 25.4 | 569 | 42.8 | 9 |
| cml_latch | 24.0 x 17.8 | 427 | 23.7 | 9 |
| clk_ef | 23.4 x 29.4 | 688 | 39.0 | 6 |
| tail_bias | 22.3 x 24.1 | 538 | 30.5 | 7 |

The figures come from `signoff run signoff/divider.toml` in CI on a clean clone of 6edc537, where `signoff/clk_ef.toml` gave the same: no DRC violation in the kit's deck, LVS matched, extraction of capacitance only.

- cml_latch_8g. Q1 Q2 | Q3 Q4 on a 5 um pitch, the data pair on the left next to dp and dn and the regeneration pair on the right next to the outputs. Q2 and Q4 are turned over, so every qn terminal faces up and every qp terminal down, and the two outputs never cross. In the first drawing, with all four upright, qp and qn coupled 1.58 fF and the turned row brought that to 0.30 fF. The clock pair sits under the two pair centres, and the 80 um sink is four quarters of 20 um, two under each clock device, so nt is short. The regeneration loops are 6.7 and 6.9 um long.
- cml_latch. The same row order, upright, with the loads side by side above it and the sink between the clock devices. qp and qn are both 29.4 um long. The loop is 10.4 um on the qn side and 14.8 um on the qp side. A 9 um qp loop brought the collector tracks 1 um closer and raised both outputs by 0.15 fF, so the longer loop was kept.
- clk_ef. The two sides are mirrored about a horizontal centre line. Each side is one row, the Nx=6 pull-down on the left with its 6 um rppd beyond it, and the follower on the right next to the output pin. The pull-down's collector bar narrows with the current it carries.
- tail_bias. The PMOS mirror is four 20 um fingers turned along the cell, in the order M1 M2 M2 M1 so that the diode and the copy share one centroid, in one n-well reaching equally far beyond both outer fingers. The NMOS diode is drawn as the tree's sink unit is.

Extracted capacitance against the estimate it replaced (total on the net, coupling counted as to a quiet net):

| Cell, net | Estimate before (fF) | Extracted (fF) |
|---|---|---|
| cml_latch qp, qn | 4 of output wire each | 4.84, 4.74 (2.27 and 2.08 to ground, 1.01 between them) |
| cml_latch nd, nr, nt | none | 3.20, 3.36, 4.48 |
| cml_latch_8g qp, qn | none in the cell; 16 each on the four 0.5 mA latches it replaces | 5.21, 4.87 (0.30 between them) |
| cml_latch_8g nd, nr, nt | none | 3.56, 3.55, 11.30 |
| cml_latch_8g ckp, ckn, dp, dn | none | 1.42, 1.42, 1.06, 1.22 |
| clk_ef outp, outn | none | 5.90, 5.90 |
| clk_ef inp, inn, e1, e2 | none | 2.82, 2.82, 7.75, 7.75 |
| tail_bias vbt | none | 4.70 |

The wire loads between cells (the tree's clock wires and level-to-level wires in `spice/demux_tree.spice`) stay estimates, because the tree itself is not drawn.

Every wire and via that carries bias current is sized for its peak at ff_cold against the kit's technology LEF figures for average DC current density (1 mA/um on Metal1, 2 mA/um on Metal2 to Metal4, 0.4 mA for each Via1, Via2 or Via3 cut), as in the flip-flop: 2.4 mA for any one device of cml_latch_8g, 0.6 mA for cml_latch and tail_bias, and 3.5 mA a side for clk_ef. Two places are not covered. The kit's npn13G2 cell of Nx=1 has 8 Via1 on its emitter, 3.2 mA at the kit's figure, against the follower's 3.5 mA at ff_cold, and there is no room for another cut, so it is taken as the kit drew it, 9% over. The follower also carries about 8 mA while it charges the clock load, which the DC figures do not cover. The PCells' own metal is taken as drawn, as before.

Traps met while drawing:
- Magic counts sidewall coupling out to 8 um, so parallel output tracks a few um apart still couple about 1 fF. Spacing tracks, turning devices over and moving cuts off the strip's centre line (clk_ef's collector bar to the pull-down's emitter, 2.8 to 2.0 fF) brought each pair down.
- pSD.j and EXTB.c were met by keeping the NMOS gates 0.37 um and the rppd EXTBlock 0.41 um from the npn pSD. The turned fingers of tail_bias's PMOS left 0.14 um gaps in their own pSD (pSD.b), so one pSD box covers the stack. A turned npn13G2's Activ reaches 0.45 um further than an upright one's, so cml_latch_8g's clock row sits 6.5 um below the pair row, not 6.0 (Act.b). A 0.3 um base stub under a 0.4 um via pad left a 0.09 um notch against a turned device's base strip (M1.b), so the stubs are as wide as the pads.
- `pya.DTrans(R0, False, DVector)` has no matching form; the placement passes `DTrans(rotation, DVector)`.
- The match merges the sink's fingers and tail_bias's single-finger PMOS PCells into the schematic's devices. The rppd bodies come out as floating nets with 1e15 ohm to ground, as in the flip-flop.

## Drawn clock path, bias and converter

The clock termination, the clock buffer, the bias generator and the converter are drawn by one KLayout script each (`layout/ck_term.py`, `layout/clk_buf.py`, `layout/bias_gen.py`, `layout/cml2cmos.py`) on the primitives of `layout/draw.py`, which now also holds the layers above Metal4 (Via4 to TopMetal2, EXTBlock). The four scripts were written by helpers and read line by line before they were committed. `make clock-gds` writes the GDS and ck_term's own extraction, `make clock-layout` runs DRC, LVS and extraction of the three configurations and their benches at one corner, and `make clock-plot` draws the plots. With these four every cell of the flip-flop, divider, follower, clock buffer, bias and termination benches is drawn, so their rows are held on the extracted netlists, and every bench of `signoff/tyrvik.toml` that holds them simulates their extraction.

| Cell | Size (um) | Area (um2) | Extracted wiring (fF) | Devices matched |
|---|---|---|---|---|
| ck_term | 199.5 x 224.0 | 44688 | 417.9 (own extraction) | 9 |
| clk_buf | 96.4 x 56.2 | 5418 | 222.4 | 61 |
| bias_gen | 96.0 x 81.8 | 7853 | 497.4 | 31 |
| cml2cmos | 68.2 x 39.2 | 2673 | 122.1 | 37 |

The figures come from the private check runs of each script (`signoff run ... --only drc,lvs,pex`) and again from `signoff run signoff/ck_term.toml`, `signoff/clk_buf.toml` and `signoff/bias_gen.toml` with `--release` in CI on a clean clone of c4b5274: no DRC violation in the kit's deck, LVS matched, extraction of capacitance only.

- ck_term. Each side has an 80 um square bond pad (the kit's bondpad PCell, TopMetal2 over a TopMetal1 frame and nothing lower), its two clamps stacked beside it (the SG13_dev esd PCell, whose shapes equal the kit's cells in sg13g2_pr.gds), a vcc and a vss trunk, C5's two units mirrored about the centre line and the 50 ohm resistors under the pad routes. The padn side is the padp side mirrored. The clamps' Activ keeps the 11.2 um from the pad that Pad.d1R recommends. The ESD paths are sized from the kit's IO cells (a 61.6 um TopMetal1 tab from the pad, full via stacks over the clamps' pad combs, 25 um trunks of Metal3 and Metal4), not from a simulation of an ESD event.
- clk_buf. The inp side sits above a horizontal centre line and the inn side below it, mirrored, every collector facing the line. The stages run left to right on one pair row, their loads between the pair row and the line, and the tail and pull-down units on an outer row with their rppd under the supply straps. QR, the replica's reference unit, is the last unit of the upper row, drawn as every other unit. MP1 and MP2 sit side by side in one n-well under CVG, next to MR. CCP and CCN form a mirrored column at the right edge, so the two ckf paths are mirror images, and the ckd pair runs either side of the line, 38.8 um each.
- bias_gen. The 24 PMOS fingers stand in one n-well in the order M3 M4 M6 (14) M5 (6) M2 M1, so each mirror copy sits next to its diode. The PTAT core is a 3 x 3 array on a 6 um pitch with Q1 in the centre, its eight emitters joined on a Metal3 pinwheel of equal 12 um paths to R1. The long resistors are straight segments in series (R3 15, R5 7, R2 and R4 2), which the match merges. Each extra pair of heads adds about 78 ohm by the PCell's figure, 0.2 to 0.45% of those resistors.
- cml2cmos. Three input columns on a 6 um pitch, P, N and the replica R, P drawn as N mirrored and R as N moved one pitch, then the sg13_lv amplifier, the inverters and the error amplifier, with RRB, RRT and RET along the bottom under the MIM. Each clamp PMOS has its own n-well tied to its source. out runs 36 um of Metal3 to the right edge (4.6 fF), because the straight 65.9 um RRB sets the cell's width.

Extracted capacitance against the estimate it replaced (total on the net, coupling counted as to a quiet net):

| Cell, net | Estimate before (fF) | Extracted (fF) |
|---|---|---|
| clk_buf s1p, s1n | 4 each | 4.38, 4.38 |
| clk_buf s2p, s2n | 6 each | 7.53, 7.53 |
| clk_buf ckfp, ckfn | 10 each | 7.27, 7.80 (the ckd wires end under CCN) |
| clk_buf efp, efn, ckdp, ckdn, vg | none | 13.3, 13.3, 7.25, 7.36, 14.7 |
| ck_term padp, padn | 92 of pad and 5 of route each | 95.9 each in our own extraction, 114.9 each in Magic's |
| ck_term ctap | none | 20.1 (own), 27.5 (Magic) |
| bias_gen vbn, vbp, r, ng2 | none | 20.6, 82.6, 107.8, 150.3 (mostly to vcc along the 32 um PMOS fingers) |
| cml2cmos out, sp, sn, vctl | none | 4.59, 5.14, 5.01, 17.7 |

Current density. Every wire and via that carries bias current is sized for its peak at ff_cold against the kit's technology LEF figures, as in the cells drawn before: 2.7 mA for clk_buf's first stage, 3.5 mA a side for its second stage, 2.4 mA DC (4 mA peaks into the coupling capacitors) for the ckf followers and 15 mA for its straps; 1 mA for bias_gen's output follower; 0.26 to 0.39 mA for the converter's branches (from an operating point of the schematic at ff_cold with the inputs held apart); 3 mA for ck_term's termination. The PCells' own metal is taken as drawn.

### ck_term's own extraction

signoff's LVS (Magic and netgen) does not match the kit's ESD clamps, so ck_term is simulated from an extraction of our own, `layout/ck_term_extract.py` (`extracted = "build/layout/ck_term_extracted.spice"` in every configuration that lists ck_term). It runs the kit's KLayout LVS deck in extraction mode for the devices and their nets, reorders each clamp's terminals from the deck's C B E to the model's VDD PAD VSS, and adds each net's capacitance to vss from our own connectivity of the metal stack: area where no lower metal lies under it and every edge, with the area and fringe figures of the nominal section of the kit's Magic extraction rules (`ihp-sg13g2-extract.tech`). Coupling between nets is left out. signoff matches this netlist to the schematic (9 devices, 4 ports) and compares its capacitance with Magic's: 417.9 fF against 569.7 fF, 73%, above the half that signoff asks. The pad alone is 56.4 fF in our figures (29.7 fF of TopMetal1 frame, 26.7 fF of TopMetal2), and the rest of each pad net is the tab to the clamps and the 118 um route to R1. Magic gives each pad net 89 to 91 fF to vss, near our 95.9 fF, and 23 to 25 fF more to vcc and to the other pad, which our extraction does not count. The ck_input bench at the pad therefore reads that much low (below).

Traps met while drawing:
- The kit's LVS deck reads labels only on the text purpose (.25), so every port of ck_term is labelled there as well as on the pin purpose. ctap is named by plain text on Metal2, which neither extraction takes for a port.
- Pad.fR asks for 7 um of metal leaving a pad before it narrows, and Pad.d1R for 11.2 um from a pad to any Activ.
- Cut fields of more than three rows need 0.29 um between cuts, and two fields on different grids that overlap give V3.a and V3.b errors, so the trunks' cuts stop short of the straps'.
- The MIM PCell of SG13_dev is `cmim`; asking for `cap_cmim` returns nothing and no error.
- R3 and R5 segment lengths off the 5 nm grid gave about 500 off-grid errors, so the segments are 33.335 and 27.145 um.
- The deck derives nBuLay under any n-well wider than about 3 um, and an ntap1's own nBuLay 0.35 um from it failed NBL.b, so the error amplifier's tie ends level with the derived layer.
- In clk_buf, R11 and R12 stand 0.3 um apart, under the 0.31 um of pSD.b and EXTB.b, so one pSD and EXTBlock box joins them across the centre line. The 18 um MIM's TopMetal1 sits 0.18 um inside its MIM and the 16.3 um one overhangs by 0.04 um, so a TopMetal1 extension that starts at the MIM edge left a notch (TM1.b).
- The kit's PCell library failed to load once in a layout run (FileNotFoundError on one of its own files, which exists). The next run worked, and it has not happened again.

## The data front end drawn

rx_term is ck_term's circuit with ctap brought out to the preamplifier, so both are drawn by one function, `draw_termination` in `layout/termination.py`, which `layout/ck_term.py` and `layout/rx_term.py` call with their own cell name. ck_term's GDS from it equals the old one shape for shape on all 38 layers, with the same labels, and its own extraction is the same file byte for byte. In rx_term ctap leaves the centre-line stack on a 1.2 um Metal3 bar to the right edge, where the preamplifier takes it. The cell is 199.5 by 224.0 um. `layout/ck_term_extract.py` takes the cell as a third argument, and `make rx-gds` writes rx_term's GDS and its own extraction. The pad estimates (92 fF of pad and 5 fF of route a side) left `cells/rx_term.sch`, which now holds the nine devices, and every bench of `signoff/tyrvik.toml` that places rx_term simulates the extraction.

`signoff run signoff/rx_term.toml -j 2` on branch rx22: no DRC violation in the kit's deck, the extraction matched to the schematic with 9 devices and 5 ports, and 418.4 fF of wiring against 570.1 fF in Magic's extraction of the same GDS. Each pad net carries 95.93 fF against the 97 fF of estimates it replaced, and ctap 20.54 fF. The configuration still ends SIGNOFF FAIL, since its row is met only on the schematic preamplifier and la_stage, and it is not part of `make test` yet.

Our extraction counts capacitance to vss only, as ck_term's does, so it leaves out each pad's 19 to 21 fF to vcc and the 4.35 fF between the pads that Magic finds, and data_input_capacitance and ck_term's clock-pad row read low by that much. With Magic's capacitances between the labelled nets put in place of ours in a hand-edited copy of the extracted netlist, the input bench gave c_side_ff 222.04 fF at tt and 229.91 fF at ss_hot against the 250 fF limit, and rl_8g_db -11.45 and -10.92 dB against -8. Until the script counts coupling to the other nets it stays listed in `signoff/pending` (termination_extraction_coupling).

The input bench now biases the preamplifier from bias_gen, where an ideal 0.5 mA into a replica stood, and loads it with la_stage1 with la_stage2 behind it, where 30 fF a side stood. la_stage3's input behind la_stage2 (30 fF a side) and the stage-to-stage wires (10 fF) are still estimates, written as such in the deck, and la_stage1's emitters are left to its own tails because the DAC is not in this bench. On every schematic cell the new bench gave the old figures to every printed digit, since the preamplifier's input pair is biased from ctap and its cascode keeps la_stage1 off the pad. On the extracted rx_term c_side_ff fell by the 1.07 fF that the pad nets lost (198.91 fF at tt, `signoff sim signoff/tyrvik.toml input --corner tt`). The preamp block bench, a plain deck until now, stepped dynamic gmin at every corner from ngspice's own start (on the clean clone of b47fe1e) and now starts from the seeded operating point, with the same figures at tt.

The extracted rx_term lists its resistors in another order than the schematic, and the kit draws a mismatch factor per resistor too, so each seed of the front end is another part than before, as when bias_gen was drawn. At tt sample 1 the raw offset went from -6.266 to -6.148 mV and sample 2 from 4.319 to 4.323 mV (`signoff sim signoff/tyrvik.toml frontend --corner tt --samples 2`).

The preamplifier and la_stage are drawn on branch front22 and not yet placed in the lane. That branch is kept in main's history by a merge that leaves main's tree as it was, so its files come from commit fd0fbc7 (`git checkout fd0fbc7 -- PATH`) when the lane takes them, and the offset DAC and G2 below are on it too. The preamplifier's and la_stage's drawings are `layout/preamp.py` and `layout/la_stage.py` there, with `signoff/preamp.toml`, `signoff/la_stage.toml` and the `front_ac` bench. Their wire estimates left their schematics, which signoff's LVS matches without ideal capacitors, so the lane takes them only together with their extraction. The planted fault preamp_mute_gate_label patches the preamplifier's schematic, which an extracted preamplifier in the lane would not see, so it has to be drawn into the layout's wiring as well before the lane can take the drawn cell. With the drawn preamplifier the input bench read 223.8 fF a side at tt, against 200.0 fF, mostly input wiring and the coupling of inp and inn (16.7 fF in the first drawing, 6.2 fF with the tracks spaced apart). preamp_bw_ghz on the extracted preamplifier, `signoff run signoff/preamp.toml` on branch pre22, was 54.6, 40.1, 45.1 and 71.9 GHz at tt, ss_hot, ss_cold and ff_cold (at least 20). la_bw_ghz on the extracted la_stage, `signoff sim signoff/la_stage.toml front_ac` on branch la22, was 27.65, 20.38, 24.03 and 36.07 GHz (at least 15), against 31.54, 22.99, 27.68 and 41.27 on the schematic with estimates. Its first drawing gave 22.64 GHz at tt, since the collector nets cn and cp carried 16.6 and 15.1 fF against 5 fF estimated and coupled 6.2 fF. With the collector tracks 3.3 um apart, inn on its own track and the outputs on Metal4 they carry 12.9 and 11.6 fF. The front_ac bench holds the flip-flop's clock at ckf's tt levels with ckn high, at every corner, and code 32, which is the nominal part's zero (la1_dc_mv about 1e-6 mV). la_stage's load R1 carries 5.33 mA when la_stage1 is driven fully at ff_cold (400 mV at the pad), 1.33 mA/um against rppd's 1.2 mA/um. A load 4.5 um wide and 1.59 um long keeps the resistance within the current limit, and that schematic change is not made yet.

The offset DAC's drivers are sized for their switches on branch front22 (Q5 of the review). Each bit's switches grow from one 1.5/0.13 um device to 32, while both inverters of every bit were the same 0.3/0.15 um devices on vbn, so at tt bit 5's switch gate rose over about 2 ns after a 31 to 32 step where bit 0's fell in 0.3 ns, and la1 read -49.6 mV half a nanosecond after the step against a final -1.6 mV. Bit k's two inverters are now 2^k times bit 0's. The new `dac_step` bench places `front_end` muted, drives the code from PWL sources through the kit's `sg13g2_buf_1` on vdd_lv, walks 15, 16, 15, 31, 32, 31 in 5 ns windows and prints the worst time until la1's differential output stays within half a step of its final value. `signoff sim signoff/offset_dac.toml dac_step` on that branch gave 2.773, 4.214, 3.601 and 2.047 ns at tt, ss_hot, ss_cold and ff_cold with the old drivers and 0.542, 0.743, 0.665 and 0.433 ns with the new ones (at most 2), and 0.530, 0.743, 0.692 and 0.426 ns on the drawn DAC's extraction. The frontend bench printed the same digits with either driver at tt on two samples, since the drivers carry no DC current into the path. With the larger drivers the bench's supply ramp at tt stepped gmin, because the bit inverters sit on vbn and float at low rail, and the bench now takes the frontend bench's ramp aid; the lane's own ramps have not been run with these drivers, so they stay off main until the lane is run on them. The carry still passes up to 28 to 47 steps at la1 for about 0.3 ns, inside the settle time, probably because each bit's tn gate moves one inverter delay before its tp gate, which no run has checked yet. The DAC is drawn as one array of 64 units in four rows of sixteen inside the bay that la_stage1 leaves between its tail halves, with poly-only dummies at the ends so that no new device moves the kit's mismatch draws (DRC clean, LVS matched, 627.7 fF of wiring, tp and tn 24.8 and 26.9 fF).

G2 of the review is mended on branch front22 and not yet on main. All 74 sink units of the demux tree share one gate voltage, vbt, so a wider first-level sink alone would carry more current. Every sink unit and the tail_bias diode it copies are therefore widened together, from 20/0.5 um to 30/0.5 um per 0.5 mA unit (cml_latch, cml_latch_8g, tail_bias, schematic and layout), which lowers vdss at the same current. At the crossing of ss MOS, wcs HBT, bcs rppd and MIM, 0 C and 2.375 V, now `ss_rc_fast_cold` in `corners/crossed.toml`, the divider bench's least sink margin went from 14 to 35 mV, and 61 to 105 mV once the tree runs. At the locked corners it went from 199, 126, 58 and 302 mV to 215, 149, 75 and 314 mV, and the 8 GHz edge from 11.6, 13.4, 12.7 and 10.0 ps to 12.4, 14.2, 13.5 and 10.9 ps against 15.6, since the wider drains load the clocks. Units of 40/0.5 um gave 47 mV at the crossing but a 14.7 ps edge at ss_hot, too close to its row. The followers' pull-downs sit about 15 mV further into forward base-collector bias (follower_sink_headroom), and the tree draws about 2% more. The lane at tt on that tree met every row (18.021 pJ/bit against 17.931, 0 errors in 144 PRBS7 and 93 PRBS31 bits). The demux bench at the crossing then stepped dynamic gmin once in its seed ramp, at vcc 1.38 to 1.40 V where every sink is still off, where the old tree ran by Newton; its cause is not found.

## Planted faults

Each fault is a patch in `tests/cases/` that signoff applies to a copy of the project, rebuilds what it touches, and reruns the one row named in the fault at every corner of that row. We aimed each at a short bench, because the lane bench takes half an hour a corner.

| Fault | Slip | Row that must fail | Bench | Figure with the fault at tt |
|---|---|---|---|---|
| offset_dac_reference_length | the DAC's reference resistor R1 drawn at 99 um instead of 9.9 um | cal_time | model | 120 us (not done), against 20 us |
| preamp_mute_gate_label | the mute switch's gate labelled with the level shifter's node, skipping the gate driver | return_loss_4g | input | -2.78 dB, against -17 dB |
| offset_loop_wrong_sign | the offset loop steps the code up on more ones | logic_failures | logic | 89 failures in 270 checks |

The figures are from `signoff sim signoff/tyrvik.toml BENCH --corner tt` on a patched clone (the logic bench has no corner). In CI on ff87e58 the faults check caught each at the same figures, the DAC fault at tt, ss_cold and ff_cold but not at ss_hot (20.48 us there), where the DAC's wider reach still covers 25 mV. In CI on b8087a6 the DAC and mute faults gave the same figures, and the loop fault failed 131 of the logic bench's 368 checks, which now include the word-boundary cases.

- The model bench first trimmed at 90% of the DAC's own reach each way, measured at the same corner. A DAC with too small a step then only moves the trim cases with it, and every model row still passed with the resistor fault in. The in-range trims now sit at the specified reach of 25 mV each way, which is what the calibration-time row is about. A trim there that ends on a stuck code is counted as not done within the trim harness's run of 120 us, so the row fails instead of the bench stopping. At tt the calibration time moved from 20.96 to 20 us with this change.
- The resistor fault reduces the DAC step from 1.20 to 0.73 mV a code at tt in the model bench's DC run, far less than the tenfold resistor would suggest, because R1 sets only the flat half of the DAC's reference. An operating point of offset_dac alone at tt gives 97 uA through R1 and 211 uA into the unit mirror, the rest from bias_gen's vbp through M112. With R1 at 99 um these fall to 11.5 and 126 uA. The trim range falls to about 23 mV each way, under the 25 mV the model now trims, and both ends stick.

## Power bench

- The power bench was first a plain deck with an operating point. With the kit's self-heating HBT model, Newton ran the thermal nodes to NaN from a cold start, from a nodeset, with ngspice's transient operating point and with ramped supplies. `benches/power.py` now runs the deck as the lane bench runs its lane: it solves the blocks without self-heating, holds every node there while the deck's own operating point solves the thermal nodes, and reads the supply branches over the last half of 1 ns of transient. At ss_hot the solve without self-heating alone took 14 minutes.
- The data input sits behind the channel's 100 nF coupling capacitors, so the bench driver cannot set its level at DC. The data path rests at its own offset, and the converters' figure includes whatever CMOS current that leaves.

## Operating points without stepping

In CI on f3c7745 the divider bench at ss_hot needed dynamic gmin stepping for its operating point without self-heating at 100 C (648 s of analysis against 14 to 17 s at the other corners), and its transient's own operating point met "The temperature limiting function received NaN" and stepped again. The clock buffer and flip-flop benches at ss_hot and the frontend's measuring deck at ff_cold did the same, and the divider's cold start at tt fell through gmin and source stepping into 910 s.

The cause is the first Newton iteration of every operating point. There ngspice sets each VBIC device's junctions to the model's critical voltage whatever the nodes or nodesets say, and an npn13G2 of any size then carries about 18 mA. With self-heating that first step heats each device by some 100 K, and from an ambient of 63 C up the kit's model returns NaN. A single follower (1.8 V base, 1 mA sink, hbt_wcs) converges by Newton up to 62 C and meets NaN at 63 C and above, even from its own solution as a nodeset. Without self-heating the same start failed the first step of every supply ramp (vcc at 0 V, the other sources at full value) and any operating point at 90 C and above. We checked the three suspects of the review. Holding every node pins each VBE while the thermal nodes rise (below), but once the junction start was mended it no longer stopped Newton. Giving the thermal nodes their heated values in the held start still stepped. A second branch was found at tt, where the flip-flop bench's 0 C ramp fell through to ngspice's transient operating point and left the flip-flop latched (qp 2.491 V, qn 2.275 V) while the other corners left it balanced, as its bench asks.

The fix is in `benches/spice_run.py`. `hbt_devices` names the VBIC device inside every npn13G2 that a deck places, and `junctions_off` sets `off` on each (`alter @q.x....qnpn13g2[off]=1`), so that the first iteration starts from zero junction voltages. That changes only the start of Newton, and every run reaches the same solution as before. The held run carries the block in `initial.spice` and sets it again after every `reset`, which undoes it (the flip-flop bench resets twelve times and had stepped twelve times at ss_hot). The cold start is now one run: a hundred DC steps of vcc at the corner's own temperature under KLU, which gave Sparse's solution to the last printed digit in a sixth to two thirds of the time. The 0 C ramp and the separate operating point at the corner's temperature are gone. lane_core's two muted points are each reached by a ramp of their own, because from the unmuted point as a nodeset Newton stepped. Every run now appends how its operating point ended to its log and says it on standard error, and every bench prints stepped_runs and bench_cpu_s last.

| Bench | Corner | Before: ramp / point / run | Start CPU s | Run CPU s | After: ramp / run | Start CPU s | Run CPU s |
|---|---|---|---|---|---|---|---|
| divider | tt | dgmin 2, tgmin, src, optran / N / N | 222.6 | 186.9 | N / N | 5.6 | 124.4 |
| divider | ss_hot | dgmin / dgmin / dgmin | 201.0 | 351.5 | N / N | 4.7 | 135.8 |
| divider | ss_cold | dgmin / N / N | 49.5 | 215.8 | N / N | 8.4 | 164.6 |
| divider | ff_cold | dgmin / N / N | 52.2 | 221.3 | N / N | 5.3 | 154.5 |
| clk_buf | tt | dgmin 3, tgmin, src, optran / N / N | 24.0 | 29.2 | N / N | 1.2 | 18.9 |
| clk_buf | ss_hot | dgmin / dgmin / dgmin | 14.2 | 32.7 | N / N | 1.4 | 16.2 |
| clk_buf | ss_cold | dgmin / N / N | 5.9 | 33.5 | N / N | 1.8 | 15.4 |
| clk_buf | ff_cold | N / N / N | 3.2 | 24.8 | N / N | 1.1 | 19.1 |
| ff_retime | tt | dgmin 7, tgmin, src, optran / N / N | 38.0 | 185.1 | N / N | 1.0 | 121.4 |
| ff_retime | ss_hot | N / dgmin / dgmin 12 | 11.2 | 339.3 | N / N | 1.8 | 117.7 |
| ff_retime | ss_cold | N / N / N | 4.2 | 197.8 | N / N | 2.0 | 124.8 |
| ff_retime | ff_cold | N / N / N | 3.5 | 181.7 | N / N | 1.1 | 144.7 |

N is Newton, dgmin and tgmin dynamic and true gmin stepping, src source stepping and optran the transient operating point. The figures are `signoff sim signoff/CONFIG.toml BENCH --corner C` on f3c7745 and on the branch of this change, before the transient solver changed, CPU seconds by the kernel's count on a loaded machine. The twelve starts cost 629.5 CPU s before and 35.4 after. Every printed figure stayed the same to its last digit except the divider's sink_drain_min_v at tt (0.450 to 0.449 V), two clock-buffer figures by 1 uV at three corners, and the flip-flop bench at tt, where the start is now balanced as at the other corners: decide_ps 8.4972 to 9.4459, clk_q_ps 7.7277 to 7.8744 and aperture_ps 2.0509 to 0.8524, with the 25 ps row met either way.

In the first CI try after the levels gained their supply branches (Power bench on the lane's levels) the divider bench stopped at every corner with "KLU mode cannot create a new element" and then "doAnalyses: out of memory" ahead of its transient. The cause was the held start's `.ic` on nodes that voltage sources alone hold, such as the bench's vcc_back behind its own sense source and the level's vsup branches: such a node has no conductance of its own in the matrix, and KLU cannot add the element that an `.ic` needs there, where Sparse can. `spice_run.sourced_nodes` finds the nodes that sources alone tie to ground, through every subcircuit, and the held start leaves them out, since their voltage is the sources' in any case. The divider bench at tt then gave the same figures as before (11.6 and 30.0 ps).

Two attempts were dropped. 25 ramp steps instead of 100 stepped gmin in the divider and clock buffer at three corners, and an operating point at full supply with `off` ran to NaN. A held start with self-heating (the heated circuit ramped and every node, thermal ones too, held) ran by Newton for the divider and clock buffer and starts at thermal equilibrium, but its ramp stalled on the flip-flop bench's balanced latch at tt and ss_cold, so it was not taken. It showed that the held start still runs hot: at ss_hot the divider's 8 GHz followers sit 7.7 K above the heated circuit's own operating point, and the clock buffer's ckf common mode reads about 8 mV high in its 1 to 1.5 ns window (0.5 mV at 11.5 to 12 ns, since the error decays with the 5 ns thermal time constant). That is a matter of the start's accuracy and stays as it was.

In CI on a clean clone of e78f286 these still stepped: the lane bench's scan, block runs and block sweeps and its back end's supply ramp near vcc = 1.85 V (19 runs a corner, 20 at tt with the deser deck), the model bench's four block decks, the frontend bench's decks inside their sweeps, the divider bench's supply ramp at ss_cold, and the plain decks bias, ck_input, deser and input. The next sections mend them, all but the deserialiser deck's seed ramp.

### The back end's ramp and the block decks' nodesets

The back end's ramp held lane_core's five outputs at their full-supply values with plain sources while vcc rose from 0 V, so the tree's inputs sat up to 2.5 V above a supply of a few hundred millivolts, a state the lane never passes through, and on that path the ramp's solution turned near 1.85 V. They are now held by sources that follow vcc (`spice_run.supply_following`, `ehold_NODE NODE 0 vcc 0 K` with K the output over the supply). The ramp runs by Newton at every corner, 2.8 CPU s at tt against 12.9 with dynamic gmin, true gmin and source stepping, and its solution moved by 94 uV at most.

The power bench took the same back end with lane_core's outputs held at their full values, and its ramp stepped gmin at tt, ss_hot and ss_cold (make power on the clean clones of bfb8f7e and ef7f508). With those outputs following vcc the ramp failed at ff_cold (singular matrix in the tree's tail_bias at vcc = 2.18 V, on the clean clone of e88395c). The cause is the nominal part's balanced flip-flop. lane_core at code 32 with its clock at zero leaves the flip-flop balanced at ff_cold, with q_p and q_n both at 2.49838 V (80 to 100 mV apart at tt and ss_cold, 1.8 mV at ss_hot). With an equal input every data latch of the nominal tree stays at its balanced point as vcc rises, until the latches' gain passes one and that point turns unstable: in that deck the second level's output difference grew from 5e-14 V at 2.05 V to 1.2e-10 V at 2.15 V, all roundoff, and the matrix went singular at 2.18 V. The dividers are not the cause, since splitting ckd by 15 mV did not help.

The back end's ramp now holds q_p and q_n at least 15 mV apart about their middle, in the sign of their own difference (`lane.decided`, `lane.DATA_SPLIT`), as a part in use has them, and the lane and the power bench take the same back-end start with the outputs following vcc. By hand on CI's ff_cold deck a 1 mV split ran by Newton and 0.1 mV still stepped. The lane's q differ by 0.24 V at every corner, so its deck is unchanged: at tt it gave the same eight rows, bits and crossings (0.000 ps) as CI on ef7f508 (`signoff sim signoff/tyrvik.toml lane --corner tt`, branch power2). `signoff sim signoff/tyrvik.toml power` at the four corners on that branch then ran every operating point by Newton, the back end's ramp in 2.8 to 4.6 CPU s against 14.4 to 22.9 with stepping, and gave 289.853, 244.585, 234.241 and 350.680 mW at tt, ss_hot, ss_cold and ff_cold against 289.853, 244.585, 234.243 and 350.664. At ff_cold the old start had every data latch of the tree balanced and the new one has it decided, and the demux tree's branch moved from 177.127 to 177.145 mW; the bench reads 2 to 3 ns, long after PRBS7 has passed through the tree.

The model's ac, noise and demux block decks start from `spice_run.seeded`: a `.nodeset` of every node, thermal nodes included, from a supply ramp of the same circuit without self-heating, with 1 Gohm from every node to ground in that ramp alone (nodes that touch only devices still off had no path at vcc = 0.15 V), and from 63 C up the junction block. Newton from a nodeset stops within reltol of the point where gmin stepping had landed much closer, and at the default tolerance ten figures of the model bench moved in their sixth digit, so these decks finish their operating points to reltol 1e-5, which only their operating points use. The demux deck's ramp brings its clock and data up with vcc too, since held at full value they stepped gmin at ss_hot. At tt the three runs went from 5.0 CPU s, each stepped, to 4.7 with their ramps. The model bench at tt printed every figure as before, and at ss_hot la1_pole1_ghz went from 419.31 to 419.311 (its two poles lie at 419 and 423 GHz, beyond the 200 GHz sweep, so the fit is ill-conditioned) and converter_delay_ps from 236.707 to 236.708 (1 fs of the converter's transient start). The lane at tt (`signoff sim signoff/tyrvik.toml lane --corner tt`) gave the same 144, 120 and 160 sampled bits, crossings within 0.001 ps and every figure to its printed digit.

### Ramps under KLU at pivrel 0.1

The divider bench's supply ramp at ss_cold stepped gmin once, at its 70th step (vcc from 1.64 to 1.66 V), in divider.toml and clk_ef.toml. Across that step the converters' bias node ob rises from 0.42 to 0.64 V and their CMOS outputs fall from 1.14 V to about 0, a steep but single-valued turn. KLU keeps the pivots of its first factorisation, made at vcc = 0, and at its default pivrel of 1e-3 Newton failed that step where Sparse took it. `spice_run.RAMP_SOLVER` is now `.option klu pivrel=0.1`, as the transients have it. On CI's seed deck of e78f286 the ramp then ran by Newton in 5.2 CPU s against 5.3 with the stepping, with the same solution to the written digit on all 2022 nodes. The 47 other ramp decks of that CI, rerun the same way, kept their methods and their solutions within 0.1 mV, except the flip-flop bench's seed at ss_cold. There the first demux level's latch l1a, the flip-flop's load with its clock at zero in the ramp, came up in its other state (l1ap and l1an 2.179 and 2.305 V swapped), and the flip-flop bench at ss_cold still printed every figure as CI did, since that latch is clocked several times before the sampling edge.

The model bench's flip-flop characterisation factors with KLU at pivrel 0.1 too (`spice_run.FACTOR_SOLVER`) and keeps Gear and its 0.5 ps step. By hand on CI's decks of e78f286 its eight figures came out the same to the printed digit at every corner, in 83.8, 85.5, 83.9 and 88.0 CPU s against 95.3, 95.5, 92.2 and 98.4 at tt, ss_hot, ss_cold and ff_cold.

### Plain decks

A plain deck cannot name the extracted cells' devices for the junction block, so bias, ck_input, deser and input are now run by short scripts of the same names (`benches/bias.py` and so on) that give each deck its start, and the configurations name them with `command =` and the cells of each bench. input and ck_input start from `spice_run.seeded`. The deser deck and the lane's copy of it start from a held start (`spice_run.held_deck`), whose ramp brings the converters' supplies up with vcc. The bias deck's reference `op` starts from `seeded`'s nodeset, which takes the place of the deck's own nodeset on vbn and vbp and lands on the same running state. Before the DC sweep and the start-up transient the script takes those nodesets to zero (a parameter and `reset`), sets every HBT `off` and factors the sweep with KLU at pivrel 0.1, since at vcc = 0 V every node at zero is the only solution, so the start-up from zero supply is no easier than before.

Every operating point of these decks is now Newton at the four corners (`signoff sim signoff/CONFIG.toml BENCH --corner C`). input printed every figure as before. bias did too but vbn_dc_error_pct, which is the gap of about 2 uV between two Newton solutions and moved by 1 to 2 nV. deser kept its errors, bits and latency and moved its delays and setup and hold by 0.15 ps at most, against the 0.8 ps its step allows, because the held start releases the converters from their operating point without self-heating. ck_input's capacitances moved by one or two steps of 0.1518 fF at three corners. Its test voltage reaches each pad through a 1 F capacitor, so the pad current is the difference of two nearly equal node voltages times 1e11 S, and one unit in the last place is one step of that lattice. With 1 mF instead, by hand, the old and new starts agree to 1.5e-4 fF at every corner, about 0.26 fF above what the deck prints, against a 250 fF limit, so the deck was left as it is.

The deser seed ramp stepped dynamic gmin once at every corner, in its first point. There vcc is at 0 V, the converters' supplies follow it and their outputs d and ck2g sit at 0 V, while deser8 and div8 have their full vdd_lv with every node at zero. The cause is the logic alone. Without deser8 and div8 that point solved by Newton, with either of them left in it stepped, and div8 alone at full supply with its clock at 0 V stepped in a plain `op`, as did an `op` of the whole seed circuit at vcc = 0 with itl1 at 1000. With the clock at rest each of the 20 flip-flops has one latch that holds, with two stable states and nothing to choose between them. Bringing deser8's and div8's supplies up with vcc stepped further up the ramp at three corners, and at tt left div8 in the other state and lost a word (152 bits, latency 8 against 160 and 3). Nodesets of 0 V on each latch's stored node alone, and 1 uS or 100 uS from each stored node to ground in the first point, stepped as well. A nodeset of every node of the two cells taken from CI's own stepped seed ran the ramp by Newton, so a consistent state for every node is what Newton needs.

The seed's first point now starts from a nodeset of every node of deser8 and div8 in a logic state derived from the netlist at switch level (`spice_run.logic_nodesets`, through `held_deck(..., logic=deser.LOGIC)`). Each latch's clocked keeper is found in the netlist (160 devices, four in each of the 40 latches) and left out while the cells settle with their inputs at 0 V, as at vcc = 0, so every latch that holds starts with its stored node low and every transparent one follows its input. For div8 that is q0, q2 and q3 high, q1 low, wclk high and ld low, the state in which gmin stepping had left it at every corner, so the word clock keeps its phase. The 233 nodesets go into the seed deck alone. A nodeset acts only while Newton starts a sweep's first point, so the rest of the ramp, the held start and the run see the circuit alone, and the run's deck is the same as before.

`signoff sim signoff/tyrvik.toml deser --corner C` on branch seed4 then ran the seed, the run and every other operating point by Newton at the four corners, the seed in 2.1 to 2.3 CPU s against 3.7 to 5.1 with the stepping in CI on ef7f508. Every printed figure but the CPU times stayed as in that CI, 0 errors in 160 bits with latency 3 (152 bits and latency 10 at ff_cold), except deser8_mw at ss_cold, 0.276 to 0.275 mW (0.275500 to 0.275497 unrounded). The seed's end point is CI's within 13 nV on every node outside deser8, and on deser8 too at tt and ff_cold. At ss_hot and ss_cold gmin stepping had left 76 and 55 of deser8's nodes in other states, two latches near mid-rail, and the register now starts there in the same state as at the other corners. Its first words are read before 8 ns, where the post script does not look, and from 8 ns the outputs agree with CI's within 1.2 mV. The lane at tt on that branch started its copy of the deser run by Newton too (stepped_runs 1 to 0), with every other figure the same to its last digit.

### Converter bench

The cml2cmos bench (`benches/cml2cmos.spice`) ran as a plain deck, and on a clean clone of b47fe1e (`signoff sim signoff/tyrvik.toml cml2cmos --corner tt,ss_hot,ss_cold,ff_cold -j 2`) it stepped dynamic gmin twice at tt, ss_cold and ff_cold and three times at ss_hot. Both transients stepped at every corner. The rail-up transient's operating point has div8 at full supply with every node at zero, and the rail-down one started from ngspice's junction start, where the self-heating HBT model gave NaN ("The temperature limiting function received NaN"). The DC sweep ran after both transients in the same run, and it stepped in its first point at ss_hot.

`benches/cml2cmos.py` now runs each of the deck's three analyses in a run of its own, and the configuration names it with `command =` and the cells bias_gen, tail_bias, cml_latch, cml2cmos and div8 (also in `corners/crossed.toml`). The script splits the deck's control block at its analyses (`cml2cmos.controls`), and each run gets the block's head, one analysis with its measurements, and the loop over device terminals. The deck therefore lists each analysis's figure beside it (`set figures = ( $figures ... )`), and the loop runs over the analyses done, so the deck still runs whole by hand. Each run starts from `spice_run.seeded`'s nodeset of every node, taken from a supply ramp without self-heating. The ramp brings vccc up with vcc and holds vdd at its value in that analysis (1.2 V in the rail-up run, 0 V in the two others). The transients keep the deck's own solver setting (Sparse, trapezoidal rule, default tolerances), so that the figures compare with the old deck's.

The DC sweep's first point then solved by Newton at every corner. At ss_cold its second to fourth points still stepped gmin under Sparse, since a sweep predicts those points from zeroed state (DC sweeps from zeroed state). A sweep of three points stepped and one point alone did not. Setting every HBT `off` made it worse (true gmin stepping after dynamic gmin failed). Factored with KLU at pivrel 0.1 (`spice_run.FACTOR_SOLVER`), as the bias bench's sweep is, the sweep ran by Newton with the same figure to the printed digit.

We also tried the held start (`spice_run.held_deck`) for the two transients. With vdd brought up with vcc, and with vdd at full supply and div8 started from `logic_nodesets`, the runs went by Newton at every corner. However, the release from the hold without self-heating moved the rail-up figures. At ss_hot cm_p went from 0.81737 to 0.81756 V and duty_pct from 48.272 to 48.323%. Its thermal nodes, solved with every electrical node held at the unheated point, started up to 1 K warmer than in the old deck's operating point and were still settling through the 5 to 9 ns window. The seeded start lets Newton find the heated operating point itself, and gives the old deck's figures.

`signoff sim signoff/tyrvik.toml cml2cmos --corner tt,ss_hot,ss_cold,ff_cold -j 1` on branch conv ran every run by Newton, the seeds too (six runs a corner), with stepped_runs 0 and bench_cpu_s 32.0 to 32.9 s. Every printed figure stayed as in the CI run on b47fe1e except these:

| Figure | Corner | Before (b47fe1e) | After (conv) |
|---|---|---|---|
| duty_pct | tt | 50.107 | 50.111 |
| duty_pct | ss_hot | 48.272 | 48.274 |
| duty_pct | ss_cold | 47.581 | 47.582 |
| duty_pct | ff_cold | 51.34 | 51.339 |
| fall_a | ss_hot | 5.0397e-09 | 5.0396e-09 |
| lv_pair_max_v_vdd_ramp | tt | 1.2 | 1.2044 |
| lv_pair_max_v_vdd_ramp | ss_hot | 1.14 | 1.2133 |
| lv_pair_max_v_vdd_ramp | ss_cold | 1.14 | 1.2086 |

The duty cycle moved by 0.004 points at most, which is 0.02 ps of the 500 ps period. div8 now starts in a state other than the one that gmin stepping had left: every stage the other way at tt and ff_cold, and q2 at ss_hot and ss_cold. A divider's state at power-up is arbitrary, and the bench does not read it.

lv_pair_max_v_vdd_ramp moved because the old sweep ran after the transients. Run alone by hand from ngspice's own start (the CI deck with both transients taken out, stepping gmin once or twice), the same sweep gives 1.20438, 1.21329, 1.20855 and 1.26 V, the new figures. Its largest pair is now sn to vss of the converter's input follower, at the clamp device XMCN, where the old sweep had found vdd to vss. In the old sweep sp and sn stayed below 0.92 V at tt, against 1.087 and 1.204 V in the sweep alone. 1.2133 V at ss_hot is still within the kit's 1.32 V for a terminal pair.

`signoff sim corners/crossed.toml cml2cmos --corner ss_cold_hv,ff_hot_lv,ff_hot_hv,ff_rc_slow,ss_rc_fast,sf_hot_lv,fs_hot_lv -j 1` on branch conv also ran every run by Newton, with stepped_runs 0 at all seven crossed corners. The old deck was not run at those corners, so there are no figures to compare with there. lv_pair_max_v_vdd_ramp reached 1.3009 V at ss_cold_hv (sn to vss, with vdd_lv at 1.26 V), which is 19 mV inside the 1.32 V limit.

### Forced divider starts

The demux_start bench, which CI does not run, forces each of the dividers' eight start states with `.ic` on their outputs. On a clean clone of b47fe1e (`signoff sim signoff/tyrvik.toml demux_start --corner tt,ss_hot,ss_cold,ff_cold -j 2`) its runs at tt and ss_cold ran by Newton, and at ss_hot the first two forced runs met "The temperature limiting function received NaN", dynamic gmin failed and true gmin stepping ended them, at about 1500 CPU s a run against 223 to 304 by Newton, so the run was stopped there. The cause is the power bench's (Power bench on the lane's levels): the forced dividers drive their clocks to full swing in the run's own operating point while the latches on those clocks stay held at a balanced clock's tail and emitter voltages. On branch dstart (commit eda6406, kept in main's history) each state gets a seed of its own, a supply ramp without self-heating with the dividers' outputs held at the state's levels by sources that follow vcc, and every run's operating point at ss_hot then solved by Newton with all eight states in order and 0 errors. The seeds of states 100 to 111, where xdiv8's master is held in a state that it opposes with its clock at zero, still stepped dynamic gmin in their ramps, so the change is not on main and the bench stays listed in `signoff/pending` (demux_start_stepping).

## DC sweeps from zeroed state

Every DC sweep of the frontend bench stepped gmin at its start, and at the cold corners at its second and third points as well (29 steppings in the measuring deck at ff_cold), and each stepping cost about as much as 40 points of the sweep. Two things in ngspice cause it. An analysis command (`dc`, `op`) sets the circuit up again and so zeroes its state vectors, and the first point of every sweep, and of every inner sweep of a nested one, is a junction start. From its second point a sweep runs in predictor mode and rotates the state vectors before each point, so that up to point maxord+1 its newest state is one of those zeroed vectors. The count of failing points followed maxord exactly (2 with maxord=1, 3 by default, 5 with Gear at maxord=4, 7 with maxord=6), it came with no change in the circuit at all (a dummy source swept into 1 kohm), with self-heating off, and with a Gummel-Poon BJT as with the kit's VBIC once the junction carried tens of milliamperes, and neither itl2, nodesets, the step's size, bypass nor KLU changed it. At tt the front end's Newton found its way back within 50 iterations, and at the cold corners it did not. Near 0 V a zeroed state is the solution, which is why the supply ramps of the held starts run by Newton.

Each deck of the frontend bench is now a set of DC analyses of one source, `vpath`, one analysis per code, along a path of points that B-sources follow (`frontend.SweepPath`, `spice_run.path_source`). Each analysis first brings the rail up from 0 V, in 50 points at first and in 100 now (below), with the supply, the code's logic levels and the host source scaled by it and every HBT `off`, and then runs the sweeps at that code, moving the source by at most 10 mV between measured points at first and 4 mV now, each sweep in its old direction (a sweep run downwards moved reach_code0_mv by 1 uV at ff_cold, through the thermal nodes). The code does not change inside an analysis, because a code step failed Newton at ff_cold. The fingerprint is the raw sweep's row at no input. The ramps at ss_cold on the nominal part lost their solution at 16% of the rail, where vbn is still 50 nV and the nodes of the offset DAC and of bias_gen sit between devices that are all off. Each of those 34 nodes gets 1 nS to ground while the rail comes up, falling with the rail and exactly zero from 80% of it on (`frontend.FLOATING`), so every measured point at full rail sees the circuit alone. `.option rshunt=1e9` had mended the ramp too, but it stays on at the measured points and moved reach_code0_mv from 37.5447 to 37.6137 mV at tt.

`signoff sim signoff/tyrvik.toml frontend --corner C --samples 2` on 1b8aedc and on the branch of this change, at the four corners, each on the nominal part and samples 1 and 2: every deck now runs by Newton, stepped_runs went from 2 to 0, every printed figure stayed the same to its printed digit, and bench_cpu_s went from 14.6 to 21.2 s to 11.4 to 11.9 s at tt, from 40.2 to 45.8 to 14.1 to 14.8 at ss_hot, from 34.3 to 35.0 to 14.8 to 15.4 at ss_cold and from 40.4 to 47.0 to 11.0 to 11.5 at ff_cold.

The model bench's DC block run, the lane's scan and its block sweeps share one deck, `model.dc_deck`, and take the same start from `benches/sweep_path.py`, which the frontend bench now uses too (the path, its sources, the code's bits and the ramp aid). Each half of each code's sweep is one analysis that ramps the rail and then sweeps from zero input outward on the old grid, in its old direction. `signoff sim signoff/tyrvik.toml model --corner C` at the four corners: the DC block run went from dgmin 6 (tt, ss_hot) and 18 (ss_cold, ff_cold) in 6.4 to 19.2 CPU s to Newton in 4.9 to 5.2 s, and stepped_runs from 1 to 0. Every figure stayed the same but two that sit at the solver's resolution: offset_mv, the nominal part's numerical zero of about 1e-7 mV, moved by up to 0.06 nV at every corner, and model_eye_ff_mv at ss_cold went from 365.362 to 365.361 (365.3615133 to 365.3614974 unrounded). By hand at tt and ss_cold, the scan's fourteen runs a corner went from dgmin 2 (tt) and 6 (ss_cold) each to Newton, the scan from 31.7 to 21.0 CPU s at tt and from 63.4 to 23.2 at ss_cold, the worst seed (7) and every block sweep's zero stayed the same to the nanovolt (code 19 with heating at tt to 1 nV), and five seeds' offsets moved by 0.16 to 0.60 uV. Those seeds' zeros fall among a half's first three points, which gmin stepping had solved and Newton now reaches from the ramp, and at reltol 1e-5 the old and new decks agree within 3 nV there, so the move is what the default tolerance resolves. The lane at tt then gave every figure, bit and crossing as before, stepped_runs 1 (the deser seed) against 16, and scan_cpu_s 14.7 against 30.2.

CI on clean clones of e88395c and bfb8f7e ran both benches on every part, and in each four of the frontend bench's 40 mismatch samples still stepped gmin: ff_cold samples 3, 4 and 5 (measuring deck 10, 2 and 10 times, residual deck 2, 0 and 2) and tt sample 3 (residual deck once). The lane's scan stepped twice for seeds 3 and 5 at ff_cold, the same parts, since the front end is placed first in both. By hand on that CI's deck of seed 3, the ramp's first 34 points ran by Newton and its 35th (0.70 of the rail, vcc 1.84 V) stepped, where la1 to la3's tail nodes rd rise by 0.16 V as the tails turn on and the thermal nodes by 1.5 K, and with the sweep's step halved the deck ran by Newton. Sample 4 stepped in its measuring deck's first and third analyses where the source moved down across the zero in 10 mV steps after the raw sweep, toward the headroom points, since the chain's gain is highest there. The ramps now take 100 points and the moves at most 4 mV, the raw sweep's own step (`sweep_path.RAMP_POINTS`, `SWEEP_MOVE_V`). `signoff sim signoff/tyrvik.toml frontend` at ff_cold with samples 1 to 5 and at tt with samples 1 to 3 then ran by Newton with every figure as in CI on bfb8f7e, and the lane at ff_cold ran by Newton (stepped_runs 2 to 0) with the same bits, crossings within 0.001 ps and every figure but three as before: residual_lane_mv -1.1994 to -1.1998, residual_lane_unmuted_mv -1.1956 to -1.1959 and residual_difference_mv 0.0163 to 0.0159, which read the block sweep's first points near the code's zero, the same solver resolution as above (seed 5's scan offset on standard error went from 0.7682 to 0.7684 mV).

A DC sweep after a transient in the same run integrates the charges with the transient's last coefficients, since those are not reset with the state vectors, so no deck runs a DC analysis after a transient.

## Power bench on the lane's levels

The power bench used to write the lane out again block by block. Each level now brings its blocks' supply branches out itself as zero-volt sources from its supply port to a node of the block's own (`front_end`: vsup_bias, vsup_rx, vsup_pre, vsup_la1, vsup_dac, vsup_la2, vsup_la3; `lane_core`: vsup_ck, vsup_cb, vsup_ff; `lane_back`: vsup_dmx and, for the nine converters together, vsup_cv and vsup_cv_lv). Every deck that places a level gets the same netlist, and ngspice reads a branch inside a subcircuit as `i(v.xlane.xcore.xfe.vsup_pre)`. We kept the levels' ports as they were, because new supply ports would have changed every bench's instance line. The frontend bench's reader of `spice/front_end.spice` takes such a source and nothing looser. The frontend scan at tt with two samples printed the same 17 figures and fingerprints before and after, so the sources move no mismatch draw. The bench places `tyrvik_lane` with the lane bench's own sources and loads, and `benches/power.spice` holds only its measurements.

The review's cause of the stall (G1) held. The lane's held start leaves every divider at its balanced point, because the clock sits at zero in the operating point and the nominal part has no mismatch to tip it. Forcing each divider to latched levels with `.ic`, as demux_start does, completed at tt and ff_cold but stalled at ss_cold at 83.4 ps in the first level's latch (xl1.xa1). The forced dividers drive the 8, 4 and 2 GHz clocks to full swing in the run's own operating point while the latches on those clocks stay held at a balanced clock's tail and emitter voltages, so their clock devices pass whatever current the held nodes ask, and one sat 58 K above ambient. demux_start forces its dividers the same way and carries the same flaw, although it passed at tt and ss_hot. Each divider's master and slave split by 15 mV about the balanced point, every other node held, is the start now. With the data at rest and offset code 33, which holds the data path fully decided from the start, that split still stalled at tt and ff_cold within 250 ps in the same latch xl1.xa1, whose data and hold-pair devices then sit 0.31 to 0.39 V into forward base-collector bias and whose high output overshoots vcc by 16 to 54 mV on the clock edges. Three such latches alone with static data ran 10 ns without a stall, so it was not reproduced outside the lane. The bench therefore runs as the lane is used, at code 32 with PRBS7 at 40 mVppd from 0.2 ns, which completed at every corner. That is a workaround at the bench, and the first level's saturation with a fully decided input is left open as a circuit finding (pending row first_level_saturation).

The run is 3 ns on the lane's transient setting and the bench reads the last nanosecond, two periods of the 2 GHz clock. The release from an operating point without self-heating lets the total fall as the devices heat, mostly in the demux tree as its sink bias settles (296.5 mW over 0.5 to 1 ns at tt, 288.4 mW over 3.5 to 4 ns in a longer run of the same deck). The bench fails unless the branches add up to the supplies' draw within 0.1% and ck2g swings over 80% of vdd, so that a divider standing still fails it. The supply ramp in time that its old start needed is gone from spice_run.

## Deserialiser deck's step

The deser deck (85.64 ns of cml2cmos, deser8 and div8 on transistors) took 7.6 to 8.7 CPU minutes a corner and runs five times in CI (four corners and the lane's energy run at tt). Nearly all of its 19670 time points sat at the 5 ps cap, about 20 ms each in device evaluation of 525 MOS devices. KLU alone cut it by 15% at tt and gave the same figures, but its operating point failed at ss_hot, ss_cold and ff_cold ("Transient op failed, timestep too small"), so the deck keeps Sparse. A 10 ps cap with only the written vectors saved gives 11107 points and 4.7 to 5.6 minutes a corner, and every figure holds within 0.8 ps:

| Corner | Word delay min/max before (ps) | After | Setup/hold before (ps) | After | Wall time before | After |
|---|---|---|---|---|---|---|
| tt | 333.5/372.8 | 333.7/372.9 | 233.7/263.8 | 234.3/263.2 | 7m35 | 5m07 |
| ss_hot | 479.5/537.0 | 479.6/537.1 | 312.7/182.9 | 313.2/182.5 | 8m15 | 5m36 |
| ss_cold | 471.5/544.2 | 471.6/544.1 | 302.4/189.6 | 303.0/189.0 | 8m44 | 4m41 |
| ff_cold | 241.1/264.3 | 241.4/264.6 | 174.4/318.6 | 175.2/317.8 | 8m16 | 4m46 |

Errors, bits, latency, duty cycle, common mode and power were the same at every corner (0 errors in 160 bits, 152 at ff_cold). Runs: `signoff sim signoff/tyrvik.toml deser --corner C` on f3c7745 (before) and on the working tree (after), wall time of each run on a loaded machine, about equal to its CPU time there.

## Transient solver setting

Every deck factored with Sparse, because none set KLU, and the lane's transients sat at their 1 ps cap for 94% of their steps. Every transient of the lane, flip-flop, clock buffer, divider and bias benches now runs on KLU with the trapezoidal rule, abstol 1e-10, vntol 1e-5 and pivrel 0.1, and saves only the vectors that its deck writes or measures. The line is written once, as `spice_run.TRANSIENT_SOLVER`, and `spice_run.transient_solver` puts it ahead of every `tran` of a control block, because a `reset` takes the options back to the netlist's. The 16 GHz decks step at most 2 ps. Operating points, DC sweeps and `.noise` keep Sparse, and the supply ramps of the held starts run on KLU (Operating points without stepping). KLU keeps the pivots of its first factorisation, made at the held operating point, and at the default pivrel of 1e-3 the flip-flop deck stopped with "timestep too small" 5.6 ps after the release at tt, at the first demux latch. With pivrel 0.1 it runs and gives Sparse's clock edge to 0.1 fs.

Three decks keep their own setting. The model bench's flip-flop characterisation keeps Sparse and its 0.5 ps step, because at 2 ps its 20 to 80% clock window moved 0.53 ps at ff_cold and its 40 mVppd decision, 1.7 fs slower than full swing, came out 9 fs faster, which the regeneration fit refuses. The deser deck keeps Sparse, because under KLU its operating point failed at ss_hot, ss_cold and ff_cold ("Transient op failed, timestep too small"), and takes a 10 ps cap instead (below). The demux bench keeps its own setting, because its held start on f3c7745 stalled at tt before any transient, so no run could compare the setting there.

`make solver-compare BEFORE=... AFTER=...` (scripts/solver_compare.py) sets two signoff runs of the same bench side by side. It samples every output on its clock and compares the bits, gives the largest shift of every listed crossing, and prints every figure of both runs with its difference, failing a figure that moved by more than its step (0.25 ps for the clock margins, the bisection's last interval for the apertures) and any count or code that moved at all. A missing or unreadable file fails it. Runs before on f3c7745 and after on the branch of this change, each `signoff sim signoff/tyrvik.toml lane --corner C` (PRBS7 and PRBS31 CPU seconds by the kernel's count):

| Corner | Bits equal | Largest crossing shift | PRBS7 CPU s before / after | PRBS31 CPU s before / after | Figures that moved |
|---|---|---|---|---|---|
| tt | 144 PRBS7, 128 PRBS31, 160 deserialiser bits | 0.033 ps | 628.6 / 321.5 | 598.7 / 289.2 | eye_la3_mv 685.104 to 685.030, pad_dc_mv 0.0835 to 0.0806, energy 17.934 to 17.935 pJ/bit |
| ss_hot | 144, 120 | 0.015 ps | 790.4 / 316.6 | 751.6 / 266.6 | eye_la3_mv 512.636 to 512.594, eye_la3_sampling_mv 540.21 to 539.64 |
| ss_cold | 144, 128 | 0.028 ps | 676.5 / 318.3 | 583.8 / 289.2 | eye_la3_mv 631.195 to 631.014, aperture_ps 1.39 to 1.40 |
| ff_cold | 136, 120 | 0.091 ps | 693.9 / 330.2 | 607.6 / 271.8 | early_margin_ps 23.5 to 23.75 (one step), eye_la3_sampling_mv 723.48 to 723.08 |

Codes, seeds, errors, bits, latencies, slots, residuals and the other margins were the same at every corner, and PRBS7 costs 1.7 CPU s a simulated bit (192 bits) against 3.3 to 4.1 before. The short decks at all four corners, the same way: the divider's edges the same to 0.1 ps (largest crossing shift 0.005 ps), the clock buffer's ckf swing up 0.6 to 2.8 mV (0.706 to 0.750 V), the flip-flop's 30 mVppd decision 0.011 to 0.018 ps faster and its aperture within 0.005 ps, and the bias start-up times the same to the nanosecond.
