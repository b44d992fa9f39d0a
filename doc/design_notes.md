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

## Limiting stages, offset DAC and bias

- The plan's DAC reach was off by a factor of 2. A DAC that only sinks changes each tail half by I_dac and R_E carries half the difference, so the reach is I_dac x R_E / 2 at the first stage's input. 0.5 mA and 130 ohm give only 16 mV input-referred. The DAC now carries 1.45 mA with R_E = 92 ohm, which also raises the first stage's split gain from 2 to 4.4 dB.
- The DAC's switch gates were driven high at 1.2 V on one side and at vbn on the other, so the unit sinks saw different drain voltages and code 32 was one unit off (0.5 mV). Both switch gates now come from inverters on vbn, and the dummy unit has its own held-on switch.
- The DAC's reference PMOS had 1.30 V of VGS at 4 um, close to the 1.32 V limit. It is 30 um wide.
- A start-up resistor into the PTAT ratio made the bias move 3.4% over vcc +/-5%. A 500 um rppd at 4 uA brings it to 1%.
- Single followers took most of la_stage1's offset (2.55 mV sigma). Two Nx=1 followers per side bring it to 1.71 mV sigma and raise the bandwidth from 27 to 32 GHz.
- Tails that are a voltage across rppd move with the sheet resistance, so they spread -12% to +9% over corners instead of 10%. The tracking that keeps I_dac x R_E constant was kept.

## Demultiplexer

- An instance multiplier on a cml_latch does not scale its transistors: the kit's npn13G2 subcircuit writes m=1 on the device inside, so m scaled the resistors alone. A latch at m=4 gave 1.41 mA and 0.21 V of swing. Rates are scaled with parallel cells in `spice/div2.spice` instead.
- The base current of the tree's 94 tail units took 11% of a plain replica's 0.5 mA in the demux bench. The bench drives vbn from a buffered replica, and bias_gen drives vbn through a follower.
- 1 and 2 mA clock followers gave 68.6 and 33.2 ps edges at ss_hot on the 2 and 4 GHz clocks. They run at 2 and 4 mA.
- Clocking each level from its divider's master put level 1 only 8 ps after the data transition. Each level is clocked from the divider's slave.
- The 8 GHz clock edges stay at 16 to 26 ps against a quarter of the half period (15.6 ps). The 16>8 divider's own output is that slow, because parallel Nx=1 latch devices run at 0.5 mA, far below their fT peak. Level 1 still has 21 to 29 ps of margin. A denser divider latch is the fix and is open.

## Converters, deserialiser and divider

- The replica loop of cml2cmos sat in triode with 16/0.5 um current sinks, which left the converter's input common mode 21 mV low. 4/0.5 um sinks and a 6/0.5 um amplifier tail put it at 0.85 V.
- A non-inverting ck2g tree delays the clock by 214 ps at tt. With d changing on the falling ck2g edge, sampling on the rising buffered edge left 30 ps of hold. The tree has five inverting stages, so the shift registers sample one tree delay after the data edge, with at least 172 ps either side at every corner.
- Retiming the divider on the falling clock would put the load strobe within 80 ps of a shift edge. It is retimed on the rising clock ahead of the tree.

## Lane

- The whole lane's operating point failed in ngspice (gmin and source stepping), although every block and the lane without its converters solved. The lane decks set `rshunt=1e9`, 1 Gohm from every node to ground, which is far below any bias current here.
- The trapezoidal rule stalled with "timestep too small" on a tail HBT's self-heating node in one lane run. The lane bench reruns such a run with Gear integration.
- Whole-lane transients stopped with "timestep too small" on a tail unit of la_stage 2 (first tail device on `ep`), at random points between 5 and 450 ps, with either integration method. That tail unit runs with 0.51 V forward on its base-collector junction at tt (VCE 0.32 V), because the DAC's 1.45 mA through la_stage1's loads lowers the first stage's output, and so the next pair's emitters, by 80 mV. The lane bench now retries a stalled run with other integration settings. The fix at the cause is more headroom under the la_stage pairs, which is open.
- At ff_cold even the lane with a single converter finds no operating point, so that corner's lane run has no result yet. Seeding it from the lane without converters and a converter on its own is the next step.

## Model

- A 10 mVppd step never flipped ff_retime within 0.8 ns at tt, and at 20 mVppd it took 11.5 ps against 6.8 ps at full swing, far more than a plain logarithm with the time constant of the larger steps. A step down at 30 mVppd decides exactly as fast as a step up, so this is a dead band and not an offset, and trim cannot remove it. The model's flip-flop now fits its regeneration to three small steps (40, 30 and 20 mVppd) with a dead band, keeps the full-swing clock-to-output above a knee, and holds the old bit inside the band. The statistical eye reads the band as a margin that every bit must clear.
- la_stage1 peaks by about 8% between 5 and 10 GHz, which two real poles cannot follow. The stage gain is fitted together with the poles, so it is the gain over the band and not at DC (1.65 against 1.60 at tt). Both are printed.
- The preamp falls faster than two poles above about 80 GHz, and a fit down to a tenth of its gain missed by 2.3 dB. Every stage is now fitted up to 50 GHz, where the preamp fit is within 0.2 dB.
- ngspice drops a `meas` result once a later `tran` opens a new plot, so the aperture search lost the clock time after its first run. The flip-flop deck carries the clock time in a string variable, as the ff_retime bench does. Parameter braces such as `{vdd_lv/2}` are not evaluated inside `.control`, so the script writes such levels as numbers.
