Design review
=============

The plan was reviewed twice before design work, each time by reading the specification and the plan and working concrete cases by hand; nothing was simulated in the reviews. Each fault that held is listed here with its fix and the test or run that now covers it. Rows R1 to R10 come from the first review, rows C1 to C5 from the second, and rows D1 to D8 from the review of the first transistor lane, which read its netlists, benches and one CI run. Rows E1 to E6 come from the review of the built lane and rows P1 to P5 from the review of the plan that followed it. Rows Q1 to Q5 come from the review of the plan beyond the specification, and their parts are not built yet. Rows G1 to G4 come from the review of the signed-off lane, and row B1 from a review of bring-up.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - offset_dac steering into the loads of a plain la_stage pair reaches only 4 to 9 mV input-referred, and a 1 mV step unbalances the stage.
     - la_stage has its degeneration resistor between two tail halves, and offset_dac moves current from one half to the other, so the reach is I_dac x R_E over the preamplifier gain.
     - frontend bench: trim reach at codes 0, 32 and 63 and the first stage's gain at those codes, every corner (trim_range row).
   * - R2
     - high
     - An sg13_lv mute switch gated from the 1.2 V logic never turns on at a 1.25 V input, and a PMOS gated to 0 V overstresses its oxide. Live data through the switch trims to the eye edge.
     - A driver in the 2.5 V domain moves the switch gate between the centre tap and about 1.2 V above it, with the switch body on the centre tap. Trim needs a quiet input.
     - preamp bench: switch resistance, the leak of a muted 40 mVppd input and the largest sg13_lv terminal pair. logic bench: PRBS7, PRBS31 and random host traffic while muted end in error 5 (input_not_quiet).
   * - R3
     - high
     - ff_retime's regeneration bases on the latch outputs put the sg13_lv clock-device drains at vcc - VBE, up to 1.9 V.
     - The regeneration pair and the slave's data pair take their bases through followers inside each latch.
     - ff_retime bench in signoff/ff_retime.toml, on the extracted flip-flop at every corner: largest sg13_lv terminal pair over a clock cycle, and the decision of a 30 mVppd input (row ff_decision_30mv).
   * - R4
     - high
     - Two VBE drops put the converter input common mode between 0.53 and 0.85 V over corners, which no sg13_lv input stage covers.
     - One follower, then a resistor drop whose current a replica loop sets, holds 0.85 V.
     - deser bench: the converter's input common mode at every corner, driven from a real cml_latch.
   * - R5
     - high
     - The operating point charges the 100 nF coupling capacitors to the first PRBS bit, shifting the pad by 20 mV for about 590,000 bits.
     - The bench source holds zero differential through the operating point and starts the pattern after it.
     - lane bench: pad differential DC printed, and the run fails above 0.5 mV.
   * - R6
     - medium
     - The kit draws one 10% area deviation per HBT instance whatever its Nx or m, so single-instance pairs give 4.6 to 5.7 mV of raw offset sigma and Nx-scaled DAC weights are 10% off.
     - Matched pairs use four separate instances per side, and DAC weights are unit cells.
     - frontend bench at ten mismatch seeds: raw offset, the DAC's code table per seed, the loop's code on the model and the residual on transistors (offset_raw_sigma and offset_residual rows). The drawn ff_retime keeps its data pair as four instances per side, placed A B B A A B B A (lvs check of signoff/ff_retime.toml).
   * - R7
     - medium
     - A model channel that is the bare 5 dB ladder reads the eye about 35% high.
     - The budget and the model's channel run from the source to the flip-flop, driver edges, 200 fF and rx_term's pole included.
     - lane bench: eye at the pad and at the preamplifier output, and the model's eye at the preamplifier output for the same source against the transistors' (eye_error_pct, model_eye_agreement row, every corner). make budget on the clean clone of ff87e58: the PRBS7 pad eye by superposition of the channel's pulse, 19.06 mV at tt, against 19.08 mV from the lane bench.
   * - R8
     - medium
     - The kit's bondpad model is empty, so a deck that relies on it has no pad, and an 80 um pad with Metal1 in its stack alone breaks the 8 GHz match.
     - The pad is on the two top metals, and its capacitance is an estimated load in rx_term.
     - input bench: return loss at every corner and the capacitance per side.
   * - R9
     - medium
     - The 2 GHz divider output drives about 180 fF with a 53 to 67 ps time constant, and ck2g drives 64 shift-register clocks.
     - Emitter-follower clock buffers on each divider output, and an sg13_lv buffer tree for ck2g.
     - demux bench: clock edges and sampling margin of each level; deser bench with the whole clock load.
   * - R10
     - medium
     - The sequencer clocked by the word clock reaches no error code when the word clock never starts.
     - The sequencer and regs run on the register bus clock with an asynchronous reset.
     - logic bench: the no-word-clock case ends in error 1 on the bus clock alone, and every case starts with an asynchronous reset with both clocks stopped that must give mute on, code 32 and no unknown output (logic_reset_unknowns row).
   * - C1
     - high
     - During trim the host sends ordinary traffic or PRBS31 while the checker looks for PRBS7. The switch passes about a quarter of it, the data decides the bits, the ones count scatters around 64, and the loop stops as converged with up to 9 mV left. The checker never locks, so "input not quiet" is never raised.
     - After dither, offset_loop moves the code three steps each way and requires nearly all ones on one side and nearly all zeros on the other, else it reports "input not quiet". Logic tests with PRBS31 and random traffic.
     - logic bench: PRBS31 and random traffic during trim end in error 5 (input_not_quiet), and offsets of both signs within the range trim to within a step.
   * - C2
     - high
     - All zeros satisfy both PRBS recurrences. A muted input with a large negative offset gives all-zero words, the checker locks, and trim ends in "input not quiet" instead of the stuck-code flag. A data path stuck low after unmute locks with no errors.
     - prbs_check blocks and clears lock on any all-zero 128-bit word. Logic tests with negative offsets in and out of range, and with data stuck low.
     - logic bench: an offset of -60 mV gives all-zero words and ends in the stuck-code error with no lock, data stuck low after unmute ends in error 7 (no_lock), and an all-zero word clears a lock.
   * - C3
     - medium
     - The 64-bit word changes on the edge that raises the 250 MHz word clock, so a late clock tree in the logic can capture a mix of old and new bits while the flow sees only its own input delay.
     - deser8's load register changes on the falling edge of the word clock. The deser bench prints the word's smallest and largest delay after that edge, which become the flow's input delays.
     - deser bench (word delay); flow bench, whose SDC sets the word's input delays to 241 and 536 ps after the falling word clock edge from the deser bench at ff_cold and ss_hot.
   * - C4
     - medium
     - The deser bench chose its own data-to-clock phase, so the lane and the deserialiser could each pass while the joined circuit fails.
     - The shift registers sample d on the rising edge of ck2g, and the demux tree changes d on the falling edge of its 2 GHz clock. The deser bench drives both converters from real cml_latch outputs on one clock, as in the lane, with the clock tree loaded by all 64 clocks.
     - deser bench: setup and hold at the shift registers; lane bench: setup and hold of d0 to d7 against ck2g.
   * - C5
     - medium
     - One clock buffer output cannot bias both the flip-flop's sg13_lv clock gates (about 0.75 V) and the first HBT divider's clock pair (at least 1.1 V at ss_cold).
     - clk_buf has a second, level-shifted output for the first divider, counted in its current.
     - clk_buf bench at ss_cold with the flip-flop and the divider load on its two outputs.
   * - D1
     - high
     - Behind la_stage1, whose loads also carry the DAC current, la_stage2's HBT tail units ran at 0.32 V of VCE with 0.51 V forward on the base-collector junction at tt (0.65 V at ss_cold), and whole-lane transients stalled on them.
     - The la_stage tails are sg13_lv NMOS sinks, biased from a replica of vbn inside each stage, so the ports stay as they were. No emitter drop is needed under the pair.
     - frontend bench: tail_vce_min_v and tail_vbc_max_v of every current-source HBT of the front end at codes 0, 32 and 63 with full swing, every corner and seed (0.965 V and -0.099 V worst). lane bench: one integration setting (Gear) for every transient at every corner, with no retries until the flip-flop was drawn. The demux tree's npn tails then sat 0.45 V forward in the 8 GHz divider, and the lane bench tried up to five solver settings for a while, until the tree's latches moved onto sg13_lv sinks too (E3); the lane has run on one setting since, with 0 stalls in CI on 6edc537.
   * - D2
     - high
     - The whole lane found no operating point at ff_cold, and at ss_hot only after about half an hour of stepping.
     - The kit's self-heating HBT model sends its thermal nodes to NaN in the first Newton iterations. The lane bench solves the whole lane without self-heating, first at 0 C and then at the corner's temperature, and each run holds every circuit node there while its own operating point solves the thermal and device nodes. The method is the same at every corner.
     - lane bench at all four corners (prbs7_errors and prbs7_bits rows). The flip-flop bench of signoff/ff_retime.toml uses the same method at every corner.
   * - D3
     - high
     - The raw offset grows about 1.33 times from 0 to 100 C and the DAC step only 1.11 times, so a part trimmed cold kept about a fifth of its offset hot.
     - Half of the DAC reference comes from bias_gen's PTAT core through a new vbp port, so the step grows 1.30 to 1.31 times over the same range.
     - frontend bench: offset_drift, a row of the project's own configuration at 3 mV, with the code found at 0 C held at 100 C and the reverse, ten seeds (1.27 mV worst).
   * - D4
     - medium
     - A host that goes quiet holding a 1 leaves 5.7 mV decaying with 5.8 us on the muted input, and trim would converge on it.
     - The sequencer waits 10 us after mute, trims, waits 6 us and trims again, and trims a third time if the code moved by more than one step. The calibration time counts from mute on.
     - logic bench: the decaying step of both signs ends within 0.6 mV of the settled answer in about 18 us, and a 25 mV step trims three times in 25.2 us. model bench: cal_time row at every corner.
   * - D5
     - medium
     - With vcc up and the 1.2 V rail at 0 V, the converter's sg13_lv gates sat one VBE below the demux outputs, 1.80 V at ff_cold.
     - A 2/0.13 um sg13_lv PMOS from each amplifier input to ground, gated by vdd, conducts only while vdd is down, so the converters need no power-up order. Whichever rail comes first, the preamplifier's mute switch and its driver exceed 1.32 V while the pads' common mode charges the coupling capacitors after power-up (README, supplies paragraph).
     - cml2cmos bench: lv_pair_max_v_vdd_off at every corner (0.953 V at ff_cold), and over a ramp of vdd from 0 V. No project bench runs the preamplifier through power-up.
   * - D6
     - medium
     - The lane bench put the clock at the argmax of a clipped eye over 36 bits, 11.9 ps early at ff_cold.
     - The phase run covers a whole PRBS7 period after settling, finds the phase interval where the eye at the flip-flop input is at least 90% of its height, and puts the clock in its middle.
     - lane bench: the flatness width at every corner, now printed as eye_flat_width_ps; the margins to error are early_margin_ps and late_margin_ps (E6).
   * - D7
     - medium
     - The deserialiser deck ran inside the lane bench at every corner, beside signoff's own deser bench, and CI took 40 minutes or more.
     - The lane bench runs the deserialiser deck at tt only, where the energy row is judged.
     - CI time and each corner's lane CPU time in the README.
   * - D8
     - medium
     - The deser bench biased its blocks from an ideal source into a replica, not from bias_gen.
     - The deser bench is biased from bias_gen, as in the lane.
     - deser bench at every corner (deser_errors and deser_bits rows).
   * - E1
     - high
     - The lane compare accepted any order of d0 to d7, so a swapped pair of nets in demux_tree or tyrvik_lane passed prbs7_errors while the logic never locks.
     - The lane bench fails unless the eight outputs carry their serial slots in order or in a rotation that rx_widen undoes, for PRBS7 and for the PRBS31 segments, and prints the slots, the rotation and the latency. The demux bench runs each of the eight divider start states, forced by ``.ic``, and the logic bench's word source moves the word boundary as a start state does.
     - tests/test_lane_compare.py (a swapped pair, the reversed order and the review's scramble fail, rotations pass, a garbled stream fails). lane bench at every corner: slot_rotation and latency_bits, in order at every corner (CI on a clean clone of b8087a6). demux_start bench at tt and ss_hot on the tree of b8087a6, and at tt on the rebuilt tree of 0e645a1: every start state in order with 0 errors, the boundary moved by 0 to 7 bits. logic bench: lock at every boundary offset, 368 checks.
   * - E2
     - medium
     - The phase deck was held at the whole lane's operating point without the demux and converters that load vbn and ckd there, so it started away from its own solution.
     - The phase deck solves its own operating point (lane_core with the part's mismatch, about 2 CPU seconds) and is held there. With the divider's tails mended (E3) the list of solver settings is gone, and a stall fails the bench with its node and time.
     - lane bench at every corner on one solver setting (CI on a clean clone, see the README's CI time).
   * - E3
     - high
     - The demux tails sit deeper in saturation in the lane than the demux bench shows.
     - No npn tail fits under an EF-level clock pair at 2.375 V, so every latch of the tree stands on an sg13_lv sink biased from vbn by a new cell, tail_bias. The 8 GHz divider and the first level use a 2 mA latch of single Nx=1 devices near their fT peak (cml_latch_8g), and the followers run at 3 mA. The demux bench carries the lane's back end from the clock pad, clk_buf and bias_gen, and a short divider bench holds the locked edge rows on the drawn latches, follower and tail bias.
     - divider bench in signoff/divider.toml and signoff/clk_ef.toml at every corner, every cell of the bench extracted (CI on a clean clone of c4b5274): 8 GHz edges 10.0 to 13.4 ps (divider_8g_edges), 2 GHz edges 23.9 to 40.0 ps (divider_2g_edges), every sink in saturation by at least 58 mV (ss_cold); with ck_term, clk_buf, bias_gen and cml2cmos drawn too, both rows are met on the extracted netlists and the two configurations end SIGNOFF PASS with --release. The followers' npn pull-downs reach 30 mV forward at ss_cold (follower_sink_headroom). demux bench at every corner (README). Lane at every corner on one solver setting.
   * - E4
     - medium
     - The model's flip-flop was characterised with a 400 mVppd clock and estimated loads, 20 to 25% faster than the row's flip-flop.
     - The model bench characterises the flip-flop in the circuit of its own row's deck (benches/ff_retime.spice, read from that file, held start) and compares the model's decision time of a 25 mVppd step, a level the fit does not use, with the transistors'.
     - model bench at every corner: ff_clk_q_ps equals the flip-flop bench's clk_q_ps, and the ff_model_decision row (at most 20%) (CI on a clean clone of b8087a6).
   * - E5
     - medium
     - "After trim" had never carried an offset through the transistor lane, which had no mismatch and ran at code 32.
     - The lane bench scans ten seeds of the front end at DC, takes the one with the largest raw offset, runs the model's block runs on it, lets the real logic trim it on the model and runs the whole lane with that seed's mismatch and the code found. make lane-untrimmed runs the same part at code 32.
     - lane bench at every corner: part_seed, raw_offset_mv, trim_code and the residual check (CI on a clean clone of b8087a6). make lane-untrimmed at tt (0 errors, a smaller eye) and ss_hot (36 errors in 144 PRBS7 bits), recorded in the README.
   * - E6
     - medium
     - The clock was put at the eye centre with the flip-flop's aperture taken as zero, and the printed phase margin was a flatness width.
     - The clock's crossing plus the aperture from the flip-flop's own deck goes to the eye centre. The lane run saves la3 and the flip-flop's clock and prints how far the sampling instant can move early and late before the la3 eye falls below the 30 mVppd the flip-flop's row decides. The flatness width is printed as eye_flat_width_ps.
     - lane bench at every corner: aperture_ps, early_margin_ps and late_margin_ps (CI on a clean clone of b8087a6). tests/test_lane_compare.py: the margins of a known eye.
   * - P1
     - high
     - The same seed is a different part in decks whose front-end instances come in another order, and a row without samples gets the nominal libraries.
     - The front end is one subcircuit, spice/front_end.spice, placed first in the scan, block-run, frontend-bench and lane decks. The lane bench writes its own mismatch header from signoff's. The block runs must give the scanned raw offset within 0.05 mV, and lane_core muted at the code found must give the block runs' residual within 0.5 mV, or the bench fails.
     - lane bench at every corner: raw_offset_mv (scan), raw_offset_lane_mv, residual_expected_mv and residual_lane_mv (CI on a clean clone of b8087a6). frontend bench at tt, samples 1 and 2 against the scan's seeds 1 and 2 (same stage outputs to six digits).
   * - P2
     - high
     - The lane at ss_hot becomes CI's critical path once the seed scan, the PRBS31 bits and the flip-flop characterisation are added in series.
     - The PRBS31 segments run as a second transient beside the PRBS7 run from the same held start. The scan, the nominal lane's operating point and the flip-flop's aperture run beside each other. The flip-flop's characterisation stays in the model bench, out of the lane's chain. The two configurations run side by side on 6 and 2 cores.
     - CI time on a clean clone, with each corner's chain, in the README (CI on a clean clone of b8087a6).
   * - P3
     - medium
     - Characterising the flip-flop in the model bench could push it past its time limit, and the planted DAC fault reruns it at every corner.
     - Not done as planned. The characterisation stays in the model bench, because its sensitivity and horizontal margin rows need the flip-flop's parameters and benches share no results. The bench took 6.9 minutes at ss_hot in a run before CI, and its limit is now 20 minutes. The agreement is taken at 25 mVppd, a level the fit does not use.
     - model bench at every corner and the faults check's time (CI on a clean clone of b8087a6).
   * - P4
     - medium
     - The locked clk_buf figure comes from a deck with an ideal bias and a 40 fF load, and ck_term is a schematic.
     - ck_term, clk_buf and bias_gen are drawn. ck_term keeps the kit's ESD clamps and is simulated from an extraction of the project's own, which signoff matches to the schematic and finds 73% of Magic's capacitance. The clk_buf row runs on a new deck that takes bias, clock source, ck_term and clk_buf from the file the flip-flop, divider and demux benches share, and loads ckd with the real 8 GHz divider, its follower and the first level. ck_term has its own row, the capacitance at each pad at 16 GHz.
     - signoff/clk_buf.toml at every corner on the extracted cells: clk_buf_swing 0.706 to 0.747 V against the old deck's 0.702 to 0.784 V. signoff/ck_term.toml: ck_input_capacitance 155.1 to 157.2 fF a side (at most 250). signoff/bias_gen.toml: bias_startup 168 to 236 ns. Each ended SIGNOFF PASS with --release in CI on a clean clone of c4b5274.
   * - P5
     - medium
     - The lane ran its clock at 400 mVppd while the clock port's minimum is 300 mVppd.
     - The lane bench drives the clock at 300 mVppd.
     - lane bench at every corner (CI on a clean clone of b8087a6).
   * - Q1
     - high
     - One clock phase serves both lanes of the pair, and lane b's data delayed by half its pattern puts its bit centres inside its crossing at the slow corners.
     - Not built yet (the pair is the next issue but one, pending row pair). Lane b carries PRBS7 delayed by 64 whole bits, the pair specifies 0.2 UI of lane-to-lane skew and prints each lane's margins.
     - Nothing yet. The pair bench at ss_hot at +0.2 and -0.2 UI of skew, and `make pair`, once built.
   * - Q2
     - high
     - In a deck of two front ends lane b takes mismatch draws that no scan or block-run deck makes, so it runs an unscanned part.
     - Not built yet (pending row pair). One subcircuit of the shared bias and both front ends placed first in the pair's scan, block runs and lane decks.
     - Nothing yet. The pair bench printing each lane's raw offset from the scan and its own operating point.
   * - Q3
     - high
     - An inverted PRBS7 never locks prbs_check, and one sequencer for two lanes steps lane a's rotation away and mutes both.
     - Not built yet (pending row pair). tyrvik_logic_x2 with each lane's own mute, trim, lock, rotation, code, error code and ready.
     - Nothing yet. The logic bench of tyrvik_logic_x2 with lane b inverted, silent and out of trim range.
   * - Q4
     - high
     - The pair's transient and chain would take CI near its 120-minute limit.
     - The proof was made cheaper first: the transient solver setting, starts without stepping and job counts that follow the machine's cores (this issue). CI runs the pair at ss_hot only once built.
     - CI's wall time and CPU total printed by `.ci/run` (README, CI time). The pair's own chain is not built yet.
   * - Q5
     - high
     - offset_dac drives bit 5's switches from the same minimum inverters as bit 0, so a step across a carry passes far codes for about a nanosecond.
     - Each bit's two inverters are 2^k times bit 0's, on branch front22 with the dac_step bench and the drawn DAC, not yet on main (the lane's ramps are not run on the larger drivers). MARGIN's settle time is not built (pending row margin).
     - `signoff sim signoff/offset_dac.toml dac_step` on branch front22: the worst carry settles in 0.43 to 0.74 ns at the four corners against 2.05 to 4.21 ns with the old drivers (at most 2), and 0.43 to 0.74 ns on the drawn DAC. The lane_core run stepping the code at ss_hot is not built.
   * - G1
     - high
     - The power bench's held start leaves the 8 GHz divider at its balanced point, where ngspice stalls (tt, ss_cold, ff_cold), and the bench writes the lane out again.
     - The bench places the lane's own levels, which bring each block's supply branch out as a zero-volt source, starts from the lane's held start with each divider's master and slave split by 15 mV, and carries PRBS7 at code 32 as the lane. Forcing the dividers to latched levels stalled at ss_cold (design notes, Power bench on the lane's levels).
     - Power bench at every corner (`make power` on the clean clones of e78f286, bfb8f7e and ef7f508, the same figures on each, and on b47fe1e with its start by Newton): 289.85 mW at tt against the lane bench's 282.63 mW, 244.59, 234.24 and 350.68 mW at ss_hot, ss_cold and ff_cold (350.66 before the decided start).
   * - G2
     - medium
     - The demux tree's sg13_lv sinks hold saturation only at the four locked corners, and come within 4 mV of vdss at a crossed corner.
     - On branch front22 (commit fd0fbc7, kept in main's history), not yet on main: every sink unit and the tail_bias diode 30/0.5 um per 0.5 mA unit in place of 20/0.5 um, for a lower vdss at the same current, and the crossing ss_rc_fast_cold in corners/crossed.toml with the divider bench.
     - `signoff sim corners/crossed.toml divider --corner ss_rc_fast_cold` on that branch: least sink margin 35 mV against 14 mV, 75 mV at ss_cold, 8 GHz edge at most 14.2 ps (ss_hot). The demux bench at the crossing steps gmin once in its seed ramp there, not yet mended.
   * - G3
     - high
     - The divider bench at ss_hot reached its operating point only through gmin stepping (648 s), its transient met NaN in the temperature limiting function, and CI's verdict turned on machine load.
     - Every HBT's junctions start off in the first Newton iteration, in held runs (again after every reset) and in the one supply ramp at the corner's temperature, which runs under KLU at pivrel 0.1. The linear block decks and the plain decks start from a nodeset of a ramp without self-heating, and every DC analysis first brings the rail up from 0 V, because ngspice solves a sweep's first points from zeroed state vectors. The deserialiser seed's first point starts deser8 and div8 from a nodeset of their latches' switch-level state, and the back end's ramp holds the flip-flop's outputs at least 15 mV apart, as a part in use has them. Every run logs how its operating point ended, and every bench prints stepped_runs (design notes, Operating points without stepping, Plain decks, DC sweeps from zeroed state).
     - CI on a clean clone of b47fe1e: no .log or .err of any configuration's runs names gmin or source stepping, at any corner. The deserialiser seed's first point starts deser8 and div8 from a switch-level state of their latches, and the power bench, which CI does not run, holds its balanced flip-flop's outputs 15 mV apart in the back end's ramp, so that ramp too runs by Newton at every corner (`make power` on the same clone).
   * - G4
     - medium
     - The lane's printed clock margins are not shown to be margins to error.
     - Not mended in this issue (the issue after next holds them to errors).
     - Nothing yet. Lane runs bracketing each margin at ss_hot and ss_cold.
   * - B1
     - medium
     - Enable soon after power-up trims on pads still charging through the ctap divider; settled, the residual can exceed 3 mV.
     - Documents: enable at least 2.5 ms after vcc (0.43 ms time constant).
     - Computed from rx_term's resistors; no bench.
