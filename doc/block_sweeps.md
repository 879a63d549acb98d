# Block sweeps

These tables size the write driver and the row decoder. They were made on 2026-12-23 by `python3 scripts/block_sweeps.py` (one of the three scripts of `make tables`) from the SG13G2 low-voltage MOS models and the kit's standard cells, at the five signoff corners with their passives, and they simulate the circuits in circuits/ as they stand. Every device carries the kit's junction geometry for its finger count.

The write driver is the one with local decode. It makes its own pull-down gates PDL and PDR from the shared strobes RST and WRS and the column's data bit D, so the testbenches drive RST and WRS through sg13g2_buf_2 as the sequencer does and probe PDL and PDR inside the block (xwd.pdl and xwd.pdr). The other fifteen columns load both strobes as one more write driver with m = 15, which carries their RST inverters and write-select NAND gates with the decode behind them. Their data bit is the opposite of this column's, and their bitlines sit at VSS, so their pull-downs add gate charge only.

The drawn blocks' schematics carry no wire, so the testbenches add their own estimates. Those on the column's nets are the figures of the drawn core's extraction. Those on the shared controls stand for the wire across sixteen columns, which is not drawn yet.

| Net | Wire to VSS (fF) |
|---|---|
| BL, BLB | 12.8 each |
| SL, SLB | 10 each, and 1.9 from SL to SLB |
| Q, QB of every cell | 0.3 each |
| RST, WRS, WLE, PRE_N | 6 each |

## Test gate resistance against the clamp

Small-signal resistance of one test gate with both ends at 0.4 VDD and TME high, for NMOS sizes each with the 1 um PMOS beside it. The last two rows give the clamp's 1/gm (sg13_lv_nmos W = 2 um, L = 1 um, source at 0.4 VDD, bulk at VSS, drain at VDD) at 3 uA and 12 uA. The off capacitance is the gate's share of the bitline with TME low, at tt.

| NMOS W x L (um), fingers | Off C (fF) | tt_1v20_27C (kOhm) | ss_1v08_m40C (kOhm) | ff_1v32_125C (kOhm) | sf_1v08_m40C (kOhm) | fs_1v08_125C (kOhm) |
|---|---|---|---|---|---|---|
| 2 x 0.13, 1 | 2.56 | 1.52 | 5.44 | 0.84 | 4.02 | 1.69 |
| 1 x 1, 1 | 1.65 | 6.60 | 8.26 | 5.13 | 7.22 | 10.02 |
| 2 x 1, 1 | 2.56 | 3.28 | 3.87 | 3.08 | 3.44 | 5.14 |
| 3 x 1, 2 | 2.73 | 2.23 | 2.65 | 2.21 | 2.35 | 3.49 |
| 4 x 1, 2 | 3.38 | 1.66 | 1.94 | 1.72 | 1.72 | 2.62 |
| 8 x 1, 2 | 6.02 | 0.80 | 0.90 | 0.89 | 0.81 | 1.28 |
| clamp 1/gm at 3 uA | | 21.28 | 17.47 | 27.71 | 17.37 | 27.80 |
| clamp 1/gm at 12 uA | | 8.84 | 7.40 | 11.39 | 7.34 | 11.46 |

For about the same off capacitance, the minimum-length 2 um gate has twice the resistance of the 3 um x 1 um gate at the cold corners. The chosen 3 um x 1 um NMOS stays at 0.36 of the clamp's 1/gm at 12 uA or less at every corner.

## Bitline reset against pull-down width

The column (sixteen cells, sense amplifier, precharge, clamp_bias on 10 uA, with the wire above) with circuits/write_driver.sp, its pull-downs XMPDL and XMPDR set to each width. RST is the sequencer's reset window, the buffered clock and not tap_b of one sg13g2_dlygate4sd3_1 in a sg13g2_nor2b_1, through sg13g2_buf_2. WRS is held low through its own buffer. PRE_N falls with the clock through sg13g2_buf_4, so the clamp feeds the bitline during the reset. BL starts at VDD and BLB at 0.4 VDD. Pulse is the width of PDL at 50%, reach is the time from PDL at 50% to BL at 10% of VDD, and the levels are taken as PDL falls through 50%. Skew is the time from PDL's fall to PDR's fall, both at 50%.

| Corner | W (um) | Pulse (ps) | Reach (ps) | BL at end (mV) | BLB at end (mV) | Skew (ps) |
|---|---|---|---|---|---|---|
| tt_1v20_27C | 1 | 262 | 144 | 126 | 125 | 0.0 |
| tt_1v20_27C | 1.5 | 264 | 95 | 89 | 88 | -0.0 |
| tt_1v20_27C | 2 | 265 | 77 | 67 | 66 | -0.0 |
| tt_1v20_27C | 3 | 268 | 62 | 44 | 44 | -0.0 |
| ss_1v08_m40C | 1 | 262 | - | 193 | 164 | 0.9 |
| ss_1v08_m40C | 1.5 | 263 | 164 | 118 | 97 | 0.8 |
| ss_1v08_m40C | 2 | 265 | 131 | 78 | 68 | 0.8 |
| ss_1v08_m40C | 3 | 267 | 108 | 50 | 45 | 1.4 |
| ff_1v32_125C | 1 | 276 | 107 | 98 | 98 | 0.0 |
| ff_1v32_125C | 1.5 | 277 | 73 | 68 | 68 | 0.0 |
| ff_1v32_125C | 2 | 278 | 59 | 51 | 51 | 0.0 |
| ff_1v32_125C | 3 | 280 | 46 | 32 | 32 | 0.0 |
| sf_1v08_m40C | 1 | 278 | - | 169 | 164 | 0.1 |
| sf_1v08_m40C | 1.5 | 281 | 138 | 115 | 111 | -0.1 |
| sf_1v08_m40C | 2 | 283 | 106 | 87 | 85 | -0.1 |
| sf_1v08_m40C | 3 | 287 | 83 | 62 | 61 | -0.1 |
| fs_1v08_125C | 1 | 361 | 177 | 101 | 101 | 0.0 |
| fs_1v08_125C | 1.5 | 363 | 119 | 71 | 70 | 0.0 |
| fs_1v08_125C | 2 | 364 | 96 | 53 | 53 | -0.0 |
| fs_1v08_125C | 3 | 367 | 77 | 34 | 34 | -0.0 |

## Write

The same column with circuits/write_driver.sp and circuits/row_decoder.sp. Every cell holds Q high, and row 15 is written low over the wordline window (tap_c and not tap_d, two sg13g2_dlygate4sd3_1). WRS is high over the window and D is low, so the write driver's decode turns on PDL alone. The testbench starts after the reset, so RST stays low and the bitlines start from their set levels. WL15 is driven by the decoder from a sg13g2_buf_4 on WLE and loaded by the other fifteen columns' access gates, sized as in circuits/bitcell.sp. BLB floats from the level it starts at. Flip is the time from WL15 at 50% to QB at 50%. The final levels are read at 2.9 ns, after the wordline has closed, and PDR peak is the highest level on PDR, which must stay off in a write of 0.

| Corner | BLB at the start | Window (ps) | Flip (ps) | Q (mV) | QB (mV) | Q of row 14 (mV) | PDR peak (mV) |
|---|---|---|---|---|---|---|---|
| tt_1v20_27C | VSS, after a write of the opposite value | 658 | 517 | 0 | 1200 | 1200 | 5 |
| tt_1v20_27C | V_BL, after a read | 658 | 461 | 0 | 1200 | 1200 | 5 |
| tt_1v20_27C | VDD, after test mode with the pads at VDD | 658 | 415 | 0 | 1200 | 1200 | 5 |
| ss_1v08_m40C | VSS, after a write of the opposite value | 802 | 764 | 0 | 1080 | 1080 | 3 |
| ss_1v08_m40C | V_BL, after a read | 801 | 579 | 0 | 1080 | 1080 | 3 |
| ss_1v08_m40C | VDD, after test mode with the pads at VDD | 801 | 556 | 0 | 1080 | 1080 | 3 |
| ff_1v32_125C | VSS, after a write of the opposite value | 623 | 654 | 0 | 1320 | 1320 | 7 |
| ff_1v32_125C | V_BL, after a read | 623 | 612 | 0 | 1320 | 1320 | 7 |
| ff_1v32_125C | VDD, after test mode with the pads at VDD | 623 | 512 | 0 | 1320 | 1320 | 7 |
| sf_1v08_m40C | VSS, after a write of the opposite value | 706 | 592 | 0 | 1080 | 1080 | 4 |
| sf_1v08_m40C | V_BL, after a read | 705 | 509 | 0 | 1080 | 1080 | 4 |
| sf_1v08_m40C | VDD, after test mode with the pads at VDD | 705 | 481 | 0 | 1080 | 1080 | 4 |
| fs_1v08_125C | VSS, after a write of the opposite value | 894 | 689 | 0 | 1080 | 1080 | 4 |
| fs_1v08_125C | V_BL, after a read | 894 | 601 | 0 | 1080 | 1080 | 4 |
| fs_1v08_125C | VDD, after test mode with the pads at VDD | 894 | 538 | 0 | 1080 | 1080 | 4 |

## Bitline loading by the write driver

Small-signal capacitance at 100 MHz and 0.4 VDD on BL with RST, WRS, D and TME low, so that PDL and PDR are low, and the pads at 0.4 VDD, for the whole column of the reset table with its latch nodes held at VDD, and for circuits/write_driver.sp alone. At 100 MHz the clamp_bias loop no longer holds VCLAMP, and its decoupling does, as during a read. The leakage is what flows from BL to an off test gate whose pad sits at VSS, and from a pad at VDD into BLB.

| Corner | Column C_BL (fF) | Write driver (fF) | Leakage, pad at VSS (nA) | Leakage, pad at VDD (nA) |
|---|---|---|---|---|
| tt_1v20_27C | 28.9 | 3.74 | 0.60 | 0.03 |
| ss_1v08_m40C | 30.3 | 3.80 | 0.00 | 0.00 |
| ff_1v32_125C | 27.8 | 3.68 | 82.21 | 10.40 |
| sf_1v08_m40C | 29.1 | 3.77 | 0.00 | 0.00 |
| fs_1v08_125C | 29.1 | 3.80 | 44.88 | 0.62 |

## Row decoder

The decoder gets its address from the sequencer's sg13g2_dfrbpq_1 flops behind the sg13g2_buf_2 clock buffer and WLE from a sg13g2_buf_4 with 6 fF of wire. Every wordline carries one bitcell and the access gates of fifteen more columns as two devices of fifteen fingers, with the bitlines at 0.4 VDD. One wordline with its wire is 27.4 fF at ss, small-signal at mid-rail. At ss a gate of L = 0.13 um is 1.27 fF/um off and 1.94 fF/um in inversion for the NMOS, 1.07 and 1.62 fF/um for the PMOS. The address runs 0, 15, 5, 10 with WLE low, and then 15, 0, 6, 9 and 9 with a 1 ns WLE pulse after each clock. On and off are the largest delays from WLE at 50% to the selected wordline at 50%, and the edge is its 10% to 90% rise. Idle is the highest wordline while the address changes with WLE low, unselected the highest unselected wordline during the pulses. The supply is the decoder's charge over one access at 100 MHz, after a change of all four address bits and on an unchanged address. Address is the time from the clock pin to the predecode line P1_3 after the change from 10 to 15.

### Variants at ss_1v08_m40C

Sizes are in um, NAND3 PMOS and NMOS, then driver PMOS and NMOS.

| Variant | On (ps) | Off (ps) | Edge (ps) | Idle (mV) | Unselected (mV) | Supply, changed (uA) | Supply, same (uA) | Address (ps) |
|---|---|---|---|---|---|---|---|---|
| WLE at the bottom of the stack: 1, 1.6; 3, 2 | 253 | 263 | 127 | 0.6 | 1.0 | 15.3 | 5.5 | 614 |
| smaller NAND3, weaker driver NMOS: 0.8, 1.2; 3, 1.5 | 198 | 246 | 130 | 0.4 | 0.5 | 13.8 | 4.8 | 610 |
| smaller NAND3, larger driver: 0.8, 1.2; 4, 2 | 206 | 250 | 117 | 0.4 | 0.5 | 14.2 | 5.2 | 610 |
| smaller NAND3 PMOS, weaker driver NMOS: 0.8, 1.6; 3, 1.5 | 178 | 256 | 123 | 0.4 | 0.6 | 14.4 | 4.8 | 616 |
| weaker NAND3 pull-down, smaller driver: 1, 1.2; 2.5, 1.5 | 208 | 223 | 147 | 0.4 | 0.4 | 13.9 | 4.7 | 614 |
| circuits/row_decoder.sp | 192 | 226 | 126 | 0.3 | 0.4 | 14.8 | 5.1 | 620 |

### circuits/row_decoder.sp at every corner

| Corner | On (ps) | Off (ps) | Edge (ps) | Idle (mV) | Unselected (mV) | Supply, changed (uA) | Supply, same (uA) | Address (ps) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 120 | 144 | 101 | 0.4 | 0.5 | 17.3 | 6.0 | 397 |
| ss_1v08_m40C | 192 | 226 | 126 | 0.3 | 0.4 | 14.8 | 5.1 | 620 |
| ff_1v32_125C | 90 | 107 | 86 | 0.6 | 0.8 | 20.7 | 7.7 | 291 |
| sf_1v08_m40C | 151 | 178 | 99 | 0.4 | 0.5 | 15.1 | 5.1 | 489 |
| fs_1v08_125C | 158 | 186 | 144 | 0.4 | 0.6 | 15.9 | 5.8 | 505 |
| ss_1v08_m40C, 256 bitcells | 195 | 228 | 130 | 1.4 | 0.4 | 15.0 | 5.2 | 620 |

The last row replaces the lumped access gates with fifteen more bitcells on every wordline.
