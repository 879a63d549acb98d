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

The clock passes a sg13g2_buf_2 (clock_buffer) and then the delay cells below. The seven registers take their clock from a second sg13g2_buf_2 behind the first, so each buffer drives fewer than the Liberty limit of eight pins. The delay cells and all buffers are instantiated in the RTL, so synthesis keeps them as they are. The number of cells in each segment is a module parameter.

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
| WLE | tap_c to tap_d (read), tap_c to tap_f (write) | on | on | off |
| WRS | tap_c to tap_f | off | on | off |
| TME | tap_b to tap_f | off | off | on |
| SAE | tap_d to tap_f | on | off | |
| SAE | tap_d to the falling clock | | | on |
| RDY low | clock to tap_f | on | on | |
| RDY low | clock to the falling clock | | | on |

Every access, test mode too, starts by pulling both bitlines to VSS from the clock edge to tap_b while PRE_N restores the latch nodes to VDD. PRE_N stays low for one more delay cell, while the clamps lift both bitlines together. A read then raises the wordline from tap_c to tap_d and fires SAE from tap_d to tap_f. A write raises the wordline from tap_c to tap_f with WRS high, so each column turns on one pull-down, PDL to write a 0 and PDR to write a 1, and never fires SAE. The write's window is twice the read's, because the cell's long access device took most of the read window to flip the cell at ss and ff (doc/block_sweeps.md, 764 of 802 ps at ss and 612 of 623 ps at ff with BLB at V_BL), and a write has no sense phase to fit in. The window's end is picked by a sg13g2_mux2_1 on the registered mode, and a sg13g2_nand2b_1 and two sg13g2_nor2_1 make WLE and WRS from it, all drawn cells in the RTL. The opening edge thus passes the same two gates from tap_c as before, and only the closing edge gains the mux. The mode is decoded as test = TM and write = WE and not TM, so TM wins over WE.

Test mode raises no wordline. TME opens at tap_b, when the reset ends, so the pads pull the bitlines up from VSS before PRE_N releases the latch nodes at tap_c. SAE fires once at tap_d and is held until the clock falls. A firing near the trip point starts from a few millivolts on the latch nodes and resolves slowly, and with the read's pulse the output latch missed such decisions at ss. Q then kept the previous decision, so a rising and a falling ramp of the pads gave trip points 16 mV apart. RDY rises with the falling clock in test mode.

Both clock phases must outlast the chain, about 3.5 ns at the slow corner against 5 ns at 100 MHz.

## Output latch

Q comes from two cross-coupled sg13g2_nor2_1 that OUT sets and OUTB clears, followed by the Q buffer. OUT and OUTB are NOR gates of the latch nodes with SAEB inside the sense amplifier, so both are low until the sense latch resolves and exactly one is high after it. Q therefore changes once, one gate after the decision, and holds until the next read or test-mode firing. A write leaves it unchanged. The gates are instantiated in the RTL like the delay cells. A gated sg13g2_dlhq_1 opened by the sense enable and OUT or OUTB was used first, and its three gates cost 0.24 ns of access at ss, 125 C (doc/design_notes.md).

## Synthesis

`make sequencer` runs scripts/synth_sequencer.tcl in Yosys, which maps the RTL to sg13g2_stdcell with the typical Liberty and writes build/sequencer/sequencer.json. scripts/spice_netlist.py then writes build/sequencer/sequencer.sp, a subcircuit of kit cells with each instance's pins in the order of the kit's SPICE subcircuit and VDD and VSS connected. Its ports are CLK A0..A3 WE D TM OUT OUTB A_R0..A_R3 WLE PRE_N SAE RST WRS D_R TME Q RDY VDD VSS. The registers are sg13g2_dfrbpq_1 with RESET_B tied high through a sg13g2_tiehi. The synthesis log prints the cell count (40 cells and 404 transistors for the file as it stands).

## Testbench

tests/logic/sequencer_bench.sv simulates rtl/sequencer.sv in Icarus Verilog with the kit's own cell models. Those models give every cell zero delay, which would close every window, so each delay cell is annotated from tests/logic/dlygate4sd3_typ.sdf with its typical Liberty delay (0.39 ns rising and 0.40 ns falling at the kit models' 10 ps precision). The other cells keep zero delay, so every window is exactly one tap segment wide. A stand-in for the column (tests/logic/column_standin.sv) answers each rising SAE 0.3 ns later by raising OUT or OUTB and drops both when SAE falls.

The bench keeps a reference model of the access: a memory of 16 bits, the Q that the next read or test firing must give, and the mode decode (test = TM, write = WE and not TM). In a read the stand-in answers with the stored bit, and in a test firing with a bit that the bench chooses. The inputs change 3 ns before each rising edge at 100 MHz, and each access is checked over its whole cycle just before the next edge. A run has 289 accesses: every address written with both values and read back, a scripted sequence that passes through every pair of modes (read after write, write after test, test after read and so on, and one access with TM and WE both high), and 240 random accesses.

| Check | Read | Write | Test mode |
|---|---|---|---|
| RST, one pulse | from the edge | from the edge | from the edge |
| PRE_N, one low pulse | from the edge, released after RST ends | as read | as read |
| WLE, one pulse | from PRE_N's release | as read | never |
| WRS, one pulse | never | with WLE | never |
| SAE, one pulse | from WLE's end, off before the clock falls | never | after TME and PRE_N, off with the falling clock |
| TME, one pulse | never | never | from RST's end, a delay cell before PRE_N's release |
| RDY, one low pulse | from the edge to SAE's end | from the edge to WLE's end | from the edge to the falling clock |
| A_R, D_R | the access's address and bit, settled at the edge | as read | as read |
| Q | the stored bit at RDY and at the cycle's end, changed only while SAE is high | unchanged | the chosen bit, as read |

"From the edge" means within 0.5 ns of the rising CLK edge, two controls taken from one tap may differ by 0.1 ns, and every pulse must be at least 0.1 ns wide. The bench prints a line for each of the first 50 failed checks and then `failures = N`, counting every one.

tests/logic/sequencer_reset.sv is the power-up test. The sequencer has no reset pin, so its registers, every net and the bench's own inputs start unknown and stay so for one period. A read and then a test firing follow, and from the end of the read every output bit that is ever X or Z is counted once (`reset_unknowns = N`).

scripts/logic_bench.py compiles and runs both and fails on a compile error, an SDF annotation message, a simulator error, or a missing or unreadable count line.

| Figure | Value |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |

Both come from `make logic` and from `signoff sim signoff/datasensecolumn.toml logic`. The planted slip tests/faults/write_strobe_in_test.patch, which decodes WRS from WE alone, gives `failures = 35` on a patched copy (WRS pulses in each test firing that has WE high).

## Place and route

`make flow` runs flow/run.sh, which takes the RTL through the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform with flow/config.mk and flow/sequencer.sdc, working under build/flow. Synthesis reads the RTL with slang and maps it with the kit's typical Liberty, and the repair steps use the kit's slow and fast Liberty. Afterwards flow/timing.tcl times the routed block with its extracted parasitics in one OpenROAD session for each corner, and scripts/flow_report.py prints the worse slack of the two and the violation count.

The die is 120 um square with an 80 um core, because the platform's power grid needs about 54 um of core width for its TopMetal1 straps. The cells use about 14 percent of the core.

The flow must keep the phase logic as synthesised, because a resized gate or a buffer on a tap moves a window. flow/keep_drawn.tcl therefore marks every cell except the registers and their tie cells as dont_touch, with every net that such a cell drives, before the floorplan. The two drawn clock buffers are the clock tree. clock_buffer drives the delay chain, the four window gates and register_clock_buffer, which drives the seven registers, so each stays under the Liberty fanout limit of 8. Every window that reads a registered bit opens one delay cell after the edge, and a deeper tree ahead of the registers would eat that margin. CTS is pointed at the CLK port net, which has nothing on it but clock_buffer, so it builds nothing. The flow adds only seven hold delay cells, one on each of A[3:0], WE, D and TM. flow/run.sh lists every cell before and after the flow and counts each kept cell whose master or nets changed, and each cell with an open supply pin, as a violation.

| Port | Input or output delay | Reason |
|---|---|---|
| A[3:0], WE, D, TM | 2.0 ns late, 0 early | the macro driver's clock-to-Q and wire, which may change right after the edge |
| OUT, OUTB | 5.0 ns late, 0 early | a test firing near the trip point can resolve as late as the falling clock |
| every output | 0 late, 0 early | each control must settle before the next access starts |

The SDC sets a 5 percent derate on every cell and net delay, early and late. The latch's loop is cut at set_gate B to Y, which is the arc that OpenSTA cuts whichever arc the SDC names, so OUT has no timed path to Q. That path is one NOR gate longer than the timed one from OUTB.

The worst setup path starts at the falling clock and runs down the whole delay chain to SAE. It switches nothing, since tap_d has closed the sense window before tap_f falls, but its arrival shows how long the chain takes to clear before the next rising edge (4.7 ns at the slow corner against the 5 ns low phase).

| Figure | Slow, 1.08 V, 125 C | Fast, 1.32 V, -40 C |
|---|---|---|
| worst setup slack | 0.210 ns | 2.978 ns |
| worst hold slack | 0.140 ns | 0.063 ns |

| Figure | Value |
|---|---|
| setup_slack_ns | 0.210 |
| hold_slack_ns | 0.063 |
| violations | 0 |
| cell area | 874.5 um2 (54 cells, 7 of them hold delay cells) |
| die area | 14400 um2 |

These come from `make flow` on the RTL with the two clock buffers in series and the write's longer window. The first flow runs, with one clock buffer driving 12 pins, had one fanout violation (doc/attempts.md, flow_violations).
