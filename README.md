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

RESULTS_TABLE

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
