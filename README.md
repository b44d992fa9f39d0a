# Tyrvik

Tyrvik is the host-side receive retimer of an optical module, built in IHP SG13G2. It takes one 16 Gb/s NRZ lane from the electrical input pad, amplifies it without an equaliser, retimes it at full rate with a master-slave low-voltage BiCMOS flip-flop on a 16 GHz clock from the host, and demultiplexes it 1:8 to eight 2 Gb/s CMOS bits. Eight deserialisers and a divider turn those into a 64-bit word at 250 MHz for the logic, which widens it to 128 bits, checks PRBS7 or PRBS31 and trims the input offset with a 6-bit DAC.

```
rxp/rxn -> rx_term -> preamp -> la_stage -> la_stage -> la_stage -> ff_retime -> demux_tree 1:8 -> 8 x cml2cmos -> d[7:0]
            pad,ESD    mute sw   + offset_dac                           ^            8, 4, 2 GHz        -> cml2cmos -> ck2g
                                                                        |                ^
ckp/ckn -> ck_term -> clk_buf --- ckf (sg13_lv clock pairs) ------------+                |
                        \------- ckd (EF level) -> div2 16>8 -> div2 8>4 -> div2 4>2 ----+
d[7:0], ck2g -> 8 x deser8 + div8 -> 64 b at 250 MHz -> logic (not built yet)
```

Supplies are 2.5 V (vcc) and 1.2 V (vdd), 5% either way, over 0 to 100 C.

## Results

Every figure below comes from the schematic (xschem netlists with estimated wire and pad loads), simulated in ngspice with the kit's corner models. The lane figures come from the lane bench of `signoff run signoff/tyrvik.toml` run on clean clones of commits bdfc2d5 and d02637d (the same lane figures in both), the others from `signoff sim signoff/tyrvik.toml BENCH --corner CORNER` for each bench and corner named. No layout is drawn yet, and the real-number model and the logic are not built (see `signoff/pending`). The lane's 136 bits at tt prove the path carries data, not a low error rate. The lane has no result yet at ff_cold, where ngspice finds no operating point, nor at ss_hot, where the operating point was still stepping after half an hour and the run was stopped.

![Preamplifier eye at tt](doc/plots/eye_preamp_tt.png)

The eye above is drawn by `scripts/plot_eye.py` from the tt lane run in that CI run. The channel's loss is in `doc/plots/channel_loss.png`, drawn by `channel/fit.py`.

| Figure | Specification or budget | Result | Corners | Run |
|---|---|---|---|---|
| PRBS7 errors at the eight demux outputs, 40 mVppd source | 0 | 0 in 136 bits compared (tt), 0 in 144 (ss_cold) | tt, ss_cold | lane |
| Energy per bit, lane and deserialisers | at most 25 pJ/bit at tt | 16.0 pJ/bit (252 mW lane, 4.3 mW deser8 and div8) | tt | lane |
| Pad differential DC through the operating point | at most 0.5 mV | 0.000 mV | tt, ss_cold | lane |
| Inner eye at the pad, 40 mVppd source | about 18 mV budget | 19.1 mV | tt | lane |
| Inner eye at the preamplifier output | | 38.3 mV | tt | lane |
| Input return loss, 10 MHz to 4 GHz | at most -10 dB | -17.4 dB worst (ss_hot) | all four | input |
| Input return loss, 4 to 8 GHz | at most -8 dB | -11.7 dB worst (ss_hot) | all four | input |
| Capacitance per side on the pad | at most 250 fF | 195 to 208 fF | all four | input |
| Trim range, input-referred, smaller direction | at least 25 mV | 30.3 mV worst (ff_cold) | all four | frontend |
| DAC step, input-referred | about 1 mV | 0.98 to 1.25 mV | all four | frontend |
| Raw input offset, one sigma | 3 mV budget | 5.0 mV at tt, 3.8 to 7.3 mV over the corners | all four, ten fixed seeds each | frontend |
| Deserialiser errors at 2 Gb/s | 0 | 0 in 160 bits | all four | deser |
| Converter input common mode | 0.85 V +/- 50 mV | 0.814 to 0.886 V | all four | deser |
| Flip-flop decision of 30 mVppd | within 25 ps (0.4 UI) at ss_hot | 14.5 ps at ss_hot | all four | ff_retime |
| Largest sg13_lv terminal pair | at most 1.32 V | 1.288 V (preamp mute driver, ff_cold) | all four | preamp, ff_retime, clk_buf |
| First divider clock common mode | at least 1.1 V at ss_cold | 1.293 V at ss_cold | all four | clk_buf |
| Demux errors at its eight outputs | 0 | 0 in 560 bits | all four | demux |
| Demux level-one sampling margin | positive | 21 to 29 ps | all four | demux |

## Set-up

The machine needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off tool. Python packages come from `scripts/requirements.txt` into `build/venv`.

```
make lane CORNER=tt     # PRBS7 through the channel on transistors at one corner (slow, typical, fast or a corner name)
make test               # netlists, own tests, channel check, then signoff run on the whole configuration
```

`make test` is the test command that CI runs. It ends with `signoff run signoff/tyrvik.toml`, whose last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`, which lists every row, cell and fault of the specification that is not met or not built yet.

Other targets: `make deser` (the deserialiser bench), `make input` (return loss), `make channel` (fit and check the channel), `make netlists`. `make trim`, `make budget`, `make ff-layout` and `make datasheet` belong to parts not built yet and exit with an error.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks as xschem schematics, netlisted into `build/netlists/` |
| `spice/` | SPICE levels above the cells: `div2`, `demux_1to2`, `demux_tree`, `lane_core`, `tyrvik_lane` |
| `channel/` | the channel fit and its generated netlist |
| `benches/` | ngspice benches and the lane bench script |
| `scripts/` | PRBS source and waveform measurements |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | design review table, design notes, plots |
| `tests/` | tests of the measurement code |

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
| 3 | SETTLE | on | waits SETTLE_WAIT for the coupling network, whose time constant is 5.8 us when muted. CAL_TIME starts counting here |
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
