# Tyrvik

Tyrvik is the host-side receive retimer of an optical module, built in IHP SG13G2. It takes one 16 Gb/s NRZ lane from the electrical input pad, amplifies it without an equaliser, retimes it at full rate with a master-slave low-voltage BiCMOS flip-flop on a 16 GHz clock from the host, and demultiplexes it 1:8 to eight 2 Gb/s CMOS bits. Eight deserialisers and a divider turn those into a 64-bit word at 250 MHz for the logic, which widens it to 128 bits, checks PRBS7 or PRBS31 and trims the input offset with a 6-bit DAC.

```
rxp/rxn -> rx_term -> preamp -> la_stage -> la_stage -> la_stage -> ff_retime -> demux_tree 1:8 -> 8 x cml2cmos -> d[7:0]
            pad,ESD    mute sw   + offset_dac                           ^            8, 4, 2 GHz        -> cml2cmos -> ck2g
                                                                        |                ^
ckp/ckn -> ck_term -> clk_buf --- ckf (sg13_lv clock pairs) ------------+                |
                        \------- ckd (EF level) -> div2 16>8 -> div2 8>4 -> div2 4>2 ----+
d[7:0], ck2g -> 8 x deser8 + div8 -> 64 b at 250 MHz -> rtl/tyrvik_logic: rx_widen (128 b at 125 MHz), prbs_check, offset_loop, sequencer, regs
```

Supplies are 2.5 V (vcc) and 1.2 V (vdd), 5% either way, over 0 to 100 C. The converters let the 1.2 V rail come up before or after the 2.5 V rail, because they clamp their sg13_lv inputs while vdd is down. Whichever rail comes first, the preamplifier's mute switch (M1) and its driver (M2 and M3) exceed 1.32 V across an sg13_lv terminal pair while the pads' common mode charges the coupling capacitors after power-up: they sit between vcc and rx_term's ctap, which rises with the pads (Training gives the time constant). The specification sets no device rating, and the 1.32 V limit of the tables below is held at the operating point only.

## Training

After reset the input is muted and the DAC code is 32. The sequencer, on the register bus clock, waits for the bias and the word clock, waits 10 us (SETTLE_WAIT) for the differential charge of the coupling capacitors to settle behind the mute switch, and lets the offset loop step the code by the sign of the ones count until it dithers. Each trim ends by checking that the input is quiet three codes either side of its result. A second trim 6 us later must land within one code of the first, else trim runs again, and the input is then unmuted. The PRBS checker steps the lane rotation until it locks. The real logic runs this on the model at each corner in the model bench, with the DAC step, mute leak, noise and coupling time constant measured on the schematic at that corner. The trace below is the model bench's case at +25 mV, the specified trim reach, at tt (`make trim`, drawn from `signoff sim signoff/tyrvik.toml model --corner tt` on commit 3cb7ef6, model).

![Training trace at tt, model](doc/plots/training_trace.png)

SETTLE waits for the coupling capacitors' differential charge only. After power-up the pads' common mode starts at 0 V and charges both 100 nF coupling capacitors through rx_term's ctap divider. Its resistors, 4.08 and 4.25 kohm at tt, are 2.08 kohm together, and with the two 50 ohm terminations and the host's two 50 ohm sources in parallel, 50 ohm more, the time constant is 2.13 kohm times 200 nF, 0.43 ms (0.38 to 0.47 ms over the kit's rppd sheet resistance of 234 to 286 ohm/sq). The common mode comes within 10 mV of its 1.27 V after ln(127) = 4.8 time constants, 2.1 ms (2.3 ms at the high end). The preamplifier's input pair takes its bias from the pad common mode, so the offset, and the code that trims it, follow the common mode while it rises, and a trim taken while the pads are still low can leave more than the specification's 3 mV once they settle. The host must therefore write enable no sooner than 2.5 ms after vcc has come up, for the documented 100 nF capacitors and longer in proportion for larger ones, and the same holds for an enable written again after a no_word_clock error. SETTLE_WAIT cannot stand in for this wait, since its largest value, 65535 bus clocks, is 1.31 ms at 50 MHz. These times are computed from the schematic's resistor values and the capacitors, not simulated. The benches that trim do so at the settled operating point, and no project bench trims while the common mode rises.

## Drawn flip-flop

The retiming flip-flop was drawn first, because its regeneration is the lane's weak point at the slow corner. `layout/ff_retime.py` is a KLayout script that places the kit's own SG13_dev devices and draws every wire by hand: the master's data pair as four instances per side in A B B A A B B A, the two latches mirrored about the clock devices, each clock pin halfway between its two gates, and every path that carries bias current sized for its peak at ff_cold against the kit's current density figures. `make ff-layout` writes the GDS, runs DRC, LVS and the extraction (`signoff run signoff/ff_retime.toml --only drc,lvs,pex`) and then the lane at tt on the extracted flip-flop. In CI on a clean clone of 1519e0c the kit's deck found no DRC violation, LVS matched 38 devices and 9 ports, and the block is 86.5 by 39.7 um (3434 um2, extracted layout) with 131.6 fF of extracted wiring, capacitance only.

![ff_retime layout](doc/plots/ff_retime_layout.png)

Every bench of `signoff/tyrvik.toml` that holds ff_retime (lane and model) simulates the extracted netlist, and `signoff/ff_retime.toml` holds the flip-flop's own row on it. Its bench drives the flip-flop from ck_term and clk_buf, biases it from bias_gen and loads it with the first demux level and its divider, every one of them drawn, so the row is met on extracted netlists throughout. `doc/design_notes.md` (Drawn flip-flop) has the floor plan, the current density table, the extracted capacitance of each net against the estimate it replaced and the problems met while drawing. The layout plot is drawn from the GDS by `make ff-plot`.

`signoff/ff_retime.toml` also plants the layout fault, `tests/cases/ff_layout_missing_via.patch`, applied to a copy of the project. It leaves out the via that lands each slave follower's output on its regeneration base, a slip of the script, and the LVS check catches it.

## Drawn demux cells

The demux tree's latches, its clock follower and its tail bias are drawn too, one KLayout script each in `layout/`, in the manner of the flip-flop: cml_latch_8g (the 2 mA latch of the 16 to 8 GHz divider and the first 1:2 level, single Nx=1 devices near their fT peak), cml_latch (the 0.5 mA latch of the 4 and 2 GHz levels), clk_ef (the 3 mA followers of the three clocks) and tail_bias (the gate bias of the latches' sg13_lv tail sinks). `make divider-layout` writes their GDS, runs DRC, LVS and the extraction (`signoff run signoff/divider.toml --only drc,lvs,pex`) and then the divider bench at `CORNER` on the extracted cells, and `make divider-plot` draws their plots. Every bench that holds them simulates their extraction.

![cml_latch_8g layout](doc/plots/cml_latch_8g_layout.png)

`signoff/divider.toml` and `signoff/clk_ef.toml` hold the locked divider_8g_edges and divider_2g_edges rows on one short bench, `divider`: the three dividers with their followers, clocked from clk_buf's 16 GHz output at a 300 mVppd clock, biased from bias_gen, with every latch of the tree and the 2 GHz clock's converter as the load each level drives in the lane. Both rows are met on the extracted netlists at every corner, with the bench's ck_term, clk_buf, bias_gen and converter drawn too. `doc/design_notes.md` (Demultiplexer, Drawn demux cells) has the cause and fix of the tails' saturation, the trials for the 8 GHz edge, the floor plans and the extracted capacitance of each net against the estimate it replaced.

## Drawn clock path, bias and converter

The clock pads with their ESD clamps and termination (ck_term), the clock buffer (clk_buf), the bias generator (bias_gen) and the CML to CMOS converter (cml2cmos) are drawn in the same manner, one KLayout script each, so every cell of the flip-flop's, the dividers', the clock buffer's and the bias generator's benches is a drawn layout. `make clock-layout` writes their GDS, runs DRC, LVS and extraction of their configurations and their benches at `CORNER`, and `make clock-plot` draws their plots.

![clk_buf layout](doc/plots/clk_buf_layout.png)

ck_term holds the kit's ESD clamps, which signoff's LVS does not match, so it is simulated from an extraction of our own, `layout/ck_term_extract.py`: the kit's KLayout LVS deck for the devices and each net's area and fringe capacitance to vss from the kit's extraction figures. signoff matches it to the schematic and finds 73% of Magic's capacitance in it, above the half it asks. The schematics lost their estimated pad and wire loads when the layouts came.

Three configurations hold the locked rows of these blocks on the extracted netlists. `signoff/clk_buf.toml` holds the swing at the flip-flop's clock pins from a 300 mVppd clock, on a deck biased from bias_gen and loaded by the flip-flop and the real first divider with its level (P4 in `doc/design_review.rst`). `signoff/bias_gen.toml` holds the start-up: the supply ramps from 0 V in 100 ns with what bias_gen drives in the lane as its load (`benches/lane_bias_load.spice`), and vbn must settle within 1% of its running value within 1 us of the supply reaching 95%. A core that can rest at zero current fails that bench (design notes, Bias start-up). `signoff/ck_term.toml` holds the capacitance at each clock pad at 16 GHz, with pad, clamps, termination and clk_buf's input. `doc/design_notes.md` (Drawn clock path, bias and converter) has the floor plans, the extracted capacitance against the estimates it replaced, the current density sizing, the extraction and the traps met.

The data front end is being drawn. rx_term, the data pads with their ESD clamps, termination and ctap divider, is ck_term's drawing with ctap brought out (`layout/termination.py`), simulated from the same own extraction in every bench that places it, and `signoff/rx_term.toml` holds data_input_capacitance on the input bench, which now biases the preamplifier from bias_gen and loads it with la_stage1. That configuration is not in `make test` yet, because its row counts as met on extraction only once the preamplifier and la_stage are drawn too. They are drawn, with the offset DAC, its drivers sized for their switches, and the front_ac and dac_step benches, on branch front22 (commit fd0fbc7, kept in main's history), which the lane does not take yet (`doc/design_notes.md`, The data front end drawn, and `signoff/pending`, front_end_drawn).

![rx_term layout](doc/plots/rx_term_layout.png)

## Results

Figures come either from transistor netlists simulated in ngspice with the kit's corner models or from the real-number model, whose parameters come from block runs at the same corner. The data front end's preamp, la_stage and offset_dac and the deserialisers are schematics, with estimated wire loads, and rx_term is drawn and simulated from its own extraction. The retiming flip-flop, the demux tree's latches, clock follower and tail bias, the clock pads and termination, the clock buffer, the bias generator and the converters are their extracted layouts in every bench that holds them, and the source column says which. Every row of the first table comes from `make test` in CI on a clean clone of commit fe49bbe, which ran the seven configurations whole with `--release`, and each ended SIGNOFF PASS.

The lane bench runs a part with mismatch, trimmed as it would be in use. At each corner it solves the front end at DC for ten mismatch seeds, takes the one with the largest raw offset, makes the model's block runs on that part, lets the real logic trim it on the model and runs the whole transistor lane with that seed's mismatch and the code found, with the clock at 300 mVppd. The bench fails unless lane_core's own operating point, muted at that code, gives the block runs' residual within 0.5 mV, so the lane is shown to be the scanned part, and unless the eight outputs carry their serial slots in order or in a rotation that rx_widen undoes. Every phase and lane run uses one solver setting, and a run that stalls fails the bench; none stalled in that CI. The 144 PRBS7 bits and the two PRBS31 segments compared at each corner show that the path carries data, not a low error rate. Every rate at 1e-12 is a model estimate with the noise and jitter stated beside it.

![Preamplifier eye at tt](doc/plots/eye_preamp_tt.png)

The eye above is drawn by `scripts/plot_eye.py` from the tt lane run of CI on b8087a6, the part of seed 5 trimmed to code 38. Its centre sits 12 mV below zero, because the preamplifier carries its own share of that part's offset, which the DAC corrects after it. The channel's loss is in `doc/plots/channel_loss.png`, drawn by `channel/fit.py`.

| Figure | Specification or budget | Result | Corners | Source | Bench |
|---|---|---|---|---|---|
| PRBS7 errors at the eight demux outputs, 40 mVppd source, trimmed part with mismatch | 0 | tt 0 in 144, ss_hot 0 in 144, ss_cold 0 in 144, ff_cold 0 in 136 bits compared | all four | schematic front end with extracted rx_term, extracted clock path, bias, flip-flop, demux cells and converters | lane |
| PRBS31 errors over its longest run of ones and of zeros, each with the 16 bits after it | 0 in at least 64 bits | 0 in 93 bits compared at each corner | all four | schematic front end with extracted rx_term, extracted clock path, bias, flip-flop, demux cells and converters | lane |
| Serial slots of d0 to d7 and latency, PRBS7 and PRBS31 | in order, or a rotation rx_widen undoes | 0 to 7 in order at every corner, 21 to 29 bits of latency (the divider's start state sets the word boundary) | all four | schematic front end with extracted rx_term, extracted clock path, bias, flip-flop, demux cells and converters | lane |
| Part run: seed of ten with the largest raw offset, and that offset | | seed 7 at every corner: tt -14.98, ss_hot -21.17, ss_cold -15.78, ff_cold -11.82 mV | all four | schematic front end with extracted rx_term and bias | lane |
| DAC code that the logic found on the model for that part, applied to the lane | | tt 19, ss_hot 18, ss_cold 19, ff_cold 20 | all four | model | lane |
| Residual of lane_core muted at that code against the block runs, both without self-heating | within 0.5 mV | 0.0161 to 0.0220 mV apart (residual -2.20 to -1.16 mV) | all four | schematic front end with extracted rx_term, extracted clock path, bias, flip-flop, demux cells and converters | lane |
| Clock margins: how far the sampling instant moves before the la3 eye falls below 30 mVppd, early and late | | tt 24.5 and 31.25, ss_hot 27.5 and 28.0, ss_cold 25.25 and 31.0, ff_cold 23.75 and 32.5 ps | all four | schematic front end with extracted rx_term, extracted clock path, bias, flip-flop, demux cells and converters | lane |
| la3 eye at the sampling instant | at least 30 mVppd | 539 to 723 mV | all four | schematic front end with extracted rx_term, extracted clock path, bias, flip-flop, demux cells and converters | lane |
| Width of the phases where the flip-flop's input eye is at least 90% of its height (flatness) | | tt 22.7, ss_hot 19.5, ss_cold 22.0, ff_cold 25.8 ps | all four | schematic front end with extracted rx_term, extracted clock path, bias, flip-flop, demux cells and converters | lane |
| Pad differential DC through the operating point | at most 0.5 mV | 0.117 mV worst (ff_cold) | all four | schematic front end with extracted rx_term, extracted clock path, bias, flip-flop, demux cells and converters | lane |
| Inner eye at the pad, 40 mVppd source | about 18 mV budget | 18.7 to 19.7 mV | all four | schematic front end with extracted rx_term, extracted clock path, bias, flip-flop, demux cells and converters | lane |
| Eye at the preamplifier output about its mean level, transistors and model | model within 20% | tt 38.0 and 37.7 mV (0.9%), ss_hot 32.1 and 31.1 mV (3.1%), ss_cold 35.3 and 34.1 mV (3.3%), ff_cold 42.6 and 43.6 mV (2.3%) | all four | schematic front end with extracted rx_term, extracted clock path, bias, flip-flop, demux cells and converters, and model | lane |
| Energy per bit, lane and deserialisers | at most 25 pJ/bit at tt | 17.93 pJ/bit (282.6 mW lane, 4.27 mW deser8 and div8) | tt | schematic front end with extracted rx_term, extracted clock path, bias, flip-flop, demux cells and converters | lane |
| Offset calibration time from mute on | at most 40 us | 19.52 to 20.48 us (the lane's own offset and +/-25 mV, the specified reach) | all four | model | model |
| Offset beyond the trim range flagged as a stuck code | flagged at both ends | flagged (5 mV beyond each end) | all four | model | model |
| Estimated sensitivity at 1e-12 (stretch) | at most 25 mVppd | 12.9 to 18.3 mVppd (ss_hot), with 0.43 to 0.52 mV rms input noise from `.noise` and 0.3 ps rms random jitter assumed | all four | model | model |
| Estimated horizontal margin at 1e-12 (stretch) | at least 0.45 UI | 0.59 UI worst (ss_hot), same noise and jitter | all four | model | model |
| Model decision time of a 25 mVppd step against the flip-flop in its own bench's circuit | within 20% (own row) | model and transistors: tt 10.10 and 10.15 ps (0.50%), ss_hot 17.29 and 17.31 ps (0.12%), ss_cold 12.57 and 12.62 ps (0.36%), ff_cold 6.86 and 6.91 ps (0.69%) | all four | model and the flip-flop bench's circuit, every cell extracted | model |
| PRBS7 through the model, its own demux | 0 errors | 0 in 2008 bits | all four | model | model |
| Residual input-referred offset after trim, loop codes from the model | at most 3 mV | 1.23 mV worst (ss_hot, seed 6) | all four, ten seeds each | schematic front end with extracted rx_term and bias, and model | frontend |
| Residual with the code found at the other end of the temperature range | at most 3 mV (own row) | 1.23 mV worst (ss_cold seed 6, held at 100 C) | ss_cold, ss_hot, ten seeds each | schematic front end with extracted rx_term and bias, and model | frontend |
| Raw input offset, one sigma | 3 mV budget | 7.79 mV at tt, 6.07 to 11.05 mV over the corners (other parts than before, see below the table) | all four, ten seeds each | schematic front end with extracted rx_term and bias | frontend |
| Trim range, input-referred, smaller direction | at least 25 mV | 29.7 mV worst (ff_cold) | all four, ten seeds each | schematic front end with extracted rx_term and bias | frontend |
| DAC step, input-referred | about 1 mV | 0.96 to 1.61 mV | all four, ten seeds each | schematic front end with extracted rx_term and bias | frontend |
| Smallest VCE and largest base-collector forward bias of any current-source HBT in the front end | no tail saturated | 0.942 V and -0.090 V | all four, ten seeds each | schematic front end with extracted rx_term and bias | frontend |
| Input return loss, 10 MHz to 4 GHz | at most -10 dB | -17.4 dB worst (ss_hot) | all four | extracted rx_term (own extraction) and bias, schematic preamp and la_stage | input |
| Input return loss, 4 to 8 GHz | at most -8 dB | -11.8 dB worst (ss_hot) | all four | extracted rx_term (own extraction) and bias, schematic preamp and la_stage | input |
| Capacitance per side on the pad | at most 250 fF | 194 to 207 fF (about 23 fF more with Magic's coupling to vcc, see the design notes) | all four | extracted rx_term (own extraction) and bias, schematic preamp and la_stage | input |
| Deserialiser errors at 2 Gb/s | 0 | 0 in 160 bits (152 at ff_cold) | all four | schematic deserialisers, extracted converters and bias | deser |
| Converter input common mode | 0.85 V +/- 50 mV | 0.813 to 0.883 V | all four | schematic | deser |
| Word delay after the falling word clock edge | input delays of the flow | 241 to 537 ps | all four | schematic | deser |
| Flip-flop decision of 30 mVppd at the eye centre, into the first demux level | at most 25 ps (0.4 UI) | tt 9.4, ss_hot 15.8, ss_cold 11.6, ff_cold 6.6 ps | all four | extracted, every cell of the bench | ff_retime (ff_retime.toml) |
| Flip-flop clock to output, full swing | | 6.4 to 9.1 ps | all four | extracted | ff_retime (ff_retime.toml) |
| Flip-flop supply current | 10 mA plan | 6.9 to 9.7 mA | all four | extracted | ff_retime (ff_retime.toml) |
| Area of the drawn flip-flop (stretch) | | 3434 um2 | | extracted layout | lvs (ff_retime.toml, tyrvik.toml) |
| 8 GHz clock edge at the first level's clock pins, from clk_buf's 16 GHz output | at most 15.6 ps | tt 11.6, ss_hot 13.4, ss_cold 12.7, ff_cold 10.0 ps | all four | extracted, every cell of the bench | divider (divider.toml) |
| 2 GHz clock edge at the third level's clock pins and its converter | at most 62.5 ps | tt 30.0, ss_hot 40.0, ss_cold 36.1, ff_cold 23.9 ps | all four | extracted, every cell of the bench | divider (clk_ef.toml) |
| Clock swing at the flip-flop's clock pins from a 300 mVppd clock, loaded by the flip-flop and the first divider | at least 0.5 Vppd | tt 0.735, ss_hot 0.706, ss_cold 0.709, ff_cold 0.750 V | all four | extracted, every cell of the bench | clk_buf (clk_buf.toml) |
| Bias start-up: vbn within 1% after a 100 ns supply ramp reaches 95%, loaded as in the lane | at most 1000 ns | tt 198, ss_hot 236, ss_cold 226, ff_cold 168 ns | all four | extracted bias_gen | bias (bias_gen.toml) |
| Capacitance per side at the clock pad at 16 GHz, pad, clamps, termination and clk_buf's input | at most 250 fF | 154.8 to 157.2 fF (our own extraction of ck_term, which leaves out about 30 fF a side that Magic finds to vcc and the other pad) | all four | extracted | ck_input (ck_term.toml) |
| Areas of the drawn demux cells | | cml_latch_8g 569, cml_latch 427, clk_ef 688, tail_bias 538 um2 | | extracted layout | lvs (divider.toml, clk_ef.toml) |
| Areas of the drawn clock path, bias and converter | | ck_term 44688 (two 80 um pads), clk_buf 5418, bias_gen 7853, cml2cmos 2673 um2 | | extracted layout | lvs (ck_term.toml, clk_buf.toml, bias_gen.toml, divider.toml) |
| Logic testbench around the model, lock at every lane rotation and word boundary | 0 failures, at least 100 checks, no unknown output after reset | 0 failures in 368 checks, 0 unknown outputs | no corner | RTL and model | logic |

The seeds of the lane, frontend and model benches are other parts than in earlier runs: the kit draws one mismatch factor per npn13G2 instance in the order ngspice expands them, and the extracted bias_gen, which is placed first in the front end, brings its devices in another order. The raw offset's sigma over ten seeds rose from 4.28 to 6.69 mV over the corners to 6.07 to 11.05 mV, and the lane's part is now seed 7 at every corner with up to 21 mV of raw offset, which the logic trims to within 2.3 mV on the lane. Ten seeds give a wide spread of sigma, and this change was not looked into further.

`make lane-untrimmed` runs the same part at code 32 for contrast. At tt (run before CI on the tree of b8087a6 with the same command and `--out build/signoff/lane_untrimmed`), seed 5 with its 7.21 mV of raw offset still gave 0 errors in 144 PRBS7 bits and 0 in 93 PRBS31 bits. Its la3 eye at the sampling instant was 433 mV against 693 mV trimmed, and its 90% flatness width 7.0 ps against 22.6 ps. At ss_hot (run after CI on c461901's tree with `--out build/signoff/lane_untrimmed_ss_hot`), seed 1 with -10.37 mV of raw offset failed: 36 errors in 144 PRBS7 bits and 8 in 120 PRBS31 bits, read from that run's waveforms, where the trimmed part gave none. The bench stopped on its order check there, because with that many errors the best assignment of slots is no longer in order, so it printed neither count itself. The untrimmed lane was not run at ss_cold or ff_cold.

The model bench takes the flip-flop's parameters from the circuit of the flip-flop's own bench (`benches/ff_retime.spice`, 300 mVppd clock through ck_term and clk_buf, the first demux level as load), so the model's clock-to-output equals that bench's at every corner (7.87 ps at tt, 9.10 ps at ss_hot, model bench in CI on e78f286, every cell of that circuit extracted; 7.73 ps at tt on c4b5274, whose start left the flip-flop latched at tt). `doc/design_notes.md` (Model) has the figures against the earlier deck.

The rows below come from block benches that CI does not run, because no locked row uses them. Each was run with `signoff sim signoff/tyrvik.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold` while its block was designed. The preamplifier has not changed since those runs, the converter figures come from the cml2cmos bench on the schematic converter, the flip-flop, clock buffer and frontend figures from the CI run above. The demux rows come from the demux bench on the tree of 6edc537, after its CI (`--out build/signoff/demux_final`), which carries the lane's back end from the clock pad with the extracted flip-flop and demux cells and schematic ck_term, clk_buf, bias_gen and converters, and PRBS7 at the flip-flop's input, and demux_start from the same tree with its last fix (0e645a1) at tt. They were not run again on the drawn clock path; the divider bench's edges and sink margins in the first table are. Its run at ss_hot on that tree was stopped unfinished for the session's time, so ss_hot rests on the tree of b8087a6.

| Figure | Specification or budget | Result | Corners | Bench |
|---|---|---|---|---|
| Largest sg13_lv terminal pair at the operating point (not during power-up, see the supplies paragraph) | at most 1.32 V | 1.295 V (preamp mute driver and the ck2g converter's output, ff_cold) | all four | preamp, ff_retime, clk_buf, frontend, cml2cmos |
| Largest sg13_lv terminal pair of a converter with vdd at 0 V | at most 1.32 V | 0.978 V worst (ss_hot) | all four | cml2cmos |
| First divider clock common mode | at least 1.1 V at ss_cold | 1.314 V at ss_cold | all four | clk_buf (clk_buf.toml, extracted) |
| Demux errors at its eight outputs, in serial order | 0 | 0 in 240 bits at each corner, slots 0 to 7 | all four | demux |
| Demux sampling margin, clock edge to the nearest data transition, levels one, two and three | positive | 24.6 to 29.1, 43.2 to 51.4 and 111.1 to 117.5 ps | all four | demux |
| Clock edges, 20 to 80%, at 16, 8, 4 and 2 GHz (the 2 GHz clock at the third level's pins) | 8 GHz at most 15.6 ps, 2 GHz at most 62.5 ps | 9.1 to 12.2, 9.8 to 13.6, 20.9 to 33.9 and 22.9 to 38.4 ps | all four | demux |
| Least margin of the tree's sg13_lv tail sinks over their saturation voltage, balanced and switching | positive | 56 mV (ss_cold) to 300 mV (ff_cold) | all four | demux |
| Largest forward base-collector bias of the followers' npn pull-downs | none | +0.028 V at ss_cold, at the bottom of the 16 GHz ripple; -0.107 to -0.197 V elsewhere (listed as follower_sink_headroom) | all four | demux |
| Order of d0 to d7 from each of the eight divider start states, forced by `.ic` | in order | 8 of 8 in order with 0 errors in 144 bits each; the states give the eight word boundaries, with d0 14.7 UI behind the input | tt (ss_hot on the tree of b8087a6 only) | demux_start |

The same block benches were run at seven crossings of process, supply and temperature outside the locked corners. `doc/crossed_corners.md` has the table and the commands. Nothing fails there now. The first converter circuit missed its common mode at one crossing and was mended.

## Logic through the flow

`make flow` runs `flow/run.sh`, the kit's stock OpenROAD flow on `tyrvik_logic`, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in every timing step and a 5% derate early and late on cells and nets. The SDC (`flow/tyrvik_logic.sdc`) has the 250 MHz word clock, the 125 MHz half clock generated behind rx_widen's divider, the 50 MHz bus clock, the word's input delays from the deser bench, and the exceptions of the synchronisers. `doc/design_notes.md` (Logic through the flow) has the reasons for each setting.

| Figure | Specification | Result |
|---|---|---|
| Routing violations after detailed routing | 0 | 0 |
| Worst setup slack, slow / fast library | at least 0 | 0.929 / 1.472 ns |
| Worst hold slack, slow / fast library | at least 0 | 0.287 / 0.121 ns |
| Derate, early and late, cells and nets | at least 5% | 5% |
| Standard cells, without fill | | 9725 cells, 149907 um2 on a 689 um square die |

The figures come from the flow bench in CI on a clean clone of b47fe1e, where the flow took 8.8 minutes on one thread, 5.4 of them in detailed routing. Under signoff every job runs on one thread, since signoff sets OMP_NUM_THREADS=1 and `nproc` in `flow/run.sh` follows it.

## Budget and datasheet

`make budget` prints the lane's loss, offset and sensitivity budgets, each term with its source, beside the simulated figures that they predict. It takes the channel fit, the model bench's block runs at each corner that has run and the frontend bench's ten samples at tt, and runs the model and frontend benches at tt first if their output is missing. `make budget` on the clean clone of e78f286, run beside its CI, gave at tt: a PRBS7 pad eye of 19.06 mV by superposition of the channel's pulse against 19.13 mV from the lane bench, 4.5 sigma of raw offset (7.80 mV sigma, frontend bench, ten seeds) of 35.1 mV against the model's smallest trim reach of 36.3 mV, so the reach is 4.7 sigma, half a DAC step of 0.59 mV against the worst simulated residual of 0.66 mV, and an eye of 7.8 mVppd needed at the pad for the noise, residual and dead band, which asks for 11.0 (main cursor alone) to 18.4 mVppd (worst-pattern ISI) at the source against the model's sensitivity estimate of 14.5 mVppd. The transistor figures are from the schematic front end with the extracted flip-flop, clock path, bias and demux cells. The raw offset's sigma is 7.80 mV where ff87e58 gave 5.06 mV, because the extracted bias_gen changed the order of the mismatch draws (below the first table), so the raw-offset budget of 3 mV stays listed as offset_raw_budget.

The bathtub below is the model's estimate at tt at the flip-flop input, with the input-referred noise from `.noise` and 0.3 ps rms of random jitter assumed (`make bathtub`, from the model bench's `bathtub.csv`, drawn on the clean clone of ff87e58).

![Bathtub at tt, model estimate](doc/plots/bathtub_tt.png)

`make datasheet` writes `doc/datasheet.md` (here from CI on a clean clone of 18295b9, with the power bench run on that clone after its CI, every figure as from fe49bbe) from signoff's own table, values and report of the last `signoff run` of each configuration in `build/signoff`, with the drawn blocks' areas and extracted wiring and their layout plots, and from the power bench (`make power`), which gives the power of each CML block from its own supply branch. The power bench places the lane's own levels, whose blocks each take their supply through a zero-volt branch of their own, starts from the lane's held start with each divider split 15 mV off its balanced point, and carries PRBS7 as the lane does. It completes at every corner, every operating point by Newton, on the schematic front end with the extracted rx_term, clock path, bias, flip-flop, demux cells and converters, with 289.85 mW at tt against the lane bench's 282.56 mW in the same CI (2.6% more, because it reads 2 to 3 ns after the release, while the devices still heat, and runs the nominal part at code 32), and 244.59, 234.24 and 350.68 mW at ss_hot, ss_cold and ff_cold. The datasheet runs the sign-off configurations first when no report is there, which takes about an hour on 8 cores.

## Planted faults

Four slips a designer could make are kept as patches in `tests/cases/`. Each first line says it is a deliberate test bug. The faults check of `signoff run` applies each to a copy of the project, rebuilds what it touches, reruns the one row it names at that row's corners, and passes only if that row now fails where it passed before.

| Fault | Slip | Caught by |
|---|---|---|
| ff_layout_missing_via | the layout script leaves out the via from each slave follower to its regeneration base | LVS of the drawn flip-flop (`signoff/ff_retime.toml`) |
| offset_dac_reference_length | the offset DAC's reference resistor drawn at 99 um instead of 9.9 um, so the DAC step and trim range shrink | calibration time on the model, whose trims at the specified 25 mV reach stick at the end of the code range |
| preamp_mute_gate_label | the mute switch's gate wired to the level shifter instead of its driver, so the switch shorts the pads while unmuted | input return loss to 4 GHz |
| offset_loop_wrong_sign | the offset loop steps the DAC code the wrong way | logic testbench failures |

In CI on 6edc537 the faults checks caught all four: the LVS fault of `signoff/ff_retime.toml` as before, the calibration time read 120 us (not done) at three corners of four, the return loss read -3.5 to -2.5 dB at every corner, and the logic testbench failed 131 of its 368 checks.

## Release run

`signoff run CONFIG --release` applies the release bars, under which an item on the pending list fails too, and `make test` runs every configuration that way. In CI on a clean clone of fe49bbe, with the shared lock beside it, all seven ended SIGNOFF PASS: `signoff/tyrvik.toml` (lock compared, 27 of 27 spec items, the faults check catching all three of its faults), `signoff/ff_retime.toml` (its layout fault caught by LVS), `signoff/divider.toml`, `signoff/clk_ef.toml`, `signoff/clk_buf.toml`, `signoff/bias_gen.toml` and `signoff/ck_term.toml`, each with DRC clean, LVS matched and its row met on the extracted netlists at every corner. `signoff/pending` now holds only the project's own rows and aims.

## CI time

CI on a clean clone of commit b47fe1e (`HOME=$(mktemp -d) bash .ci/run`, with no other work on the machine) exited 0 after 27.2 minutes on 8 cores, within its 30-minute aim, and printed a CPU total of 120.8 minutes, the user and system time of every process it waited for, against the aim of at most 200. The builds and the project's tests took its first 2.0 minutes. `signoff/tyrvik.toml` then ran on all 8 cores for 25.2 minutes, its spec check taking 20.4 minutes and its faults check 4.8. The six drawn blocks' configurations ran with `--release` beside it in two queues of 2 cores, divider (7.1 minutes), clk_buf (1.3) and bias_gen (0.6) in one and clk_ef (7.2), ff_retime (3.3) and ck_term (0.5) in the other, which ended after 9.0 and 11.0 minutes. The simulations of the spec check ended after 13.8 minutes, and its end is set by the flow, which signoff starts last, 11.5 minutes in, and which runs on one thread for 8.8 minutes. By the benches' own counts (bench_cpu_s), the largest shares were the lane (41.4 CPU minutes over four corners), the frontend bench (15.6 for its 44 runs), the divider bench in its two configurations (12.7), the deserialiser bench (10.4), the model bench (9.4, and 9.3 more under the planted DAC fault) and the flow (8.3, from its stages' logs). CI on a clean clone of fe49bbe, the tree of the first table, with rx_term's extraction in the lane and other simulations on two to four cores beside it for its first ten minutes, exited 0 after 30.4 minutes and 127.0 CPU minutes (tyrvik 27.7 minutes, spec 22.7 and faults 5.0; the queues 11.5 and 13.7 minutes). CI on a clean clone of ad90dcb, whose tree differs from fe49bbe in documents only, exited 0 after 28.3 minutes and 129.4 CPU minutes with no other work on the machine, every configuration SIGNOFF PASS with --release and every value the same. CI on a clean clone of 0ab167c, whose tree differs from 14e37f6 in documents and the datasheet generator's register text only, exited 0 after 24.3 minutes and 108.6 CPU minutes with no other work on the machine, every configuration SIGNOFF PASS with --release and every figure of the datasheet the same as from fe49bbe, the power bench's too. CI on a clean clone of 18295b9, which adds only the datasheet and this README to 0ab167c, exited 0 after 25.7 minutes and 114.9 CPU minutes with no other work on the machine, every configuration SIGNOFF PASS with --release and every figure of the datasheet again the same. CI on ef7f508, before the flow's faster routing, took 32.6 minutes and 135.7 CPU minutes, CI on e78f286 68.3 minutes beside helper simulations and about 200 to 210 CPU minutes, and CI on c4b5274, before the transient solver setting and the starts without stepping, about 350.

## Set-up

One command runs the main job, and CI runs the same through `.ci/run`.

```
make test
```

It needs the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts with the `ihp-sg13g2` platform under `$FLOW_HOME` and `signoff`, the project's sign-off tool, on `PATH`. It writes the cell netlists, the drawn cells' GDS, ck_term's own extraction and `build/venv` first, runs the project's own tests and the channel check, and then runs every configuration with `--release`. The job counts follow the machine's cores (`nproc`, or `CORES=N`). From six cores up, `signoff run signoff/tyrvik.toml` runs on all of them, into `build/tyrvik.run.log`, beside two queues of the drawn blocks' configurations (`divider`, `clk_buf`, `bias_gen`, and `clk_ef`, `ff_retime`, `ck_term`) on 2 cores each, which end within its first minutes. Below six cores every configuration runs in turn on all the cores, the drawn blocks first. The same checks run either way. It prints the drawn blocks' runs and then the lane's log, and each run's last line is its own verdict. Only a last line of `SIGNOFF PASS` is signed off, and under `--release` an item on `signoff/pending` fails too, so every configuration must pass whole. `.ci/run` prints CI's wall time and CPU total last. `signoff/pending` lists what the project's own rows and aims still miss.

The machine also needs ngspice, xschem, Icarus Verilog 13, Verilator, KLayout, Magic, Netgen, Yosys and OpenROAD. Python packages come from `scripts/requirements.txt` into `build/venv`. The Makefile sets `PDK` to `ihp-sg13g2` itself, because these machines set `PDK=sky130A` in the environment. Every target builds the netlists, the venv and the drawn cells' GDS that it needs, so each of the per-block targets below works on a fresh clone.

```
make lane CORNER=slow   # PRBS7 through the channel on transistors at one corner (slow, typical, fast or a corner name)
make lane-untrimmed     # the same lane at CORNER with the trim code held at 32
make trim CORNER=tt     # offset loop around the model at one corner, out-of-range cases included, and the training trace
make ff-layout          # flip-flop layout script, DRC, LVS and extraction, then the lane at CORNER on the extracted flip-flop
make divider-layout     # demux cells' layout scripts, DRC, LVS and extraction, then the divider bench at CORNER
make clock-layout       # clock path, bias and converter layout scripts and ck_term's own extraction, DRC, LVS and extraction, then the clock buffer, bias and clock input benches at CORNER
make budget             # loss, offset and sensitivity budget beside the simulated figures
make datasheet          # doc/datasheet.md from the last sign-off run and the power bench
```

`make budget` and `make datasheet` first say what they will run and about how long it takes. The budget runs the model bench and the frontend bench at tt when their output is missing, a few minutes each on a quiet machine. The datasheet runs the seven sign-off configurations when no report is there, which takes about an hour on 8 cores, and the power bench when its output is missing.

Other targets: `make model`, `make frontend`, `make deser` and `make input` run one bench at `CORNER`, `make logic` runs the logic bench, `make flow` the logic through the flow, `make power` the power bench at the four corners, `make bathtub` draws the model's bathtub, `make channel` fits and checks the channel, and `make netlists` writes the cell netlists. `make ff-gds` writes the flip-flop's GDS alone and `make ff-plot` draws its plot, `make divider-gds` and `make divider-plot` do the same for the demux cells and `make clock-gds` and `make clock-plot` for the clock path, bias and converter, and `make layouts` writes every GDS. The ck_term extraction needs `PYTHON_EXE`, a Python with KLayout's `klayout` module, which the machine image sets. `make frontend` at tt alone exits with 1 after printing its figures, because the offset_drift row is judged only at ss_cold and ss_hot. The crossed corners run by hand from `corners/crossed.toml`.

The bench scripts and `flow/run.sh` run under signoff alone, and refuse when they are started by hand without its variables. Run them through the targets above or `signoff sim signoff/tyrvik.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks as xschem schematics, netlisted into `build/netlists/` |
| `layout/` | one layout script a drawn block (ff_retime, cml_latch_8g, cml_latch, clk_ef, tail_bias, ck_term, rx_term, clk_buf, bias_gen, cml2cmos), each writing `build/layout/CELL.gds`, `draw.py`, their layers and drawing primitives, `termination.py`, the drawing that ck_term and rx_term share, and `ck_term_extract.py`, their own extraction |
| `spice/` | SPICE levels above the cells: `front_end`, `div2`, `demux_1to2`, `demux_tree`, `lane_core`, `tyrvik_lane` (with the back end, `lane_back`) |
| `channel/` | the channel fit, its generated netlist, and the generator of the model's pulse taps with the taps it wrote |
| `rtl/` | the logic in SystemVerilog, one module a file |
| `model/` | real-number SystemVerilog models of the blocks and the channel |
| `tb/` | the logic's self-checking testbench and the trim harness |
| `flow/` | the OpenROAD flow's script, configuration, hooks and SDC for the logic, which work in `build/flow/` |
| `benches/` | ngspice benches and the bench scripts (lane, model, frontend, ff_retime, clk_buf, divider, demux, demux_start, logic, flow, power, and input, ck_input, bias, deser, preamp and cml2cmos, which give those decks their starts), `spice_run.py`, the corner check, ngspice runner, figure reader, held start and seeded start that the scripts share, `sweep_path.py`, the DC analyses along a path that bring the rail up from 0 V first (design notes, DC sweeps from zeroed state), and the circuit pieces that several benches share: `clock_in.spice` (bias, 16 GHz clock source, ck_term and clk_buf), `tree_head.spice` (the first demux level and its divider), `back_end.spice` (the lane's back end) and `lane_bias_load.spice` (what bias_gen drives in the lane) |
| `scripts/` | PRBS source, waveform measurements, the trim harness's driver, the trace plot and the layout plot |
| `signoff/` | the sign-off configurations (the lane, and one for each drawn block with a locked row: ff_retime, divider, clk_ef, clk_buf, bias_gen, ck_term, and rx_term, which `make test` does not run until the rest of the front end is drawn), the copy of the locked limits, the pending list |
| `corners/` | the crossed-corner configuration, run by hand |
| `doc/` | design review table, design notes, crossed corners, plots |
| `tests/` | tests of the measurement, model, frontend, trim, flow-report, budget, power and datasheet code, and in `tests/cases/` their inputs and the four planted faults' patches |

## Registers

The logic (`rtl/tyrvik_logic.sv`) is controlled over a small synchronous bus on its own clock: a 4-bit word address, a write enable and 16-bit write and read data. A write takes effect on the rising bus clock edge with the write enable high, and read data is registered, so it appears one bus clock after the address. The defaults below assume a 50 MHz bus clock (20 ns). After reset is released, the bus domain stays in reset for two more bus clocks, so the host must wait at least that long before its first write.

Reset is asynchronous. It turns mute on and sets the DAC code to 32 at once, with no clock running. Writing enable starts the sequence, and clearing it returns the sequencer to idle with mute on.

| Address | Name | Access | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0x0 | CONTROL | rw | [0] enable, [1] prbs31, [2] mute_force, [3] code_override, [4] count_clear | 0 | enable runs the sequence, prbs31 selects PRBS31 instead of PRBS7, mute_force holds mute on, code_override drives the DAC from OVERRIDE, and count_clear holds the error count at zero while set |
| 0x1 | OVERRIDE | rw | [5:0] | 32 | DAC code used while code_override is set |
| 0x2 | BIAS_WAIT | rw | [15:0] | 50 | bus clocks from enable to the word clock check |
| 0x3 | CLOCK_TIMEOUT | rw | [15:0] | 250 | bus clocks allowed for the word clock to appear |
| 0x4 | SETTLE_WAIT | rw | [15:0] | 500 | bus clocks with the input muted before the first trim |
| 0x5 | TRIM_TIMEOUT | rw | [15:0] | 400 | bus clocks allowed for each trim |
| 0x6 | RECHECK_WAIT | rw | [15:0] | 300 | bus clocks from the end of a trim to its repeat |
| 0x7 | LOCK_DWELL | rw | [15:0] | 50 | bus clocks spent at each lane rotation while looking for lock |
| 0x8 | LOCK_TIMEOUT | rw | [15:0] | 1000 | bus clocks allowed for PRBS lock after unmute |
| 0x9 | STATUS | r | [3:0] state, [7:4] error code, [8] lock, [11:9] lane rotation, [12] mute | | see the tables below |
| 0xA | CODE | r | [5:0] | 32 | DAC code from the last trim, or OVERRIDE while code_override is set |
| 0xB | ERROR_COUNT | r | [15:0] | 0 | bit errors counted while locked, saturating at 65535 |
| 0xC | CAL_TIME | r | [15:0] | 0 | bus clocks from mute on at the settle step to unmute, or to a calibration error |

The sequencer steps through these states:

| State | Name | Mute | What happens |
|---|---|---|---|
| 0 | IDLE | on | waits for enable |
| 1 | BIAS | on | waits BIAS_WAIT for the bias to settle |
| 2 | CLOCK | on | waits for four edges of a 7.8 MHz heartbeat from the word clock domain |
| 3 | SETTLE | on | waits SETTLE_WAIT for the differential charge of the coupling capacitors, whose time constant is 5.8 us when muted. Their common mode charges through the ctap divider after power-up with a time constant of 0.43 ms and is not waited for here: enable must come at least 2.5 ms after vcc is up (Training). CAL_TIME starts counting here |
| 4 | TRIM | on | offset loop from the present code to a dither point, then the quiet-input check three codes either side |
| 5 | HOLD | on | waits RECHECK_WAIT |
| 6 | RECHECK | on | trims again from the present code. A move of more than one code goes back to HOLD, at most twice |
| 7 | LOCK | off | steps the lane rotation every LOCK_DWELL until the PRBS checker locks |
| 8 | READY | off | locked, with the error count running |
| 9 | FAILED | held | stopped with an error code until enable is cleared |

A PRBS lock at any time between SETTLE and RECHECK means that the host is sending while the input is muted, and ends calibration with error 5.

| Error code | Name | Raised in | Cause |
|---|---|---|---|
| 0 | none | | |
| 1 | no_word_clock | CLOCK | no word clock within CLOCK_TIMEOUT |
| 2 | trim_timeout | TRIM, RECHECK | a trim did not finish within TRIM_TIMEOUT |
| 3 | code_stuck_low | TRIM, RECHECK | the loop still asked for a lower code at code 0 (offset above the trim range) |
| 4 | code_stuck_high | TRIM, RECHECK | the loop still asked for a higher code at code 63 (offset below the trim range) |
| 5 | input_not_quiet | SETTLE to RECHECK | PRBS lock while muted, or the quiet-input check failed |
| 6 | offset_not_settled | RECHECK | the code still moved by more than one step at the second repeat |
| 7 | no_lock | LOCK | no PRBS lock within LOCK_TIMEOUT |

With the defaults, calibration takes 17.9 to 20.8 us in the logic testbench (one trim and one repeat, offsets from -27 to +26 mV) and 25.2 us when the repeat finds the code moved and trims a third time. The specification allows 40 us.
