# Sequencer

The sequencer in rtl/sequencer.sv turns every rising CLK edge into one access of the column. It registers A, WE, D and TM on that edge and sends the buffered clock down a chain of kit delay cells. Each phase control is a window between two taps of the chain (the buffered clock counts as the first), on from an earlier tap and off from a later one, gated by the registered mode. Nothing is cleared by its own output and there is no reset pin, so the first clock edge defines every output except Q, which the first read defines. RDY is held by a set-reset latch that the clock edge clears and the end of the access sets, so it rises only once the access has taken effect.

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
| RDY | out | low from the clock edge until the access has completed |

PRE_N, WLE and TME each have a sg13g2_buf_4, because PRE_N and TME are shared by all sixteen columns of the macro and WLE drives wide gates. SAE has a sg13g2_buf_8, because its edge starts every column's latch and so sets the read access (doc/design_notes.md). RST has a sg13g2_buf_4, because on a sg13g2_buf_2 its edges took about 0.4 ns at ss, -40 C under the sixteen columns' RSTB inverters and the reset pulse reached the pull-downs as a runt (doc/design_notes.md, bitline reset held up by the clamps). WRS and RDY have a sg13g2_buf_2, and Q is driven by a sg13g2_nor2_2 of the output latch (see Output latch). RST and WRS are shared too, but each column puts only a small inverter or two small NAND inputs on them, because the pull-downs are decoded in each write_driver. The buffers were sg13g2_buf_8 at first, and we halved them because their own switching was a large share of the supply current.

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
| RST (reset) | CLK pin to tap_b | on | on | on |
| PRE_N low (restore) | clock to tap_c | on | on | on |
| WLE | tap_c to tap_d (read), tap_c to tap_f (write) | on | on | off |
| WRS | tap_c to tap_f | off | on | off |
| TME | tap_b to tap_f | off | off | on |
| SAE | tap_d to tap_f | on | off | |
| SAE | tap_d to the falling clock | | | on |
| RDY low | clock to Q holding the sensed bit | on | | |
| RDY low | clock to tap_f | | on | |
| RDY low | clock to the falling clock | | | on |

Every access, test mode too, starts by pulling both bitlines to VSS from the clock edge to tap_b while PRE_N restores the latch nodes to VDD. The reset window opens on the CLK pin itself, ahead of clock_buffer, so the pull-downs get the whole delay cell, and each sense amplifier holds its isolation devices off while RST is high, so the clamps draw nothing from the latch nodes during the reset. PRE_N stays low for one more delay cell, while the clamps lift both bitlines together. A read then raises the wordline from tap_c to tap_d and fires SAE from tap_d to tap_f. A write raises the wordline from tap_c to tap_f with WRS high, so each column turns on one pull-down, PDL to write a 0 and PDR to write a 1, and never fires SAE. The write's window is twice the read's, because the cell's long access device took most of the read window to flip the cell at ss and ff (doc/block_sweeps.md, 764 of 802 ps at ss and 612 of 623 ps at ff with BLB at V_BL), and a write has no sense phase to fit in. The window's end is picked by a sg13g2_mux2_1 on the registered mode, and a sg13g2_nand2b_1 and two sg13g2_nor2_1 make WLE and WRS from it, all drawn cells in the RTL. The opening edge thus passes the same two gates from tap_c as before, and only the closing edge gains the mux. The mode is decoded as test = TM and write = WE and not TM, so TM wins over WE.

Test mode raises no wordline. TME opens at tap_b, when the reset ends, so the pads pull the bitlines up from VSS before PRE_N releases the latch nodes at tap_c. SAE fires once at tap_d and is held until the clock falls. A firing near the trip point starts from a few millivolts on the latch nodes and resolves slowly, and with the read's pulse the output latch missed such decisions at ss. Q then kept the previous decision, so a rising and a falling ramp of the pads gave trip points 16 mV apart. RDY rises with the falling clock in test mode.

Both clock phases must outlast the chain, about 3.5 ns at the slow corner against 5 ns at 100 MHz.

## Output latch

The decision is held by two cross-coupled sg13g2_nor2_1 (set_gate makes data from OUTB and data_n, clear_gate makes data_n from OUT and data). OUT and OUTB are NOR gates of the latch nodes with SAEB inside the sense amplifier, so both are low until the sense latch resolves and exactly one is high after it. Q is driven by its own sg13g2_nor2_2 of OUTB and data_n (q_driver), a copy of set_gate sized for the port, so a read of 0 reaches Q one gate after OUTB and a read of 1 two gates after OUT, through clear_gate. Q therefore changes once per decision and holds until the next read or test-mode firing. A write leaves it unchanged. The gates are instantiated in the RTL like the delay cells. A gated sg13g2_dlhq_1 opened by the sense enable and OUT or OUTB was used first, and its three gates cost 0.24 ns of access at ss, 125 C (doc/design_notes.md).

## Ready

RDY is a completion flag. It falls at the clock edge and rises once the access has taken effect: on a read once the Q port holds the sensed bit, on a write at tap_f when the wordline closes, and in test mode with the falling clock, when SAE ends. An earlier RDY was the inverse of a window that closed at tap_f, and on reads of 1 at the slow cold corner it rose before Q.

The flag is a set-reset latch of two sg13g2_nor2_1 (ready_set_gate and ready_clear_gate). The reset window (clock and not tap_b, the same net that drives RST) clears it, so the first clock edge defines RDY. It is set by done (done_gate, a sg13g2_o21ai_1), which is high while any of three terms is:

| Set term | Cells | Mode |
|---|---|---|
| matched = (Q and OUT seen) or (not Q and OUTB seen), and not test | sg13g2_inv_1 on the Q port, sg13g2_a22oi_1 (match_gate), done_gate | read |
| write and tap_f | sg13g2_o21ai_1 (late_done_gate) | write |
| test and not clock and tap_f | sg13g2_nor2b_1 (test_low_gate) into late_done_gate | test |

The read term is taken from the Q port itself, after q_driver, so RDY cannot rise before Q has switched. OUT and OUTB are both low until the sense latch resolves and exactly one is high after it, so the term rises once and does not glitch. A read that senses the bit Q already holds completes as soon as OUT or OUTB rises.

OUT and OUTB fall again with SAE. We first compared Q with OUT and OUTB directly, and in the edge deck below a decision one delay cell after SAE had fallen off OUT again by the time Q had switched at ff, so the match term peaked at 0.67 V and RDY stayed low. Each of OUT and OUTB is therefore caught in its own latch of two sg13g2_nor2_1 (out_seen, outb_seen), which the reset window clears together with RDY. These latches need OUT for two gate delays, as the output latch does. The reset window lasts a delay cell and done falls three gates after it starts, so RDY stays low when the window ends. A clear from tap_d loaded the tap that fires SAE and cost access, and a clear from PRE_N came too late at ss, -40 C, where PRE_N falls slowly under its load (doc/design_notes.md).

scripts/sequencer_edges.py checks the timing on the synthesised netlist with the kit's transistor models. It runs build/sequencer/sequencer.sp at ff, 1.32 V, 125 C and ss, 1.08 V, -40 C, with Q and RDY each loaded by 20 fF and a sg13g2_buf_4, TME by 0.1 pF and the other strobes by 100 fF. The sense amplifier's outputs are modelled as the amplifier makes them, by NOR gates of SAEB and a latch side that falls one delay cell after SAE. The accesses are a read that defines Q, a read of 1, a read of 0, a second read of 0, a write and a test firing. Times are between 50% points.

| Figure | ff, 1.32 V, 125 C |
|---|---|
| Q rising to RDY rising (read of 1) | 315 ps |
| Q falling to RDY rising (read of 0) | 316 ps |
| OUTB to RDY, Q unchanged | 391 ps |
| tap_f to RDY (write) | 263 ps |
| falling clock to RDY (test firing) | 339 ps |
| clock to RDY falling | 251 ps |
| one delay cell (tap_b to tap_c) | 348 ps |

Q must lead RDY by at least 100 ps at ff, 1.32 V, 125 C with these loads, and the script fails if it does not at either corner or if RDY moves more than once each way. The gates and the RDY buffer give 315 ps, so no gate was added for delay. The figures are from `make sequencer-edges` on the sequencer of this document.

At ss, 1.08 V, -40 C the same run fails, and the failure stands as a listed miss. The stand-in's decision comes one delay cell after SAE rises, and SAE falls one delay cell later, so OUTB is high for only about 0.25 ns. Since Q has its own NOR gate on OUTB, the stand-in's sg13g2_nor3_1 no longer lifts OUTB far enough in that time to flip the output latch, so Q keeps its power-up value through the first read and the measure of Q rising on the next read finds no edge. The sense amplifier itself drives OUT and OUTB through 2 um PMOS and decides about 0.3 to 0.5 ns after SAE at that corner. The whole column's read testbench, which reads every case and measures Q to RDY on the extracted core, is what covers this (row q_to_ready).

The whole column agrees at every corner. The read testbench prints q_to_rdy_ps, the least time from Q to RDY over its reads that move Q, and the project row q_to_ready holds it at 100 ps or more at every corner and both ends of temperature (README, results table).

## Test enable

TME opens the test gates of all sixteen columns. Each column's write driver buffers it locally, so the shared net carries one inverter of 0.7 um and 1.4 um a column (about 4 fF) and not the NMOS test gates (doc/write_driver.md). With the wire across the macro we take 0.1 pF, which a sg13g2_buf_4 behind a sg13g2_nor2_1 (test_window_gate) and a sg13g2_nand2_1 of test and tap_b drives. TME should be up within about one delay cell after tap_b, because PRE_N releases the latch nodes at tap_c and SAE fires at tap_d.

| Figure, 0.1 pF lumped | ff, 1.32 V, 125 C |
|---|---|
| TME rise, 10% to 90% | 124 ps |
| tap_b to TME at 50% | 211 ps |
| tap_b to TME at 90% | 286 ps |

These come from the same run of scripts/sequencer_edges.py, which stops before the TME figures at ss. When each column put its NMOS test gates on TME, this deck lumped 1.3 pF and gave 701 ps of rise and 1231 ps from tap_b to 90% at ss on a sg13g2_buf_16 (doc/design_notes.md). The local buffer adds two inverters behind TME, and in the whole column at ss the local TMEL reached 90% 0.64 to 0.71 ns after tap_b, before PRE_N's release (copy of the test-mode testbench's deck with the buf_16, doc/design_notes.md).

## Synthesis

`make sequencer` runs scripts/synth_sequencer.tcl in Yosys, which maps the RTL to sg13g2_stdcell with the typical Liberty and writes build/sequencer/sequencer.json. scripts/spice_netlist.py then writes build/sequencer/sequencer.sp, a subcircuit of kit cells with each instance's pins in the order of the kit's SPICE subcircuit and VDD and VSS connected. Its ports are CLK A0..A3 WE D TM OUT OUTB A_R0..A_R3 WLE PRE_N SAE RST WRS D_R TME Q RDY VDD VSS. The registers are sg13g2_dfrbpq_1 with RESET_B tied high through a sg13g2_tiehi. The synthesis log prints the cell count (50 cells and 456 transistors for the file as it stands).

## Testbench

tests/logic/sequencer_bench.sv simulates rtl/sequencer.sv in Icarus Verilog with the kit's own cell models. Those models give every cell zero delay, which would close every window, so each delay cell is annotated from tests/logic/dlygate4sd3_typ.sdf with its typical Liberty delay (0.39 ns rising and 0.40 ns falling at the kit models' 10 ps precision). The other cells keep zero delay, so every window is exactly one tap segment wide. A stand-in for the column (tests/logic/column_standin.sv) answers each rising SAE after a decision time (0.3 ns unless the bench sets another) by raising OUT or OUTB and drops both when SAE falls.

The bench keeps a reference model of the access: a memory of 16 bits, the Q that the next read or test firing must give, and the mode decode (test = TM, write = WE and not TM). In a read the stand-in answers with the stored bit, and in a test firing with a bit that the bench chooses. The inputs change 3 ns before each rising edge at 100 MHz, and each access is checked over its whole cycle just before the next edge. A run has 291 accesses: every address written with both values and read back, a scripted sequence that passes through every pair of modes (read after write, write after test, test after read and so on, two reads with a decision 0.6 ns after SAE, and one access with TM and WE both high), and 240 random accesses. The random reads take a decision time between 0.05 and 0.6 ns, inside the read's sense window.

| Check | Read | Write | Test mode |
|---|---|---|---|
| RST, one pulse | from the edge | from the edge | from the edge |
| PRE_N, one low pulse | from the edge, released after RST ends | as read | as read |
| WLE, one pulse | from PRE_N's release | as read | never |
| WRS, one pulse | never | with WLE | never |
| SAE, one pulse | from WLE's end, off before the clock falls | never | after TME and PRE_N, off with the falling clock |
| TME, one pulse | never | never | from RST's end, a delay cell before PRE_N's release |
| RDY, one low pulse | from the edge to the decision, rising after OUT or OUTB and while SAE is high | from the edge to WLE's end | from the edge to the falling clock |
| A_R, D_R | the access's address and bit, settled at the edge | as read | as read |
| Q | the stored bit at the cycle's end, changed only while SAE is high and never after RDY rises | unchanged | the chosen bit, as read |

"From the edge" means within 0.5 ns of the rising CLK edge, two controls taken from one tap may differ by 0.1 ns, and every pulse must be at least 0.1 ns wide. The kit's cell models have no delay, so Q and RDY can change in the same time step. The bench therefore checks that Q's last change in the access is not later than RDY's rise, and that RDY rises within 0.1 ns of the decision. The first read after power-up compares the sensed bit with an unknown Q, so RDY may pass through unknown there. The bench prints a line for each of the first 50 failed checks and then `failures = N`, counting every one.

tests/logic/sequencer_reset.sv is the power-up test. The sequencer has no reset pin, so its registers, every net and the bench's own inputs start unknown and stay so for one period. A read and then a test firing follow, and from the end of the read every output bit that is ever X or Z is counted once (`reset_unknowns = N`). RDY must also be low 0.5 ns after the first edge, and is counted if it is not.

scripts/logic_bench.py compiles and runs both and fails on a compile error, an SDF annotation message, a simulator error, or a missing or unreadable count line.

| Figure | Value |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |

Both come from `make logic` and from `signoff sim signoff/datasensecolumn.toml logic`. The planted slip tests/faults/write_strobe_in_test.patch, which decodes WRS from WE alone, gives `failures = 25` on a patched copy (WRS pulses in each test firing that has WE high). RDY taken from tap_f as before gives `failures = 120`.

## Place and route

`make flow` runs flow/run.sh, which takes the RTL through the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform with flow/config.mk and flow/sequencer.sdc, working under build/flow. Synthesis reads the RTL with slang and maps it with the kit's typical Liberty, and the repair steps use the kit's slow and fast Liberty. Afterwards flow/timing.tcl times the routed block with its extracted parasitics in one OpenROAD session for each corner, and scripts/flow_report.py prints the worse slack of the two and the violation count.

The die is 120 um square with an 80 um core, because the platform's power grid needs about 54 um of core width for its TopMetal1 straps. The cells use about 15 percent of the core.

The flow must keep the phase logic as synthesised, because a resized gate or a buffer on a tap moves a window. flow/keep_drawn.tcl therefore marks every cell except the registers and their tie cells as dont_touch, with every net that such a cell drives, before the floorplan. The two drawn clock buffers are the clock tree. clock_buffer drives the delay chain, the four window gates and register_clock_buffer, which drives the seven registers, so each stays under the Liberty fanout limit of 8. Every window that reads a registered bit opens one delay cell after the edge, and a deeper tree ahead of the registers would eat that margin. CTS is pointed at the CLK port net, which has nothing on it but clock_buffer, so it builds nothing. The flow adds only seven hold delay cells, one on each of A[3:0], WE, D and TM, and one tie cell for each register. flow/run.sh lists every cell before and after the flow and counts each kept cell whose master or nets changed, and each cell with an open supply pin, as a violation.

| Port | Input or output delay | Reason |
|---|---|---|
| A[3:0], WE, D, TM | 2.0 ns late, 0 early | the macro driver's clock-to-Q and wire, which may change right after the edge |
| OUT, OUTB | 5.0 ns late, 0 early | a test firing near the trip point can resolve as late as the falling clock |
| every output | 0 late, 0 early | each control must settle before the next access starts |

The SDC sets a 5 percent derate on every cell and net delay, early and late. The latch's loop is cut at set_gate B to Y, which is the arc that OpenSTA cuts whichever arc the SDC names, so OUT has no timed path to Q. That path is one NOR gate longer than the timed one from OUTB. The ready latch and the out_seen and outb_seen latches are cut at their feedback inputs (ready_set_gate B, out_seen_n_gate A, outb_seen_n_gate A), which leaves timed paths from OUT and OUTB through the seen latches and through Q to RDY (4.12 and 4.04 ns of slack at the slow corner). The SDC also takes every path through a falling done out of timing. done falls when the set terms end, which leaves a set latch as it is, and only the reset window lowers RDY. Without that exception the falling clock's run down the chain would reach RDY through tap_f and five more gates.

The worst setup path starts at the falling clock and runs down the whole delay chain to WLE. It switches nothing, since tap_c has closed the wordline window before tap_f falls, but its arrival shows how long the chain takes to clear before the next rising edge (4.81 ns after the falling clock at the slow corner against the 5 ns low phase).

| Figure | Slow, 1.08 V, 125 C | Fast, 1.32 V, -40 C |
|---|---|---|
| worst setup slack | 0.193 ns | 2.970 ns |
| worst hold slack | 0.254 ns | 0.102 ns |

| Figure | Value |
|---|---|
| setup_slack_ns | 0.193 |
| hold_slack_ns | 0.102 |
| violations | 0 |
| cell area | 963.4 um2 (64 cells) |
| die area | 14400 um2 |

These come from `make flow` on the RTL of this document. The first flow runs, with one clock buffer driving 12 pins, had one fanout violation (doc/attempts.md, flow_violations).
