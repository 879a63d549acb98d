# Design failures and their fixes

Each entry is a failure that a simulation showed while the column was brought up, with its cause and the change that fixed it. The runs were scratch runs of the whole column at tt, 1.2 V, 27 C unless the entry says otherwise, and the fix was checked by running the same case again.

## Bitline imbalance when the precharge started after the reset

The first sequencer pulled PRE_N low only after the reset pulse. The latch node that the previous read had left at VSS then came up late, its clamp lifted its bitline late, and the two bitlines were 56 mV apart when the wordline rose. That is half of the sense margin, against the read.

PRE_N is now low from the clock edge through the reset and the restore, so both latch nodes are at VDD before the pull-downs release the bitlines. The imbalance at wordline rise fell to 2 mV.

## Reset pulse swallowed by the driver chain

With the reset window from the clock to one sg13g2_dlygate4sd2_1 (about 0.2 ns), PDL and PDR never rose. The window's gate and the sg13g2_buf_8 that drives the two pull-downs of sixteen columns have rise times of the same order as the window, so the pulse died on the way. The reads still passed at tt because the margin was large, but a read after a read of the opposite value was unbalanced.

The first tap is now one sg13g2_dlygate4sd3_1, and PDL and PDR reach VDD for about 0.3 ns. The same change gives the mode registers a full delay cell before any window that reads them opens, so TME can no longer glitch when TM changes.

## Output latch closed before the decision reached it

Q stayed at its power-up value through every read, although the sense amplifier resolved correctly. The output latch opens only while SAE is high and one of OUT and OUTB has risen. The SAE pulse was one delay cell long, and the weak output inverters (PMOS 0.3 um) took most of it to lift OUT, so the latch gate opened after SAE had already fallen.

The SAE pulse is now two delay cells, the output inverters have a 1 um PMOS, and the SAEB inverter that drives the latch header was doubled. Q now follows OUT about 0.3 ns after SAE at tt.

## Access time spent before the reset

The first tap chain started the reset one delay cell after the clock, so that the mode registers had settled, and the reset began 0.8 ns after the clock edge at tt. The reset and the restore read no mode bit, so both windows now open at the clock itself, and only the windows that read a registered bit wait for the first tap. This took about 0.4 ns out of the access at tt.

## Test-mode trip point that followed the last decision

At ss the testmode testbench found the rising ramp of the pad differential tripping at +10 mV and the falling one at -6 mV. Near the trip point a firing starts from a few millivolts on the latch nodes, and the latch took about 0.6 ns to resolve, longer than the SAE pulse of a read. The output latch opens only on a resolved decision, so Q kept the previous decision and the trip point moved with the ramp's direction.

In test mode SAE is now held from tap_d until the clock falls, and RDY rises with the falling clock. The same scratch run at ss then gave -2 mV rising and +2 mV falling, within one 4 mV step of the staircase. In the sign-off run of the README (b0ac073, extracted core) the two ramps agree at ss, sf and fs (trip_hysteresis_mv = 0) and are one step apart at tt and ff (-4 mV).

## Precharge cut for supply current

To lower the supply current the precharge devices were cut from 1.5 um to 1 um and the equalizer from 0.6 um to 0.4 um in all sixteen columns. At ss the latch-node differential fell to 118 mV, with reads of 1 about 70 mV worse than reads of 0. The node that the previous access left at VSS again came up late, as in the first entry above. The precharge is back at 1.5 um and 0.6 um.

## Read SNM below the limit at fs

The snm testbench gave 94.6 mV at fs, 1.08 V, 125 C against 120 mV. The replica in clamp_bias was a full copy of the clamp at 5 uA, but the clamp on the read side carries the cell current, 11 to 19 uA, so its bitline sat 60 to 80 mV below VREF. The side of the cell that holds a 1 is pulled toward that low bitline, which costs SNM. The replica is now half the clamp's width at the same 5 uA, which lifts VCLAMP by about 60 mV, and fs gives 135.8 mV. VCLAMP at ss is then 19 mV under the amplifier's ceiling (doc/clamp_bias.md).

## Operating point and time step at the cold corners

The whole-column testbenches stopped at ss, -40 C because the operating point did not converge: gmin stepping, source stepping and the transient operating point all failed. The standby state leaves the bitlines and latch nodes floating on subthreshold currents, which at -40 C leaves the matrix nearly singular. The column decks now set `rshunt=1e12`, 1 TOhm from every node to ground, and the operating point converges in the first gmin stepping.

The column decks first ran at reltol 1e-3, which halved their time. At fs and -40 C the read testbench then stopped on a time step too small at the same instant in every rerun, also with a smooth gate on its bitline measure and with more iterations a time point. At the configuration's 1e-4 it ran through, so the column decks keep 1e-4.

## Shorter sense window

To gain access time and supply current the sense window was cut from two sg13g2_dlygate4sd3_1 to one sd3 and one sd2. At ss the latch-node differential fell to 93.8 mV against 100 mV, most likely because the dead time while the read clamp moves to the cell current stays the same, so the window lost a larger share of its integration time than of its length. The window is back at two sd3 cells.

## Output gates on floating latch nodes

A split of the supply current showed current in standby after writes. A write pulls one bitline down while the isolation is on, so its latch node is drained through the clamp and then floats near mid-rail once PRE_N rises, and the plain output inverters and the sequencer's gates behind them conducted. OUT and OUTB are now NOR gates of the latch node with SAEB, held low while SAE is low.

## First bitcell with no read margin

The first-cut cell (access device 0.3 um x 0.16 um) drew 31 to 48 uA, which pulled its own bitline through the clamp down to 0.21 to 0.27 V, and the read butterfly scored 0 at tt, ff and fs. The access device is now 0.15 um x 0.7 um; doc/bitcell.md and doc/bitcell_sweep.md have the sweep.

## Measurement faults in the column testbench generator

The unit tests of scripts/column_benches.py found three faults. The read testbench skipped the cell and bitline checks of one read because a test for a measure's name matched a longer name (kept2 inside kept24). ngspice's min() and max() drop a failed first argument without an error, so a worst-of figure could pass over a failed measure. The hysteresis had its sign reversed. The generator now tracks checked reads by index, adds every term of a worst-of figure at zero weight so that a failed measure fails the figure, and takes the hysteresis as the rising trip less the falling one.

## Access past the limit after the local SAE buffer

With the SAE buffer moved into each sense_amp and SAE driven for sixteen columns, the read testbench at ss, 1.08 V, 125 C gave 4.002 ns against 4.0 ns. Its waveforms showed 1.0 ns from SAE to Q: 0.2 ns in the local buffer, 0.1 ns for the latch, and 0.7 ns from the falling latch node through the NOR output gate and the sequencer's gated latch (a NOR, a NOR with an inverted input and a sg13g2_dlhq_1) and the Q buffer. OUT and OUTB are both low until the latch resolves and only one stays high after it, so the gated latch was replaced by two cross-coupled sg13g2_nor2_1 that OUT sets and OUTB clears. The same run then gave 3.758 ns. The latch-node differential at SAE fell from 147 mV to 139 mV at ss, -40 C, because the sense enable's AND gate no longer drives the latch gate and SAE rises about 50 ps earlier.

## Words whose bits differ could not be written

The first sequencer decoded PDL and PDR from its own registered D and sent them to all sixteen columns, so every column wrote the same bit. Each write_driver now decodes its own pull-downs from two shared strobes and its column's bit, and other_columns writes the opposite bit. The pattern testbench at ff, 1.32 V, 125 C and sf, 1.08 V, -40 C (and at 1.0 V at both) gave no errors with this change, schematic.

## Latch offset from the drawn SAE lanes

The first drawn core passed DRC and both LVS runs, but every test-mode firing on its extraction resolved the same way, and the offset search ran into its 60 mV bound at every sample (the column benches of a clean-clone sign-off run, tt and the other corners, extracted core). The extraction shows why: the Metal4 lane of SAEB runs beside the SLB wiring and the lane of SAEI beside the SL wiring, 2.0 fF and 1.95 fF of coupling against about 0.2 fF to the other node. When the latch fires, SAEB falls and kicks SLB down, and SAEI rises and kicks SL up, so both kicks push the latch the same way. One sample that did resolve read -145 mV at the latch nodes. Reads still passed, because their differential at firing is larger than the test mode's.

We moved both lanes onto the column's centre line, between the VSS and VDD straps, which shield them from SL and SLB alike. SAEI runs in Metal4 between the straps and SAEB above it in Metal5. SAEB drops to its gates at x = 1.6 um, beside SLB, so each drop carries a mirrored Metal4 pad and Metal5 stub at 4.2 um, beside SL. On the new extraction (`signoff extract signoff/column_core.toml column_core`) SAEB couples 0.44 fF into SL and 0.46 fF into SLB, SAEI 0.12 fF and 0.07 fF, and each latch node carries 9.1 to 9.2 fF in all.

The offset bench's deck as written by `signoff sim signoff/datasensecolumn.toml offset --corner tt_1v20_27C`, run again by hand in ngspice with the typical model sections in place of the mismatch ones, gave -12.6 mV at the latch nodes on the extracted core and -10.6 mV on the schematic blocks (no wire loads), so the drawing now adds about 2 mV to the circuit's own nominal offset. The column benches take the extracted core, and the estimated wire loads have left the drawn blocks' schematics.

## Write that filled its window

The sizing sweeps run again with the local write decode (doc/block_sweeps.md) showed the write taking most of the wordline window: 764 ps of 802 ps at ss with the floating bitline at VSS, and 612 ps of 623 ps at ff with it at V_BL. At ff with the bitline at VSS the storage node crossed mid-rail 31 ps after the wordline had closed, and the cell completed the flip on its own. The pull-down now turns on three gates after WRS, while the wordline is two gates after WLE, and the long access device that keeps the read stable is slow to flip the cell. The pattern testbench still passed at every corner, but a slower cell under mismatch would have reverted.

A write fires no SAE, so the sequencer now holds the wordline and WRS open from tap_c to tap_f in a write, twice the read's window, with no change to the cycle. Written first as one expression for synthesis, the window became an inverter and a four-input NOR ahead of the WLE buffer, whose four series PMOS slowed the wordline's rise. The model bench's column run at tt then gave 90 mV at SAE against 163 mV before (`signoff sim signoff/datasensecolumn.toml model --corner tt_1v20_27C`). The window is now drawn from kit cells in the RTL: a mux picks tap_d or tap_f as the end, and the same nand2b and nor2 as before open it from tap_c, so only the closing edge is later. The longer window costs 3.4 uA at tt (163.4 uA against 160.0 uA, power testbench on the extracted core).

## Latch node below VSS after a read

The read waveform at ss (doc/read_waveform.png, from the read testbench of the README's sign-off run) shows the latch node that resolved low dropping to about -0.15 V when SAE falls, and staying there until the next access precharges it. The tail device turns off on that edge, and its 4 um gate couples the falling SAEI into the tail node, which the low side's latch NMOS still connects to its latch node. At -0.15 V the NMOS drain junctions are far from conducting, so we leave it as it is.

## Clock buffer over its fanout

The first OpenROAD flow of the sequencer routed clean but counted one violation: the clock buffer drove twelve pins (the seven registers, the first delay cell and four window gates) against the kit Liberty's fanout limit of eight, and the flow does not repair clock nets. Two buffers side by side on CLK gave the clock tree step two sinks, and it stopped on the kept cells. The registers now take their clock from a second sg13g2_buf_2 behind the first, so CLK keeps one sink and each buffer drives at most seven pins. `make flow` then gave no violation (doc/attempts.md, flow_violations).

## Latch quad that shorted SL and SLB

With the latch NMOS parts shorter than about 0.7 um (the planted narrow-pair slip, or any resize below 1.4 um a pair), scripts/draw_core.py drew the top row's SLB drain stub within the SL drain's Metal2 pad. DRC passed, but LVS found SL and SLB as one net. The stub now keeps 0.21 um below that pad and leaves a short part through a Metal1 extension, and the gap between the two rows widens for parts under 0.4 um. At the core's own sizes both rules give the positions of before, so the drawn core did not change.

## Clamp-side nodes loaded unequally

The isolation pair was widened to 2.5 um a side, so its drawing was redone. The extraction of the drawing before that already showed XR with 13% more wire than XL, mostly from the header's SAEB bar, which ran under XR's column alone, and from the clamp's drain crossing, where XR's Metal2 lies over XL's Metal1 and takes most of the coupling to VCLAMP.

The pair is now drawn like the clamp and latch pairs. Each device is two 1.25 um parts, with XMIR and XMIL in the top row, XMIL and XMIR below, and a dummy on VDD at each row end. The gates of a column run through both rows to one SAEI contact above. The bottom row's parts sit on the far side from their nets, so SL and SLB cross that row in Metal2 (SLB above), and XL and XR cross the gap between the rows. We gave XL the Metal2 crossing there and XR the Metal1 one, the reverse of the clamp, and put Metal2 over XL's clamp strips where XR has its crossing. The header's SAEB bar and drop are repeated on the SL side. The two parts of a device share no diffusion, so SL and SLB each carry 0.85 um2 of its junction, and the schematic now gives the same.

Wire capacitance of `signoff extract signoff/datasensecolumn.toml column_core` (the Cw elements on each net):

| Nets | Before | After |
|---|---|---|
| SL, SLB | 9.19 fF, 9.08 fF (1.2% apart) | 11.03 fF, 10.87 fF (1.5% apart) |
| SL to SLB | 1.90 fF | 2.28 fF |
| XL, XR | 1.84 fF, 2.09 fF (12.9% apart) | 2.88 fF, 2.85 fF (0.9% apart) |
| XL to XR | 0.80 fF | 1.31 fF |
| BL, BLB | 12.75 fF, 12.78 fF | 12.75 fF, 12.76 fF |

Most of the latch nodes' added wire is the bottom row's crossing. The reset NMOS of each output gate's series node (XMOXR for OUTP, XMOXL for OUTBP) sits on that gate's SAEB column, above the SAEB NMOS, with its source on that NMOS's VSS strip and its drain run up in Metal1 to the series node. The sense amplifier grew from 37.15 um to 41.64 um, and the core from 117.0 um to 121.5 um (716.7 um2 by the sign-off figure).

## Sense amplifier that remembered its last decision

Each output gate of the sense amplifier is a NOR of its latch node and SAEB, with the SAEB PMOS at VDD and the latch-node PMOS at the output. While SAEB was high the node between them (OUTBP, OUTP) floated at whatever the last decision had left, about 0.56 V on one side and 1.18 V on the other. When SAEB fell it stepped to VDD and coupled through the latch-node PMOS's gate into SL or SLB while the latch decided, so each firing leaned against the last one. The offset testbench, once it fired after a known decision, found the trip 27 mV apart after a 0 and after a 1 at tt on the extracted core, and the test-mode testbench found the trip after a 0 outside its staircase at tt and ss (runs of the testbenches before the fix).

Each series node now has a 0.3 um NMOS to VSS on SAEB (XMOXL, XMOXR), so both start every firing from VSS and step alike. The offset testbench on the extracted core then gave -0.32 mV after a 0 and after a 1 at tt (history 0.0002 mV) and 1.38 mV and 2.47 mV at ss, and the test-mode testbench found -2 mV after either decision at tt and ss (`signoff sim signoff/datasensecolumn.toml offset --corner tt_1v20_27C --samples 0`, likewise at ss and for testmode). The nominal offset of the extracted core, -12.6 mV before, was mostly this memory. The offset row's sigma and the test mode's trip are now taken after a decision of each sign, and the project row offset_history holds their difference at 2 mV at every corner.

## TME loaded by every column's test gates

Each column put its two NMOS test gates (3 um by 1 um in two fingers, about 55 fF together) and its TMEB inverter straight on the shared TME, about 1.3 pF for sixteen columns and their wire. In the sequencer's edge deck, which lumps that load (doc/sequencer.md), even the sg13g2_buf_16 took 1.23 ns from tap_b to 90% at ss, 1.08 V, -40 C, far beyond the one delay cell by which the test gates should be open.

Each write driver now buffers TME itself. The TME inverter (0.7 um and 1.4 um) makes TMEB for the PMOS test gates and drives a second inverter (1 um and 3 um, two fingers each), whose output TMEL carries the NMOS test gates. The shared TME sees about 4 fF per column.

We compared the two versions on copies of the deck of `signoff sim signoff/datasensecolumn.toml testmode --corner ss_1v08_m40C` (extracted core, run to the second firing with TME, TMEB, TMEL, SAE, the bitlines and the pads saved). Times are from tap_b at 50%, over the two firings.

| Figure | TME on the test gates | Local buffer |
|---|---|---|
| TME at 90% | 635 to 692 ps | 443 to 513 ps |
| TME rise, 10% to 90% | 220 to 231 ps | 57 to 58 ps |
| TMEB at 10% | 661 to 728 ps | 542 to 618 ps |
| NMOS test gates at 90% (TME, then TMEL) | 635 to 692 ps | 644 to 712 ps |
| TMEL rise, 10% to 90% | | 109 to 114 ps |
| PRE_N released | 809 to 813 ps | 807 to 812 ps |
| SAE at 50% | 1846 to 1850 ps | 1846 to 1850 ps |

In the whole-column testbench the old TME was faster than the lumped estimate and already reached 90% before PRE_N's release, so no firing there had started on unsettled bitlines. The NMOS gates now open no earlier, because TMEL sits two inverters behind TME, but the shared net rises four times faster and its load no longer carries the test gates. At SAE both versions gave the same bitlines, each 9 to 12 mV above its pad (the clamp's current through the gate), with BL less BLB within 3 mV of TPA less TPB. The same testbench run whole at ss found no errors and trip points of +2 mV and -2 mV after a 0 and after a 1.

## RDY ahead of Q

RDY was the inverse of a window that closed at tap_f, while Q followed the sense latch through the output latch and its buffer. On reads of 1 at ss, 1.08 V, -40 C on the extracted core RDY rose 46 to 66 ps before Q (the read bench's q_to_rdy_ps of -65.8 ps before the change), so a user taking Q at RDY read the previous bit. RDY is now a completion latch (doc/sequencer.md): the reset window clears it, and on a read it is set once the Q port agrees with the side that the sense amplifier chose.

The first cut caught OUT and OUTB in two small latches held clear while tap_d was low. The loads on tap_d and on OUT and OUTB, with the wider isolation pair on SAEI, moved the access at ss, 125 C from 3.74 ns to 3.86 ns. Clearing those latches from PRE_N instead took tap_d's load away, but PRE_N falls slowly at ss, -40 C under the sixteen columns' precharge, and the reset window of one delay cell ended before the old decision had left the latches, so RDY rose 1 ns after the edge, 2.3 ns before Q. The latches are now cleared by the reset window itself, which also clears RDY.

## Access recovered on the output path

With the wider isolation pair (G2) and the completion latch on OUT and OUTB, scratch runs of the read deck cut to its first reads at ss, 1.08 V, 125 C on the extracted core gave 3.82 ns against 3.74 ns before. The time from SAE to OUT grew by 76 ps (SAEI now drives 5 um of isolation gate beside the tail, and OUT carries one more gate input), and OUT to Q by 21 ps. The same scratch deck showed where the time could come back without redrawing the core:

| Change in the scratch deck | Read of 1 (ns) | Read of 0 (ns) |
|---|---|---|
| Q from a buf_2 on data, the latch's set side | 3.82 | |
| Q from an inverter on data_n | 3.65 | 3.79 |
| Q from a NOR of OUTB and data_n (sg13g2_nor2_2) | 3.73 | 3.62 |
| the same, and SAE on a sg13g2_buf_8 | 3.69 | 3.58 |

Q is now driven by its own sg13g2_nor2_2 of OUTB and data_n, so a read of 0 reaches Q one gate after OUTB and a read of 1 two gates after OUT, and SAE has a sg13g2_buf_8. The sharper SAE edge also took 3.4 mV off the latch-node differential at ss, 125 C in that deck, because SAE now fires earlier in the same window. Larger SAE buffers in the sense amplifier gained as much in the column alone, but their fifteen copies on the shared SAE line slowed SAE by 37 ps and gave the gain back.

## Read SNM below the limit with fast transistors cold

The snm testbench gave 96.3 mV at ff, 1.08 V, -40 C against 120 mV, while every nominal corner was met. The replica in clamp_bias carried a fixed 5 uA from the bench current, so VCLAMP put a bitline carrying 10 uA at VREF and a bitline carrying more below it. Cold fast transistors gave the largest cell current at 1.08 V, 21.6 uA, and the read side's bitline settled at 363 mV against a VREF of 432 mV. The access device on the side that holds 1 then pulls that node toward a low bitline against the pull-up, which is weak when cold, and the eye closed. The nominal corners pair fast transistors with 125 C only, so no run had them cold.

The replica now carries a copy of the cell's own read current. It is one finger of the drawn clamp (W = 1 um, L = 1 um) above two of the cell's access devices in series and its pull-down, so it runs at the column clamp's current density at every corner and temperature. VREF went from 2/5 to 5/13 of VDD, and the amplifier's loads from 20 um to 40 um, because at ss, 1.08 V, -40 C the clamp then needs 0.99 V on its gate. The read side's bitline sits at 405 to 413 mV at 1.08 V at every corner and temperature of the snm testbench, and ff, 1.08 V, -40 C gives 142.7 mV in the clean-clone sign-off run of 715db3d (row read_snm_crossings, least 142.7 mV; row read_snm, least 135.1 mV at fs).

Three other ways were tried in scratch runs first. A shorter pull-up (0.22 um instead of 0.27 um) gave 134 mV at the cold ff point, but the static write margin of the schematic at ff, 1.32 V, 125 C fell from 114 mV to -66 mV. A replica of W = 0.5 um at a quarter of the cell current followed the cell, but its narrow device needed 38 mV more VGS than the drawn clamp at ss, -40 C, so VCLAMP ran into the amplifier's swing. With VREF at 3/8 and the present replica, fs, 1.08 V, 125 C fell to 129.6 mV.

The higher bitline level has costs elsewhere, all from the clean-clone sign-off run of 715db3d. The restore takes more charge from the latch nodes at -40 C, so the drop across the read side's isolation device rose from 96.2 to 124.3 mV at fs and from 69.3 to 87.5 mV at ss (row isolation_drop, still open), and the latch-node differential at ss, -40 C fell from 119.6 to 117.8 mV. The higher VCLAMP lets the driven side's clamp hold its bitline higher during a write, from 86 to 95 mV at sf, so write_margin fell from 85.3 to 77.0 mV there. The replica cell draws 11.1 uA at tt where the old sink drew 5 uA, and the supply current rose from 176.3 to 181.8 uA.

## Reset pulse at its margin at ss, -40 C

The reset window is one delay cell, from the clock to tap_b, and its gate is a synthesised sg13g2_nor2b_1. While RDY's completion latches were cleared from that window, two more gate inputs on its output slowed its rise enough that at ss, 1.08 V, -40 C RST reached only 0.9 V for about 0.3 ns and the write drivers' pull-downs no longer took the bitlines to VSS. The read testbench then gave 13.5 mV at SAE on the first read after test mode, and the test-mode testbench found its trip 10 mV to the side of the last decision, because each firing started from the bitlines that the last one had left. The completion latches now take their clear from precharge_n, and the reset is as it was. The window itself is the margin that is short here: one delay cell at the slow cold corner, through a weak gate and the write driver's two local gates. Retiming the access with a longer reset is part of the next piece of work on the sequencer.

## Read waveforms after the repairs

We reran the read testbench's decks of the clean-clone run of 9785b71 at ss, 1.08 V, at -40 C and at 125 C with the latch nodes, the clamp-side nodes, the output gates' series nodes, OUT, OUTB, Q and RDY saved. Before every firing OUTBP and OUTP sat at VSS. The read side dropped 25 to 26 mV across its isolation device at SAE at -40 C and 17 to 18 mV at 125 C. A read of 0 after a read of 0 gave 127 mV at SAE at -40 C, as after a read of 1 (126 mV), and a read of 1 after a read of 1 or a write of 1 gave 130 to 132 mV, as after a read of 0. On reads that moved Q, RDY rose 0.6 to 0.7 ns after Q at both temperatures, and on reads that left Q as it was, 0.85 to 0.9 ns after OUT or OUTB. The low latch node still dropped to -0.19 V at -40 C and -0.15 V at 125 C when SAE fell (design review, smaller findings).

## Bitline reset held up by the clamps

The reset pulled both bitlines to VSS while PRE_N held the latch nodes at VDD and the isolation devices were on, so each clamp conducted from its precharged latch node into its grounded bitline for the whole reset, about 100 uA a side at tt. Even with full gate drive the pull-down then settled about 70 mV above VSS against the clamp. At ss, 1.08 V, -40 C the window is one delay cell from the clock edge, and it reached the pull-downs through the buffered clock, a sg13g2_nor2b_1, a sg13g2_buf_2 under sixteen columns and two local gates. RST rose in about 0.4 ns there, and in read-mismatch sample 8 the pull-down gates peaked at 0.66 to 0.75 V, so the bitlines stayed at 0.37 to 0.72 V and every read started from what the access before it left (51.8 mV at SAE in that sample).

The isolation devices are now off for the reset as well as for the firing. Their gate ISO is a NAND of SAEB and the write driver's RSTB, drawn in the sense amplifier, so the clamps carry no current while the pull-downs work and a longer reset costs no charge. RST has a sg13g2_buf_4, and its window opens on the CLK pin itself instead of the buffered clock, which gives the pull-downs about 0.15 ns more of the delay cell at ss, -40 C. In the read testbench on the extracted core at ss, 1.08 V, -40 C the pull-down gates now reach VDD for about 0.3 ns and both bitlines end the reset within a few mV of VSS (row reset_level, `signoff sim signoff/datasensecolumn.toml read --corner ss_1v08_m40C` on commit 3fd4185 and after).

Two steps on the way did not work. With the isolation gated but RST still from the buffered clock, the extracted core left the bitlines 55 mV above VSS at ss, -40 C, because the pulse at the pull-downs stayed about 0.3 ns wide. Splitting the second delay cell into a sg13g2_dlygate4sd1_1 and a sg13g2_dlygate4sd2_1, with the reset ending between them, gave a reset of 0.6 ns, but left only about 0.15 ns between the isolation devices opening and PRE_N releasing the latch nodes. The clamps were still lifting the bitlines from VSS when the latch nodes were let go, and both fell to about 0.57 V, so the schematic read at ss, -40 C gave 3.5 mV at SAE. The restore needs most of its delay cell, and the reset can only grow at its start.

The reset starts the restore from bitlines at VSS instead of about 70 mV, so the bitlines are lower when the wordline opens and keep rising on the side that does not read. That takes charge from both latch nodes before SAE, and at ss, -40 C the read side's latch node is lower at SAE than before. The latch-node differential at SAE there fell from 125.4 to 119.6 mV, and the drop across the read side's isolation device rose from 26 to 69 mV, over the 50 mV of row isolation_drop. In the waveforms of that read (reltol 1e-3) the read side's clamp still has about 0.25 V across it at SAE. The row stays on the open-items list with this figure, and the restore's end level is the lever for it.

## Test pads whose source set the trip

The test-mode testbench forced the pads through 1 kOhm, while the offset testbench forced them through 50 Ohm. Through 1 kOhm the sixteen columns' clamps, which draw their current through the pads while the test gates are open, held the pads 55 mV above the forced level and at 0.58 of the forced differential at tt, and the 2 pF did not settle between steps, so the trip that a tester reads depended on its source. The tester's forcing is now defined in the datasheet (50 Ohm and 2 pF at each pad, levels set half a clock before the firing) and every testbench that drives the pads uses it. The test-mode testbench now ramps as a tester does and prints the pads' share of the forced differential (0.93 to 0.95), their rise above the forced level (5.6 to 8.0 mV) and the gain from the pads to the latch nodes (1.3 to 2.2), in the datasheet's test-mode section.

## Planted narrow latch pair aimed at the offset

The planted fault that enters the latch NMOS pair a tenth as wide was aimed at offset_sigma and moved it only from 4.2 to 11.5 mV on the extracted core, under the 15 mV limit, because the latch's PMOS pair decides first. It was a listed miss, and it cost 30 offset samples on two cores after the sign-off's own runs. The same slip now aims at row latch_resolve, the time from SAE to OUT from 20 mV at the latch nodes (benches/latch.sp). In a copy with the patch applied the latch took 727 ps at tt, 994 ps at sf and 858 ps at fs against 800 ps, and at ss OUT did not reach half of VDD within the run, against 215 to 678 ps without it (`signoff sim signoff/datasensecolumn.toml latch` on 3fd4185 and a copy with the patch).

## Read waveforms with the gated reset

We reran the read testbench's deck of the clean-clone run of 067b02f at ss, 1.08 V, 125 C for its first six accesses (reltol 1e-3) with the reset, bitline, latch, clamp-side and output-gate nodes saved, and looked at the same nodes at -40 C in the design runs above. At both temperatures the pull-down gates reach VDD for about 0.3 ns, both bitlines and both clamp-side nodes go to VSS while the isolation devices are off, and the clamps lift the bitlines to about 0.5 V before the wordline opens. The output gates' series nodes OUTBP and OUTP sit at VSS before every firing. On the read of 1 from the near row at 125 C, SLB fell to VSS after SAE while SL recovered to VDD, and Q was at 0.91 V 3.96 ns after the clock edge; this rerun at reltol 1e-3 reads access longer than the sign-off run at 1e-4 (doc/ci_cost.md), which gave 3.66 ns there. Reads of the same value twice, OUT, OUTB and RDY were not looked at in waveforms in this work; the testbench's own figures cover them (rows access, q_to_ready, ready_cycles).

## Read waveforms with the replica read path

We reran the read testbench's decks of the clean-clone run of 715db3d at ss, 1.08 V, at -40 C and at 125 C, and at -40 C with mismatch sample 8 (seed 8, the sample that once read 51.8 mV), with the reset, bitline, latch, clamp-side and output-gate nodes, OUT, OUTB, Q and RDY saved. In every access of all three runs RST, PDL and PDR peak at 1.11 to 1.13 V, and both bitlines end the reset 10 to 19 mV below VSS. OUTBP and OUTP sit at VSS before every firing. The latch-node differential at SAE is 116 to 123 mV at -40 C, 99 to 106 mV at 125 C and 109 to 123 mV in sample 8. A read of 0 after a read of 0 gives 117 mV at -40 C against 120 mV for the first read of 0, and a read of 1 after a read of 1 gives 122 mV, as after a read of 0. On those repeated reads OUTB or OUT pulses once, Q stays where it was, and RDY rises 3.8 to 3.9 ns after the cycle starts at -40 C and 4.3 ns at 125 C. Across the read side's isolation device the drop at SAE is 72 to 85 mV at -40 C, 21 mV at 125 C and up to 62 mV in sample 8. The low latch node still drops to about -0.18 V when SAE falls. These reruns skip the .meas lines, so the figures are read from the waveforms.
