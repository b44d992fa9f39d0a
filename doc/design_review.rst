Design review
=============

The plan was reviewed twice before design work, each time by reading the specification and the plan and working concrete cases by hand; nothing was simulated in the reviews. Each fault that held is listed here with its fix and the test or run that now covers it. Rows R1 to R10 come from the first review, rows C1 to C5 from the second.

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
     - ff_retime bench: largest sg13_lv terminal pair over a clock cycle, and the decision of a 30 mVppd input at ss_hot.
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
     - frontend bench at ten mismatch seeds (offset_raw_sigma row, with the model's loop codes pending).
   * - R7
     - medium
     - A model channel that is the bare 5 dB ladder reads the eye about 35% high.
     - The budget and the model's channel run from the source to the flip-flop, driver edges, 200 fF and rx_term's pole included.
     - lane bench: eye at the pad and at the preamplifier output, and the model's eye at the preamplifier output for the same source against the transistors' (eye_error_pct, model_eye_agreement row, every corner).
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
     - deser bench (word delay); the flow's input delays come with the flow (pending).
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
