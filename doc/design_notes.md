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
