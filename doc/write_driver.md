# write_driver

The write driver is the only block that pulls a bitline down. It holds one NMOS pull-down on each bitline, XMPDL on BL and XMPDR on BLB, and decodes their gates PDL and PDR locally from two strobes that the sequencer shares among all sixteen columns of the macro and from the column's own registered data bit D:

| Gate | On when |
|---|---|
| PDL (pulls BL low) | RST, or WRS and D = 0 |
| PDR (pulls BLB low) | RST, or WRS and D = 1 |

Every access starts with RST high for the reset window, which runs from the buffered clock to tap_b of the sequencer's delay chain (one sg13g2_dlygate4sd3_1). Both bitlines then start the restore from the same low level, whatever the previous access left on them, and the clamps lift them together. A write raises WRS for the wordline window, and each column pulls down the side that its own bit writes low, while the other bitline floats on its clamp. The sixteen columns of a word therefore take sixteen different bits in one access. An earlier version decoded PDL and PDR once in the sequencer and shared them, so every column wrote the same bit.

Both sides are built from the same two NAND gates and share one RST inverter, so the reset releases BL and BLB together. With the decode in the sequencer, PDL and PDR left through different synthesised gates and the reset let go of the two sides about 50 ps apart at ss, 125 C.

The block also holds the test transmission gates from TPA to BL and from TPB to BLB, which conduct while TME is high. TME is shared by all sixteen columns, so each column buffers it locally. An inverter on TME makes TMEB for the PMOS halves, and a second inverter on TMEB makes TMEL for the NMOS halves. The shared net then sees one small inverter per column instead of the NMOS gates' 55 fF.

| Port | Direction | Meaning |
|---|---|---|
| BL, BLB | inout | bitlines of the column |
| RST | in | reset strobe, shared by the sixteen columns |
| RSTB | out | inverted reset strobe, to the sense amplifier's isolation gate |
| WRS | in | write strobe, shared by the sixteen columns |
| D | in | this column's registered data bit |
| TME | in | test gate enable, high joins TPA to BL and TPB to BLB |
| TPA, TPB | analog | test pads, forced by the tester through 50 Ohm with 2 pF of pad and probe |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Sizes

| Devices | Size | Reason |
|---|---|---|
| XMPDL, XMPDR | NMOS W = 1.5 um, L = 0.13 um, two fingers | reaches 10% of VDD from VDD within the reset pulse at every corner (164 ps of 263 ps at ss), with the least gate load on PDL and PDR |
| XMTNA, XMTNB | NMOS W = 3 um, L = 1 um, two fingers | long channel for its lower threshold, 2.2 to 3.5 kOhm at 0.4 VDD, at most 0.36 of the clamp's 1/gm at 12 uA |
| XMTPA, XMTPB | PMOS W = 1 um, L = 0.13 um | passes the top of the pad range, where the NMOS turns off |
| XMIN, XMIP | NMOS 0.7 um, PMOS 1.4 um | TMEB for the two PMOS gates and the local inverter, about 4 fF on the shared TME |
| XMLN, XMLP | NMOS W = 1 um, PMOS W = 3 um, two fingers each | TMEL for the two NMOS gates, 10% to 90% in 109 to 114 ps at ss, 1.08 V, -40 C |
| XMRN, XMRP | NMOS 0.7 um, PMOS 1.4 um | RSTB, the only load a column puts on the shared RST; it drives both pull-down NAND gates and the sense amplifier's isolation NAND, about 8 um of gate |
| NAND gates of WRS with D and DB | NMOS 0.6 um in series, PMOS 0.6 um | two small inputs a column on the shared WRS |
| NAND gates of RSTB with NL and NR | NMOS 1 um in series, PMOS 1.5 um | drive the 1.5 um pull-down gate within the first third of the reset window at ss |

Each bitline connects to the shared middle drain of its two-finger devices, which keeps the junction on the bitline small. other_columns carries the same decode and pull-downs for the other fifteen columns, with their data bit inverted from this column's, so RST and WRS see the macro's load in the column testbenches and every written word has bits that differ.

## Reset

PRE_N falls with the clock, so the latch nodes are precharged during the reset and the clamp, with its gate at VCLAMP, feeds current into the bitline that the pull-down is discharging. The bitline therefore settles where the pull-down sinks the clamp's current instead of at VSS. What the read needs is that both sides end at the same level whatever they started from.

The pull-down was first sized at 2 um against the first sequencer's 0.2 ns reset window. That window proved too short to pass the buffers at all (doc/design_notes.md), and the reset is now one sg13g2_dlygate4sd3_1 long. The pull-downs were then cut to 1.5 um, because their gates in all sixteen columns were a large part of the supply current. The sweep of doc/block_sweeps.md, run again with the local decode, RST through sg13g2_buf_2 and the other fifteen columns on the strobes, gives for 1.5 um:

| Corner | PDL pulse (ps) | BL to 10% of VDD (ps) | BL, BLB at the end (mV) |
|---|---|---|---|
| tt_1v20_27C | 264 | 95 | 89, 88 |
| ss_1v08_m40C | 263 | 164 | 118, 97 |
| ff_1v32_125C | 277 | 73 | 68, 68 |
| sf_1v08_m40C | 281 | 138 | 115, 111 |
| fs_1v08_125C | 363 | 119 | 71, 70 |

BL starts at VDD and BLB at 0.4 VDD, the hardest case. The pulse is PDL's width at 50%, and the time runs from PDL at 50%. The end levels are taken as PDL falls through 50%. At ss the two sides end 21 mV apart from these starting levels, which the restore then closes, since both clamps lift their bitlines from there (the read bench's dv_balance_mv, a few mV at every corner, is the figure that matters).

### Reset through the local decode

With the decode in each column, the reset passes the sequencer's RST buffer, the local RST inverter and a NAND gate before it reaches the pull-down. We checked the pulse at the two ends from waveforms of scratch copies of the signoff decks (the read testbench at ss, 1.08 V, 125 C and the pattern testbench at ff, 1.32 V, 125 C, first cycles only, schematic):

| Corner | RST at 50% (ns after CLK) | PDL and PDR at 50% (ns after CLK) | BL to 10% of VDD | BL, BLB at release (mV) |
|---|---|---|---|---|
| ss_1v08_m40C at 125 C | 0.64 to 1.12 | 0.85 to 1.32 | within 0.2 ns | equal within 1 mV |
| ff_1v32_125C | 0.31 to 0.61 | 0.40 to 0.69 | 21 to 51 ps | 68, 68 to 71, 71 |

PDL and PDR rise and fall together to the picosecond at both corners, as they come from the same gates.

## Write

The cell's access device against its pull-up decides a write. The pull-down only has to bring the bitline near VSS and hold it there against the cell's current. The hardest case is a write right after a write of the opposite value, because the floating bitline is then still at VSS and holds the other storage node down through its access device until the cell tips. The sweep of doc/block_sweeps.md writes a 0 into a cell holding a 1 with BLB starting at VSS, at V_BL and at VDD, with WRS and D through the local decode and the wordline from circuits/row_decoder.sp, over the read's window of two sg13g2_dlygate4sd3_1. The cell flipped in every case and held the new value after the wordline closed, with the unselected cell on the same bitlines unchanged, but the flip took most of that window:

| Corner | Window (ps) | Flip with BLB at VSS (ps) | Flip with BLB at V_BL (ps) |
|---|---|---|---|
| tt_1v20_27C | 658 | 517 | 461 |
| ss_1v08_m40C | 802 | 764 | 579 |
| ff_1v32_125C | 623 | 654 | 612 |
| sf_1v08_m40C | 706 | 592 | 509 |
| fs_1v08_125C | 894 | 689 | 601 |

The flip runs from WL at 50% to the rising storage node at 50%. At ff with BLB at VSS the storage node crossed mid-rail after the wordline had closed, and the cell finished the flip on its own. The pull-down turns on three gates after WRS, behind the decoder's two on the wordline, and the access device is long for read stability, so the sequencer now keeps the wordline and WRS open to tap_f in a write, twice this window. The sweep itself still uses the read's window and was not run again with the write's.

## Test gates

The test gates sit at mid-rail, where at 1.08 V and -40 C a minimum-length NMOS and PMOS are both near threshold. The NMOS threshold falls with channel length in this kit (0.585 V at 0.13 um against 0.385 V at 1 um at ss, -40 C with V_SB = V_BL, from doc/device_tables.md), so the NMOS is 1 um long and carries the gate at mid-rail. The PMOS hardly conducts there in the cold and is kept at 1 um wide to limit its junction on the bitline.

In test mode each clamp draws its current, a few uA up to 12 uA, from its pad through the gate. The gate must stay well below the clamp's 1/gm so that the bitline follows the pad and the pad-to-latch gain does not move much over corners. For about the same off capacitance, a 2 um gate at minimum length has twice the resistance of the chosen one at the cold corners.

| Corner | Gate at 0.4 VDD (kOhm) | Clamp 1/gm at 12 uA (kOhm) | Ratio |
|---|---|---|---|
| tt_1v20_27C | 2.23 | 8.84 | 0.25 |
| ss_1v08_m40C | 2.65 | 7.40 | 0.36 |
| ff_1v32_125C | 2.21 | 11.39 | 0.19 |
| sf_1v08_m40C | 2.35 | 7.34 | 0.32 |
| fs_1v08_125C | 3.49 | 11.46 | 0.30 |

At 12 uA the gate drops about 32 mV at ss. The drop is common to both sides, so only the difference between the two gates' resistances reaches the trip point.

## Bitline loading

With RST, WRS and TME low the block adds 3.7 to 3.8 fF to each bitline, out of a C_BL of 27.8 to 30.3 fF for the whole column (sixteen cells, wire, clamp with its gate-source capacitance and this block). An off test gate with its pad at VSS takes at most 82 nA from the bitline (ff, 125 C), and a pad at VDD feeds at most 10 nA into it, against the I_cell target of at least 12 uA.

## Runs

Every figure above, apart from the thresholds quoted from doc/device_tables.md, comes from `python3 scripts/block_sweeps.py`, which simulates circuits/write_driver.sp (and, for the reset sweep, copies of it with other pull-down widths) at all five corners and writes its tables to doc/block_sweeps.md. The columns in these testbenches are built from circuits/bitcell.sp, precharge.sp, sense_amp.sp and clamp_bias.sp as they stand, with RST, WRS, PRE_N and WLE made by the kit's cells as the sequencer makes them and the wire estimates that doc/block_sweeps.md lists. The testbenches are schematic only, without mismatch.

The TMEL rise time comes from a copy of the deck of `signoff sim signoff/datasensecolumn.toml testmode --corner ss_1v08_m40C` on the extracted core, run to the second firing (doc/design_notes.md). The whole column's pattern and testmode testbenches carry these sizes at every corner on the extracted core, and their figures are in the README's results table.
