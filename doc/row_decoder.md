# row_decoder

The row decoder turns the registered address A3..A0 into one of sixteen wordlines while WLE is high, and it is shared by the sixteen columns of the macro. It is static CMOS in three levels. Address inverters and two 2-to-4 predecoders (NAND2 and inverter) make the one-hot groups P0_0..P0_3 from A1 A0 and P1_0..P1_3 from A3 A2. Each row then has a NAND3 of its two predecode lines and WLE, followed by an inverter that drives the wordline across all sixteen columns.

WLE enters only at the last gate before the driver. While WLE is low every row NAND3 holds its output high through the WLE PMOS, so no wordline can move when the address changes, whatever order the address bits arrive in. The address is registered at the clock edge and reaches the predecode lines 0.62 ns after the clock pin at ss, while the sequencer raises WLE only at tap_c, three delay cells after the clock. During the wordline window only WLE switches.

In the row NAND3, WLE drives the NMOS next to the output. In the selected row the two predecode inputs are already high, so the lower part of the stack is discharged before WLE rises and only the output node has to fall. With WLE at the bottom of the stack the same sizes gave 253 ps instead of 192 ps at ss.

| Port | Direction | Meaning |
|---|---|---|
| A0..A3 | in | row address from the sequencer's flops (sg13g2_dfrbpq_1) |
| WLE | in | wordline enable from a sg13g2_buf_4, high opens the addressed row |
| WL0..WL15 | out | wordlines, each across sixteen columns |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Load

Each wordline carries 32 access gates (sg13_lv_nmos 0.15 um x 0.7 um, two per cell in sixteen columns) and about 60 um of wire across the macro. The wire is placed in this block as 9 fF per wordline, at the 0.15 fF/um that the column uses for its control wires. With its wire a wordline is 27.4 fF at ss (small-signal, at mid-rail). WLE carries sixteen NAND3 inputs and 8 fF of wire inside the block, and each predecode line four NAND3 inputs and 4 fF.

## Sizes

| Devices | Size | Reason |
|---|---|---|
| row_decoder_driver | PMOS W = 3 um, NMOS W = 2 um, two fingers each | stage effort near 3 into the wordline, WL rises and falls at similar speed |
| row_decoder_nand3 | PMOS W = 1 um, NMOS W = 1.6 um, WLE next to the output | stage effort near 3.5 into the driver, and a moderate load on WLE |
| row_decoder_predriver | PMOS 1.5 um, NMOS 0.75 um | drives four NAND3 inputs and the predecode wire, settling well ahead of WLE |
| row_decoder_nand2 | PMOS 0.6 um, NMOS 0.8 um | off the timed path |
| row_decoder_inv | PMOS 1 um, NMOS 0.5 um | off the timed path |

The timed path is WLE through the NAND3 and the driver. We sized it from the fan-out-of-4 delay in doc/device_tables.md. At ss the FO4 inverter takes 101.5 ps, so the delay unit is about 20 ps for an inverter with a parasitic delay of one. At ss a gate of L = 0.13 um is 1.27 fF/um off and 1.94 fF/um in inversion for the NMOS, and 1.07 and 1.62 fF/um for the PMOS. Taking the mean over a transition, about 1.6 and 1.35 fF/um, the driver's input is about 7.3 fF and a NAND3 input about 3.9 fF. The driver's stage effort was then 20.6/7.3, about 2.8, with the first bitcell's smaller access gates (20.6 fF a wordline), and is 27.4/7.3, about 3.8, with the present ones. The NAND3 has a logical effort of about 1.8 at these sizes (an inverter of equal drive would have a 0.53 um NMOS and a 1 um PMOS), so its stage effort is about 1.8 x 7.3/3.9, or 3.4. With parasitic delays of 3 for the NAND3 and 1 for the driver, the estimate is (3.4 + 3 + 2.8 + 1) x 20 ps, about 204 ps, against 189 ps simulated.

A smaller NAND3 (0.8 um, 1.2 um) with a 1.5 um driver NMOS rose in 194 ps but fell in 224 ps, and with a 4 um and 2 um driver both edges were slower (203 ps and 233 ps), because the NAND3 then sees more load. A 0.8 um NAND3 PMOS with a 1.5 um driver NMOS gained 14 ps on the rising edge and lost 24 ps on the falling one. The falling edge matters because the wordline closes as SAE rises, so the balanced sizes were kept.

## Results

The testbench gives the decoder its address from four sg13g2_dfrbpq_1 flops behind the sequencer's sg13g2_buf_2 clock buffer (with three more flops on that clock, as in the sequencer), and WLE from a sg13g2_buf_4 through 6 fF of wire. Every wordline carries one bitcell and the access gates of fifteen more columns, lumped as two fifteen-finger devices, with all bitlines at 0.4 VDD. The address steps through 0, 15, 5 and 10 with WLE low, then through 15, 0, 6, 9 and 9 with a 1 ns WLE pulse after each clock, one clock every 4 ns.

| Corner | WLE to WL rise (ps) | WLE to WL fall (ps) | WL 10% to 90% (ps) | Clock pin to predecode (ps) | Unselected WL, highest (mV) |
|---|---|---|---|---|---|
| tt_1v20_27C | 120 | 144 | 101 | 397 | 0.5 |
| ss_1v08_m40C | 192 | 226 | 126 | 620 | 0.4 |
| ff_1v32_125C | 90 | 107 | 86 | 291 | 0.8 |
| sf_1v08_m40C | 151 | 178 | 99 | 489 | 0.5 |
| fs_1v08_125C | 158 | 186 | 144 | 505 | 0.6 |

Delays run from WLE at 50% to the selected wordline at 50%, and each is the largest over the five pulses. The predecode time runs from the clock pin to P1_3 after the address changes from 10 to 15. The last column is the highest level on any unselected wordline during the pulses. While the address changed with WLE low, no wordline rose above 0.6 mV at any corner.

At ss we repeated the run with fifteen real bitcells on every wordline in place of the lumped gates (256 cells). The rise took 195 ps and the fall 228 ps, and the wordlines stayed below 1.4 mV while the address changed.

| Corner | Supply at 100 MHz, all address bits changed (uA) | Supply at 100 MHz, same address (uA) |
|---|---|---|
| tt_1v20_27C | 17.3 | 6.0 |
| ss_1v08_m40C | 14.8 | 5.1 |
| ff_1v32_125C | 20.7 | 7.7 |
| sf_1v08_m40C | 15.1 | 5.1 |
| fs_1v08_125C | 15.9 | 5.8 |

The supply figures are the decoder's own charge over one access, from the clock edge through the WLE pulse, scaled to one access every 10 ns. They exclude WLE's own load, which the sequencer's buffer supplies. A change of all four address bits costs about 11 uA at tt on top of the wordline, so the decoder's share of the column's supply current depends on how far the address moves between accesses. Taking that cost as proportional to the bits changed, two bits give about 11.7 uA at tt, just inside the decoder's 12 uA share of the supply budget. The column's power testbench gives the figure for its own sequence.

## Runs

Every figure above, apart from the FO4 delay quoted from doc/device_tables.md, comes from `python3 scripts/block_sweeps.py`, which simulates circuits/row_decoder.sp at all five corners, and copies of it with other NAND3 and driver sizes at ss_1v08_m40C, and writes its tables to doc/block_sweeps.md. The runs are schematic only, without mismatch.

In the whole column, `signoff sim signoff/datasensecolumn.toml pattern --corner sf_1v08_m40C` gave errors = 0 at 1.08 V and at 1.0 V, and in `signoff sim signoff/datasensecolumn.toml testmode --corner ss_1v08_m40C` no wordline rose above 3.2 mV. Both were schematic runs. The other benches and corners were not run with these sizes.
