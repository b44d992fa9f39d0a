# Crossed corners

The four locked corners tie each process corner to one end of the supplies and the temperature range. Slow transistors run only at the low supplies and fast ones only at the high supplies and cold. The specification allows any mix of 2.5 V and 1.2 V within 5%, 0 to 100 C and the kit's process corners, so we also run each block's shortest bench at the crossings in the table below. They live in `corners/crossed.toml`, which holds the same cells and block benches as `signoff/tyrvik.toml` but no rows. It sits outside `signoff/` because CI runs every configuration there.

Every figure on this page comes from the schematic (xschem netlists with estimated wire loads) in ngspice with the kit's corner models, except the ff_retime table, which comes from the extracted flip-flop. Each results table names the commit it was run on. Commit 3b0c693 holds the merged design with the new front end (la_stage with NMOS tail sinks, and offset_dac taking half its reference from the PTAT core of bias_gen) and the cml2cmos clamp. Commits 5c9ac74 and 05ed998 came before that merge. Commit 5c9ac74 differs from 3b0c693 in la_stage, offset_dac, bias_gen and cml2cmos, and 05ed998 in the first three. The input, preamp and clk_buf tables come from 5c9ac74 and the deser table from 05ed998, and none of those benches contains la_stage or offset_dac.

## Corners

| Corner | MOS | HBT | res, cap | vcc (V) | vdd (V) | Temperature | Reason |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss | wcs | wcs | 2.625 | 1.26 | 0 C | slow and cold at the high supplies, where the locked ss_cold has the low ones |
| ff_hot_lv | ff | bcs | bcs | 2.375 | 1.14 | 100 C | fast and hot at the low supplies, the least headroom for fast devices |
| ff_hot_hv | ff | bcs | bcs | 2.625 | 1.26 | 100 C | lowest VBE at the highest vcc, so the highest follower levels and sg13_lv terminal pairs |
| ff_rc_slow | ff | bcs | wcs | 2.625 | 1.14 | 0 C | fast transistors with slow passives, with the highest demux level into the converters against the lowest vref |
| ss_rc_fast | ss | wcs | bcs | 2.375 | 1.26 | 100 C | slow transistors with fast passives, with the rails split the other way |
| ss_rc_fast_cold | ss | wcs | bcs | 2.375 | 1.14 | 0 C | slow transistors with fast passives at 0 C, where the tails follow rppd up and the first demux level's sinks have the least drain voltage |
| sf_hot_lv | sf | typ | typ | 2.375 | 1.14 | 100 C | skewed MOS for the sg13_lv clock pairs, the converter's duty cycle and the 1.2 V shift registers |
| fs_hot_lv | fs | typ | typ | 2.375 | 1.14 | 100 C | the other skew |

## Limits

Each figure is held to the limit that its block meets at the locked corners.

| Figure | Bench | Limit | Source |
|---|---|---|---|
| rl_4g_db, rl_8g_db | input | at most -10 dB and -8 dB | specification, binding row |
| c_side_ff | input | at most 250 fF | plan, pad budget |
| trim_range_mv | frontend | at least 25 mV | specification, binding row |
| tail_vbc_max_v | frontend | below 0 V | plan, no tail unit of la_stage saturated with full swing |
| lv_pair_max_v | frontend, preamp, clk_buf, ff_retime, cml2cmos | at most 1.32 V | kit, sg13_lv terminal pairs |
| ckf_vppd | clk_buf | at least 0.5 V | plan |
| ckd_cm_v | clk_buf | at least 1.1 V | plan, first divider clock |
| latch_ma_master | clk_buf | within 20% of 2.355 mA, its value at tt | plan |
| decide_ps | ff_retime | at most 25 ps (0.4 UI) for 30 mVppd | plan (set at ss_hot, held here everywhere) |
| errors, margin of each level | demux | 0, above 0 ps | plan |
| errors, bits | deser | 0, at least 64 | specification, locked rows deser_errors and deser_bits |
| setup_ps, hold_ps | deser | above 0 ps | plan |
| cm_in_v | cml2cmos, deser | 0.80 to 0.90 V | plan |
| duty_pct | cml2cmos, deser | 40 to 60% | plan |
| lv_pair_max_v_vdd_off | cml2cmos | at most 1.32 V | plan, 1.2 V rail down |

## Results

### input (rx_term, preamp)

| Corner | rl_4g_db | rl_8g_db | c_side_ff | Result |
|---|---|---|---|---|
| ss_cold_hv | -17.46 | -11.88 | 202.1 | pass |
| ff_hot_lv | -17.91 | -12.51 | 199.5 | pass |
| ff_hot_hv | -17.94 | -12.55 | 198.6 | pass |
| ff_rc_slow | -17.79 | -12.21 | 193.3 | pass |
| ss_rc_fast | -17.50 | -12.11 | 210.0 | pass |
| sf_hot_lv | -17.97 | -12.19 | 203.8 | pass |
| fs_hot_lv | -17.98 | -12.20 | 203.6 | pass |

### frontend (rx_term, bias_gen, preamp, la_stage, offset_dac)

Run on commit 3b0c693. The bench now runs as a script. It measures the front end on transistors, runs the offset loop on the model to pick a code and then measures the residual offset on transistors at that code. These runs have no mismatch, so the raw offset reads zero, the loop keeps code 32 and the residual is printed for completeness only. The tail headroom columns give the smallest collector-emitter voltage and the largest base-collector voltage over the current-source HBTs of la_stage, and the largest gate-drain voltage of its NMOS tail sinks, over a full-swing input. No tail HBT saturates at any crossing, because its VBC stays at -0.13 V or below.

| Corner | trim_range_mv | dac_step_mv | lv_pair_max_v | tail_vce_min_v | tail_vbc_max_v | sink_vgd_max_v | offset_residual_mv | Result |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 32.76 | 1.057 | 1.297 | 1.205 | -0.332 | 0.096 | 0.0004 | pass |
| ff_hot_lv | 45.48 | 1.468 | 1.169 | 1.033 | -0.271 | 0.044 | 0.0003 | pass |
| ff_hot_hv | 41.42 | 1.337 | 1.296 | 1.268 | -0.495 | 0.030 | 0.0001 | pass |
| ff_rc_slow | 29.75 | 0.960 | 1.288 | 1.212 | -0.360 | -0.059 | 0.0003 | pass |
| ss_rc_fast | 50.46 | 1.629 | 1.260 | 0.911 | -0.135 | 0.200 | 0.0001 | pass |
| sf_hot_lv | 45.97 | 1.484 | 1.175 | 1.038 | -0.269 | 0.147 | 0.0002 | pass |
| fs_hot_lv | 46.93 | 1.515 | 1.175 | 0.985 | -0.227 | 0.060 | 0.0002 | pass |

The trim range is smallest at ff_rc_slow (29.75 mV), where the DAC step is also smallest. It is larger at every crossing than in the runs before the merge (28.43 mV at ff_rc_slow), and most so at the hot ones.

### preamp

The gain is printed for comparison with the plan's 6 dB budget, which is not a limit of the locked corners. It is lowest at ss_rc_fast (4.28 dB). The locked ss_hot corner reads 4.51 dB in the run named under clk_buf below.

| Corner | gain_db | bw_ghz | switch_ohm | lv_pair_max_v | Result |
|---|---|---|---|---|---|
| ss_cold_hv | 6.33 | 66.0 | 15.3 | 1.296 | pass |
| ff_hot_lv | 5.45 | 77.5 | 20.7 | 1.168 | pass |
| ff_hot_hv | 6.45 | 78.7 | 18.7 | 1.293 | pass |
| ff_rc_slow | 7.46 | 86.8 | 15.3 | 1.288 | pass |
| ss_rc_fast | 4.28 | 58.9 | 21.4 | 1.260 | pass |
| sf_hot_lv | 4.98 | 66.5 | 21.1 | 1.174 | pass |
| fs_hot_lv | 4.98 | 66.5 | 20.6 | 1.174 | pass |

### clk_buf (ck_term, clk_buf, ff_retime as load)

The latch current moves from -18% (ss_rc_fast) to +19% (ff_rc_slow) of its tt value, against -16% and +13% at the locked corners (`signoff sim signoff/tyrvik.toml clk_buf preamp --corner tt,ss_hot,ss_cold,ff_cold -j 1`). Note that this bench biases the buffer from a replica of its own, not bias_gen.

| Corner | ckf_vppd | ckd_cm_v | latch_ma_master | lv_pair_max_v | Result |
|---|---|---|---|---|---|
| ss_cold_hv | 0.808 | 1.546 | 2.34 | 1.076 | pass |
| ff_hot_lv | 0.671 | 1.422 | 2.34 | 0.964 | pass |
| ff_hot_hv | 0.694 | 1.672 | 2.63 | 1.162 | pass |
| ff_rc_slow | 0.839 | 1.576 | 2.80 | 1.018 | pass |
| ss_rc_fast | 0.606 | 1.398 | 1.93 | 1.070 | pass |
| sf_hot_lv | 0.720 | 1.399 | 2.14 | 0.947 | pass |
| fs_hot_lv | 0.718 | 1.399 | 2.20 | 1.038 | pass |

### ff_retime

Run on commit aedab87 on the extracted flip-flop, with the present bench (`benches/ff_retime.py`: schematic clock buffer, the first demux level and its divider as the load, and the held, thermally balanced start). The table that stood here before came from the schematic with estimated wire loads and the earlier bench.

| Corner | decide_ps | clk_q_ps | aperture_ps | lv_pair_max_v | ff_icc_ma | Result |
|---|---|---|---|---|---|---|
| ss_cold_hv | 13.35 | 11.04 | 0.46 | 1.004 | 7.56 | pass |
| ff_hot_lv | 11.00 | 8.44 | 1.75 | 0.892 | 8.80 | pass |
| ff_hot_hv | 10.22 | 8.23 | 0.83 | 1.096 | 9.61 | pass |
| ff_rc_slow | 9.34 | 9.08 | 0.07 | 1.006 | 8.34 | pass |
| ss_rc_fast | 17.83 | 9.99 | 3.10 | 0.998 | 8.05 | pass |
| sf_hot_lv | 14.57 | 10.05 | 1.81 | 0.959 | 7.72 | pass |
| fs_hot_lv | 14.38 | 10.03 | 1.58 | 0.897 | 7.84 | pass |

The largest supply current, 9.61 mA at ff_hot_hv, is within the 10.8 and 10.4 mA that the vcc and vss straps carry at the kit's current density.

### demux (cml_latch, clk_ef)

Run on commit 0a082c5, whose circuit is that of 3b0c693. The bench clocks PRBS7 through the tree for 40 ns and checks all eight outputs from 5 ns on, which gives 560 bits at each corner. Note that it biases the tail units from a replica behind an ideal buffer, not from bias_gen.

| Corner | errors | bits | margin_l1_ps | margin_l2_ps | margin_l3_ps | out_setup_ps | out_hold_ps | edge_8g_ps | tail_vce_min_v | Run time (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0 | 560 | 26.2 | 55.6 | 103.0 | 215.6 | 284.1 | 23.5 | 0.496 | 686 | pass |
| ff_hot_lv | 0 | 560 | 23.4 | 56.6 | 105.4 | 220.3 | 279.3 | 17.9 | 0.494 | 1393 | pass |
| ff_rc_slow | 0 | 560 | 22.6 | 57.7 | 106.2 | 221.0 | 278.8 | 18.6 | 0.540 | 779 | pass |
| ff_hot_hv | 0 | 560 | 23.3 | 56.6 | 105.5 | 220.4 | 279.2 | 17.9 | 0.743 | about 1100 | pass |
| sf_hot_lv | 0 | 560 | 25.8 | 55.4 | 102.8 | 216.1 | 283.5 | 21.5 | 0.466 | 936 | pass |
| ss_rc_fast | 0 | 560 | 27.2 | 54.1 | 102.1 | 214.5 | 285.0 | 22.8 | 0.470 | see below | pass |
| fs_hot_lv | 0 | 560 | 25.8 | 55.4 | 102.8 | 216.1 | 283.5 | 21.5 | 0.466 | see below | pass |

ss_rc_fast and fs_hot_lv were run later on commit 72c59b2, whose cml_latch and clk_ef are those of 0a082c5, with `signoff sim corners/crossed.toml demux --corner ss_rc_fast,fs_hot_lv -j 2 --out build/signoff/crossed.sim.demux.rest`. The two ran side by side in about 24 minutes of wall time. fs_hot_lv reads exactly as sf_hot_lv, because the demux tree holds no MOS device and the two corners differ only in MOS.

The first attempt at ff_hot_lv was slow, not stalled. Its log shows "the temperature limiting function received NaN" from the self-heating HBT model and dynamic gmin stepping, after which the operating point was found and the transient ran with no convergence message until signoff's 30-minute limit for one run ended it. To see where the time goes, we ran the signoff deck by hand with the transient cut to 3 ns and `rusage all` added, at ff_hot_lv and with the temperature and supplies of ff_cold. Both took 1636 time points with none rejected and printed the same NaN message, so neither the NaN nor the step control slows the hot corner. The sparse matrix does. Its fill-in was 47383 non-zeros at ff_hot_lv against 6926 at ff_cold, and the 3 ns took 104 s against 62 s. The bench itself needed no change. Instead, `corners/crossed.toml` gives a demux run an hour, and the run times in the table were taken with a load average of 9 to 11 on the 8 cores.

The level-1 margin spans 22.6 to 26.2 ps here and the 8 GHz edges take 17.9 to 23.5 ps. Both lie inside the spans that the Demultiplexer section of the design notes gives for them (21 to 29 ps and 16 to 26 ps).

### divider (demux tree's dividers, followers and sinks)

Run at ss_rc_fast_cold only, the crossing where the first demux level's sg13_lv sinks come closest to their saturation voltage. The bench (`benches/divider.py`) clocks the three dividers from clk_buf with the tree's data held, and prints the sinks' least drain voltage over the whole run and its margin over the saturation voltage of one sink unit. The first row is the tree with 20/0.5 um sink units (commit 1eeb303), the second the tree with 30/0.5 um units and a diode of the same size in tail_bias (commit 47e83a5). Unlike the other tables on this page, these runs take the extracted netlists, because every cell of the bench is drawn. In both runs the least drain is the first level's, 35 ps after the held start is released. Over the last 3 ns of the run it is 0.302 V before and 0.314 V after, 61 and 105 mV over saturation.

| Sink unit | edge_8g_ps | edge_4g_ps | edge_2g_ps | sink_drain_min_v | sink_vdsat_v | sink_margin_mv | tail_vbc_max_v | icc_ma | Result |
|---|---|---|---|---|---|---|---|---|---|
| 20/0.5 um | 12.0 | 30.0 | 32.0 | 0.254 | 0.241 | 14 | 0.067 | 68.14 | pass |
| 30/0.5 um | 12.7 | 30.9 | 31.3 | 0.244 | 0.208 | 35 | 0.082 | 68.93 | pass |

The followers' npn pull-downs reach 67 and 82 mV of forward base-collector bias here, against 30 and 45 mV at the locked ss_cold. That is the follower_sink_headroom item of the design notes, and the wider sinks' tail capacitance makes it slightly worse.

The demux bench at this crossing (`signoff sim corners/crossed.toml demux --corner ss_rc_fast_cold`) gave 0 errors in 240 bits on both trees, with a level-1 margin of 26.4 ps before and 25.5 ps after and the 8 GHz edge at 11.9 and 12.7 ps. On the tree with 30/0.5 um units its operating point without self-heating needed dynamic gmin stepping at one step of its vcc ramp, near 1.40 V, where the old tree's was found by Newton. Its cause is not known yet.

### cml2cmos

Run on commit 3b0c693. The bench drives the clock converter from a cml_latch at 2 GHz, biased from bias_gen and loaded with div8 as in the lane. It prints the largest terminal pair of every sg13_lv device with vdd up (`lv_pair_max_v`), with vdd at 0 V and vcc up (`lv_pair_max_v_vdd_off`), and over a DC sweep of vdd from 0 V to its corner value with the input held (`lv_pair_max_v_vdd_ramp`). The figures equal those of the run on commit 05ed998 to every printed digit. Neither the converter nor the bench changed in between, and bias_gen changed only by bringing its PTAT net out as the new vbp port, which the bench leaves unloaded.

| Corner | cm_in_v | duty_pct | lv_pair_max_v | lv_pair_max_v_vdd_off | lv_pair_max_v_vdd_ramp | Result |
|---|---|---|---|---|---|---|
| ss_cold_hv | 0.894 | 49.7 | 1.309 | 1.029 | 1.26 | pass |
| ff_hot_lv | 0.804 | 52.0 | 1.168 | 0.898 | 1.14 | pass |
| ff_hot_hv | 0.885 | 52.4 | 1.288 | 0.968 | 1.26 | pass |
| ff_rc_slow | 0.804 | 50.3 | 1.176 | 0.914 | 1.14 | pass |
| ss_rc_fast | 0.896 | 51.5 | 1.298 | 1.014 | 1.26 | pass |
| sf_hot_lv | 0.810 | 51.0 | 1.175 | 0.908 | 1.14 | pass |
| fs_hot_lv | 0.811 | 50.5 | 1.170 | 0.969 | 1.14 | pass |

Before the converter's error amplifier got its wider mirror load and recentred vref, the input common mode read 0.903 V at ss_rc_fast, 3 mV above the window.

### deser (cml2cmos, deser8, div8)

Run on commit 05ed998 and not rerun. The deck is the deserialiser bench with the locked rows, biased from bias_gen. Since then, bias_gen has only gained its vbp port, which brings out its PTAT net for offset_dac. The deserialiser does not use it and the bench leaves it open, so the circuit under test is unchanged. A word is counted from 8 ns on, so a corner shows 152 or 160 bits depending on the state in which div8 starts.

| Corner | errors | bits | setup_ps | hold_ps | word delay (ps) | cm_in_v | duty_pct | Result |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0 | 152 | 249.0 | 250.6 | 364.7 to 412.5 | 0.895 | 49.6 | pass |
| ff_hot_lv | 0 | 152 | 212.4 | 276.4 | 299.3 to 325.1 | 0.805 | 52.0 | pass |
| ff_hot_hv | 0 | 152 | 181.0 | 306.9 | 252.1 to 273.2 | 0.886 | 52.4 | pass |
| ff_rc_slow | 0 | 152 | 206.3 | 291.0 | 294.3 to 323.5 | 0.804 | 50.2 | pass |
| ss_rc_fast | 0 | 160 | 265.1 | 225.7 | 382.9 to 427.3 | 0.896 | 51.5 | pass |
| sf_hot_lv | 0 | 160 | 253.4 | 240.9 | 365.4 to 405.8 | 0.811 | 50.9 | pass |
| fs_hot_lv | 0 | 160 | 268.7 | 226.3 | 389.7 to 427.2 | 0.811 | 50.5 | pass |

The word delay after the falling word clock spans 252 to 427 ps here, against 241 to 536 ps at the locked corners, so the flow's input delays taken from the locked corners still cover the crossings.

## Commands

Each bench was run at its crossings one corner at a time. The frontend and cml2cmos runs on commit 3b0c693 and the demux runs were made with these commands:

```
signoff sim corners/crossed.toml frontend --corner ss_cold_hv,ff_hot_lv,ff_hot_hv,ff_rc_slow,ss_rc_fast,sf_hot_lv,fs_hot_lv -j 1
signoff sim corners/crossed.toml cml2cmos --corner ss_cold_hv,ff_hot_lv,ff_hot_hv,ff_rc_slow,ss_rc_fast,sf_hot_lv,fs_hot_lv -j 1
signoff sim corners/crossed.toml demux --corner CORNER -j 1 --out build/signoff/crossed.sim.demux.CORNER
```

The divider runs were made with this command, on each tree:

```
signoff sim corners/crossed.toml divider --corner ss_rc_fast_cold --out build/signoff/OUT
```

The earlier tables came from these:

```
signoff sim corners/crossed.toml input --corner ss_cold_hv,ff_hot_lv,ff_hot_hv,ff_rc_slow,ss_rc_fast,sf_hot_lv,fs_hot_lv -j 1
signoff sim corners/crossed.toml preamp --corner ss_cold_hv,ff_hot_lv,ff_hot_hv,ff_rc_slow,ss_rc_fast,sf_hot_lv,fs_hot_lv -j 1
signoff sim corners/crossed.toml clk_buf --corner ss_cold_hv,ff_hot_lv,ff_hot_hv,ff_rc_slow,ss_rc_fast,sf_hot_lv,fs_hot_lv -j 1
signoff sim corners/crossed.toml ff_retime --corner ss_cold_hv,ff_hot_lv,ff_hot_hv,ff_rc_slow,ss_rc_fast,sf_hot_lv,fs_hot_lv -j 1
signoff sim corners/crossed.toml deser --corner ss_cold_hv,ff_hot_lv,sf_hot_lv,fs_hot_lv -j 1 --out build/signoff/crossed.sim.deser.b
signoff sim corners/crossed.toml deser --corner ff_hot_hv,ff_rc_slow,ss_rc_fast -j 1 --out build/signoff/crossed.sim.deser.a
```

Nothing fails at the crossings now. The first cml2cmos circuit missed its common mode at ss_rc_fast (0.903 V against 0.85 V +/- 50 mV) and was mended, and the first demux run at ff_hot_lv was stopped by signoff's 30-minute limit for one run, because the transient is slow there, and passes with an hour.
