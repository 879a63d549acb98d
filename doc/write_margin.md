# Write margin

A write turns on one write-driver pull-down for the wordline window, BL to write a 0 and BLB to write a 1, while the other bitline floats on its clamp. The access device on the driven side pulls its storage node down against the pull-up, and the access device on the floating side lifts the other storage node from the bitline's restore level. The cell must flip statically, so that a write never depends on the last picoseconds of the window or on the floating bitline's charge.

We take the static write margin as a wordline margin. The write driver holds one bitline low (WRS high, D set, RST low), the other bitline sits where the reset and restore leave it, on its clamp with the latch node precharged, and the selected wordline is ramped slowly from VSS. The margin is VDD less the wordline voltage at which Q and QB cross. A positive margin means the cell flips before the wordline reaches VDD. Both directions are measured, 0 into a cell that holds 1 and 1 into a cell that holds 0, and the figure is the smaller. The limit is 0 mV at every corner.

An earlier check took a DC margin with QB held at VSS (the trip point of the unloaded inverter less the level the access pulls Q to), which read -75 mV at ff. It leaves out the floating bitline, which the column always restores before a write, so it is not used.

## Testbench

benches/write.sp contains two copies of column_core on the same wordlines and strobes, with one clamp_bias fed by the 10 uA bench current through 10 MOhm and 1 pF. Row 15 is written in both.

| Copy | D | Row 15 before | Other rows | Driven bitline | Floating bitline |
|---|---|---|---|---|---|
| XWRITE0 | 0 | 1 | 0 | BL | BLB |
| XWRITE1 | 1 | 0 | 1 | BLB | BL |

The strobes come from sg13g2_buf_4 cells driven with 100 ps edges. RST is high from 0.2 ns to 1.2 ns, WRS rises at 2 ns, and WL15 ramps from 3 ns at VDD per 100 ns through 1 kOhm. The unselected wordlines are held low by a buffer, SAE and TME are low, and the test pads sit at VSS through 1 kOhm and 2 pF. The ramp runs on to 1.25 VDD, so a cell that needs more than VDD still flips and reads a negative margin instead of giving no figure. The crossing is only looked for on the ramp, so a cell that lost its value before the ramp has no figure and the run fails. A run takes about 7 s.

| Figure | Meaning |
|---|---|
| write0_margin_mv | VDD less WL15 at the crossing of Q and QB, writing 0 |
| write1_margin_mv | the same, writing 1 |
| write_margin_mv | the smaller of the two, judged by the write_margin row |
| driven_bl_0_mv, driven_bl_1_mv | driven bitline at the crossing |
| floating_bl_0_mv, floating_bl_1_mv | floating bitline at the crossing |

PRE_N is held low through the whole ramp. In the column PRE_N rises as the wordline opens, and the latch node's charge keeps the floating bitline up for the 0.6 ns window. Over a 100 ns ramp that charge drains through the clamp into the cell, so with PRE_N released at the start of the ramp the floating bitline fell to 131 mV at ff (78 mV at sf) by the flip and the margin read 31 mV (71 mV). That figure follows the ramp rate instead of the cell, so we hold the latch node at VDD.

Note that the driven bitline does not reach VSS. Its clamp keeps feeding it from the precharged latch node, and the pull-down settles at 53 to 74 mV while it sinks that current. This costs about 100 mV of margin. In a copy of the deck with the driven bitline held at VSS by a source, ff gave 223 mV and sf 178 mV. In the column the driven side's latch node is released with the floating side's and drains into its bitline early in the window, so the testbench is pessimistic here.

A faster ramp reads a smaller margin, because the cell slows down near its flip point and the crossing lags the wordline. At ff the margin was 116, 123, 126 and 132 mV for ramps of 100 ns, 250 ns, 375 ns and 1 us per VDD, and at sf 101, 105, 107 and 110 mV. We keep the 100 ns ramp, which is 9 to 17 mV pessimistic and keeps the mismatch runs short. A maximum step of 50 ps instead of 200 ps moved the figure by 1 mV.

## Results

Schematic, without mismatch, from `signoff sim signoff/datasensecolumn.toml write --corner tt_1v20_27C,ss_1v08_m40C,ff_1v32_125C,sf_1v08_m40C,fs_1v08_125C -j 2 --out build/write_corners` on 2026-12-23. The block schematics carried no estimated wire loads in this run and the drawn core was not extracted, so the storage nodes and bitlines see device capacitance only. Both directions give the same figure because the schematic is symmetric.

| Corner | WL15 at the flip (V) | write0_margin_mv | write1_margin_mv | write_margin_mv | Driven bitline (mV) | Floating bitline (mV) |
|---|---|---|---|---|---|---|
| tt_1v20_27C | 1.021 | 179.2 | 179.2 | 179.2 | 66.6 | 506.4 |
| ss_1v08_m40C | 0.939 | 141.3 | 141.3 | 141.3 | 53.0 | 482.4 |
| ff_1v32_125C | 1.204 | 115.7 | 115.7 | 115.7 | 66.3 | 549.9 |
| sf_1v08_m40C | 0.979 | 100.7 | 100.7 | 100.7 | 73.8 | 467.6 |
| fs_1v08_125C | 0.852 | 227.5 | 227.5 | 227.5 | 56.3 | 500.5 |

The least margin is at sf, where the PMOS pull-up is fast and the NMOS access device slow, and ff comes next.

## Mismatch

`make write-mismatch` runs the testbench with 30 fixed-seed mismatch samples at ff (1.32 V, 125 C, passives bcs) and at sf (1.08 V, -40 C), from records/write_mismatch.toml. Every sample must have a positive margin. The mean and sigma rows are printed and gate nothing, and the sigma row's bound of 30 mV is a third of a 90 mV mean. The two copies draw their own mismatch, so each sample's figure is the smaller of two independent writes.

Run on 2026-12-23 as `make write-mismatch` (`signoff run records/write_mismatch.toml -j 2 --out build/write_mismatch`), schematic, 3.5 minutes on two cores. records/write_mismatch.toml has since moved to the extracted column core, and that run has not been repeated on it. The sigma is the sample standard deviation.

| Corner | Least (mV) | Mean (mV) | Sigma (mV) | Greatest (mV) | Mean over sigma |
|---|---|---|---|---|---|
| ff_1v32_125C | 33.5 | 96.6 | 28.4 | 158.2 | 3.4 |
| sf_1v08_m40C | 54.0 | 92.1 | 13.3 | 120.3 | 6.9 |

Each direction alone had a mean of 115.0 mV (writing 0) and 114.8 mV (writing 1) at ff with a sigma of 32.0 and 30.0 mV, and 100.5 and 99.8 mV at sf with 12.9 and 15.6 mV. Every sample flipped before the wordline reached VDD. At ff the mean is only 3.4 sigma above zero, which leaves little for the tail of a 256-cell macro and for the drawn storage-node wiring. The figures are from the schematic, without the extracted core.
