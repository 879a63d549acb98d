# Sequencer

The sequencer in rtl/sequencer.sv turns every rising CLK edge into one access of the column. It registers A, WE, D and TM on that edge and sends the buffered clock down a chain of kit delay cells. Each phase control is a window between two taps of the chain (the buffered clock counts as the first), on from an earlier tap and off from a later one, gated by the registered mode. Nothing is cleared by its own output and there is no reset pin, so the first clock edge defines every output except Q, which the first read defines.

| Port | Direction | Meaning |
|---|---|---|
| CLK | in | starts an access on its rising edge |
| A[3:0], WE, D, TM | in | row address, write enable, write data, test mode |
| OUT, OUTB | in | sense amplifier outputs, both low until the latch resolves |
| A_R[3:0] | out | registered address to the row decoder |
| WLE | out | wordline enable |
| PRE_N | out | latch-node precharge, active low |
| SAE | out | sense enable |
| RST | out | reset strobe, both bitline pull-downs of every column |
| WRS | out | write strobe; each column pulls the side its own bit writes low |
| D_R | out | registered data bit of this column |
| TME | out | test gates to the pads |
| Q | out | data out |
| RDY | out | low while an access runs |

PRE_N, SAE, WLE and TME each have a sg13g2_buf_4, because PRE_N and SAE are shared by all sixteen columns of the macro and WLE and TME drive wide gates. RST, WRS, Q and RDY have a sg13g2_buf_2. RST and WRS are shared too, but each column puts only a small inverter or two small NAND inputs on them, because the pull-downs are decoded in each write_driver. The buffers were sg13g2_buf_8 at first, and we halved them because their own switching was a large share of the supply current.

## Tap chain

The clock passes a sg13g2_buf_2 and then the delay cells below. The delay cells and all buffers are instantiated in the RTL, so synthesis keeps them as they are. The number of cells in each segment is a module parameter.

| Tap | Cells from the previous tap | Parameter |
|---|---|---|
| clock | sg13g2_buf_2 | |
| tap_b | 1 x sg13g2_dlygate4sd3_1 | CLK_TO_B |
| tap_c | 1 x sg13g2_dlygate4sd3_1 | B_TO_C |
| tap_d | 2 x sg13g2_dlygate4sd3_1 | C_TO_D |
| tap_f | 2 x sg13g2_dlygate4sd3_1 | D_TO_F |

One sg13g2_dlygate4sd3_1 is 0.35 to 0.42 ns in the kit's typical Liberty and 0.54 to 0.66 ns in the slow one. The column's slow corner (ss, 1.08 V, -40 C) has no Liberty file, so the whole-column testbenches give the real phase timing at every corner.

The reset and the restore read no mode bit and start from the buffered clock itself, which keeps them out of the access time. Every window that reads a registered bit opens at tap_b or later, a full delay cell after the registers' clock-to-Q.

## Phase windows

| Control | Window | Read | Write | Test mode |
|---|---|---|---|---|
| RST (reset) | clock to tap_b | on | on | on |
| PRE_N low (restore) | clock to tap_c | on | on | on |
| WLE | tap_c to tap_d | on | on | off |
| WRS | tap_c to tap_d | off | on | off |
| TME | tap_b to tap_f | off | off | on |
| SAE | tap_d to tap_f | on | off | |
| SAE | tap_d to the falling clock | | | on |
| RDY low | clock to tap_f | on | on | |
| RDY low | clock to the falling clock | | | on |

Every access, test mode too, starts by pulling both bitlines to VSS from the clock edge to tap_b while PRE_N restores the latch nodes to VDD. PRE_N stays low for one more delay cell, while the clamps lift both bitlines together. A read then raises the wordline from tap_c to tap_d and fires SAE from tap_d to tap_f. A write raises the wordline over the same window with WRS high, so each column turns on one pull-down, PDL to write a 0 and PDR to write a 1, and never fires SAE. The mode is decoded as test = TM and write = WE and not TM, so TM wins over WE.

Test mode raises no wordline. TME opens at tap_b, when the reset ends, so the pads pull the bitlines up from VSS before PRE_N releases the latch nodes at tap_c. SAE fires once at tap_d and is held until the clock falls. A firing near the trip point starts from a few millivolts on the latch nodes and resolves slowly, and with the read's pulse the output latch missed such decisions at ss. Q then kept the previous decision, so a rising and a falling ramp of the pads gave trip points 16 mV apart. RDY rises with the falling clock in test mode.

Both clock phases must outlast the chain, about 3.5 ns at the slow corner against 5 ns at 100 MHz.

## Output latch

Q comes from two cross-coupled sg13g2_nor2_1 that OUT sets and OUTB clears, followed by the Q buffer. OUT and OUTB are NOR gates of the latch nodes with SAEB inside the sense amplifier, so both are low until the sense latch resolves and exactly one is high after it. Q therefore changes once, one gate after the decision, and holds until the next read or test-mode firing. A write leaves it unchanged. The gates are instantiated in the RTL like the delay cells. A gated sg13g2_dlhq_1 opened by the sense enable and OUT or OUTB was used first, and its three gates cost 0.24 ns of access at ss, 125 C (doc/design_notes.md).

## Synthesis

`make sequencer` runs scripts/synth_sequencer.tcl in Yosys, which maps the RTL to sg13g2_stdcell with the typical Liberty and writes build/sequencer/sequencer.json. scripts/spice_netlist.py then writes build/sequencer/sequencer.sp, a subcircuit of kit cells with each instance's pins in the order of the kit's SPICE subcircuit and VDD and VSS connected. Its ports are CLK A0..A3 WE D TM OUT OUTB A_R0..A_R3 WLE PRE_N SAE RST WRS D_R TME Q RDY VDD VSS. The registers are sg13g2_dfrbpq_1 with RESET_B tied high through a sg13g2_tiehi. The synthesis log prints the cell count (37 cells and 386 transistors for the file as it stands).
