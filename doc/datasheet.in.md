# Tyrvik receive lane

Tyrvik is the receive retimer on the host side of an optical module, made in IHP SG13G2. It takes one NRZ lane at 16 Gb/s from the electrical input pad and delivers it to the logic as 128-bit words at 125 MHz. The lane has no equaliser. The data is retimed at full rate by a master-slave flip-flop clocked at 16 GHz from the host, then demultiplexed 1:8 in CML and deserialised in CMOS.

The decision circuit is where such a lane fails on silicon. The offset of the limiting amplifier moves with tail current and temperature, and the latch regenerates slowly at the slow corner. We trim the offset with a 6-bit DAC that the logic sets during training, and the retiming flip-flop is a low-voltage BiCMOS latch whose npn13G2 data and regeneration pairs stack on sg13_lv clock pairs, so it fits in 2.5 V at 0 C. The retiming flip-flop, the demux tree's latches, clock follower and tail bias, the clock pads and termination, the clock buffer, the bias generator and the converters are drawn, and the data front end and the deserialisers are still schematics.

The channel is a short host-to-module trace and connector, modelled as an RLGC ladder with skin and dielectric loss of 5 dB at 8 GHz and 200 fF of pad and ESD at each end. The host drives it from 50 ohm with 20 ps edges. No compliance with any standard is claimed.

## Block diagram

```
rxp/rxn -> rx_term -> preamp -> la_stage -> la_stage -> la_stage -> ff_retime -> demux_tree 1:8 -> 8 x cml2cmos -> d[7:0]
           (pad, ESD) (mute)    (+ offset_dac)                        ^            (8, 4, 2 GHz)     -> cml2cmos -> ck2g
                                                                      |                 ^
ckp/ckn -> ck_term -> clk_buf --- ckf (16 GHz, sg13_lv clock pairs) --+                 |
                         \------- ckd (16 GHz, EF level) -> div2 -> div2 -> div2 -------+

d[7:0], ck2g -> 8 x deser8 + div8 -> word[63:0] at 250 MHz -> tyrvik_logic -> data[127:0] at 125 MHz
                                                                           -> mute, dac_code[5:0] back to the lane
```

Every block up to the converters is CML on the 2.5 V supply (vcc), biased from one bias_gen. The converters take their input stage from vcc and drive 1.2 V CMOS (vdd), and the deserialisers and their divider run from vdd alone. The last 1:2 step, from 64 to 128 bits, is in the logic.

@RUN@

## Ports of the lane

The lane is the SPICE level `tyrvik_lane` (spice/tyrvik_lane.spice). The eight deserialisers and their divider sit between it and the logic.

@LANE_PORTS@

## Ports of the logic

The logic is `tyrvik_logic` (rtl/tyrvik_logic.sv). It has two clock domains, the register bus clock and the word clock, and every signal between them goes through a synchroniser or a handshake.

@LOGIC_PORTS@

## Registers

Registers are written on the rising bus clock edge with bus_write_enable high. Read data is registered, so it appears one bus clock after the address. Waits and time-outs count bus clocks, and their defaults assume a 50 MHz bus clock.

@REGISTERS@

## Electrical characteristics

The source column says whether a figure comes from the model, the schematic or an extracted layout, and which bench made it. The flip-flop, the demux tree's cells, the clock pads and termination, the clock buffer, the bias generator and the converters are their extracted layouts in every bench that holds them (ck_term from the project's own extraction), but signoff names a bench's netlist as the schematic while any other cell of that bench is still a schematic, as the data front end and the deserialisers are. A row with mismatch samples gives the range over its samples, and an empty cell is a corner at which the row is not judged. Rates at 1e-12 are model estimates with the noise and jitter of the bathtub below, and the bit counts of the transistor runs show that the path carries data, not a low error rate.

@ELECTRICAL@

## Drawn blocks

@LAYOUT@

## Power

@POWER@

## Plots

@PLOTS@

## Planted faults

Each fault is a patch applied to a copy of the project, and sign-off requires that a check fails on that copy.

@FAULTS@

## Unmet rows and open items

@UNMET@
