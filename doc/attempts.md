# Attempts on unmet rows

Each row of the specification that is still missed keeps its attempts here, with the figure that each gave and the run that made it. The rows stand in signoff/pending with their best figure.

## supply_current (at most 140 uA at tt, 1.2 V, 27 C)

All figures are `idd_ua` from `signoff sim signoff/datasensecolumn.toml power --corner tt_1v20_27C`, eight alternating writes and reads at 100 MHz, on the schematic.

| Attempt | Change | idd_ua |
|---|---|---|
| 1 | first cut: sg13g2_buf_8 on PRE_N, PDL and PDR, plain output inverters on SL and SLB | 177.4 |
| 2 | output gates as NOR with SAEB, so the latch nodes floating at mid-rail after a write draw no current; sg13g2_buf_4 on PRE_N, PDL and PDR | 166.8 |
| 3 | sense window one sg13g2_dlygate4sd3_1 and one sg13g2_dlygate4sd2_1 instead of two sd3, SAE on sg13g2_buf_2 | 164.9 |
| 4 | precharge 1 um and equalizer 0.4 um in all sixteen columns (PRE_N load); undone after attempt 5, because it cut the latch-node differential at ss to 118 mV | 160.6 |
| 5 | sense window back to two sd3 (attempt 3 cut the latch-node differential at ss to 93.8 mV), pull-downs 1.5 um in all sixteen columns | 158.3 |
| 6 | precharge back to 1.5 um and 0.6 um, clamp_bias replica at half width (read SNM at fs); this is the design as it stands. 163.9 uA at reltol 1e-3; the sign-off run that the README reported at the time, at 1e-4, gave 162.5 uA | 162.5 |

The review repairs of the whole column moved idd_ua as below. These are not attempts on the row, which stays open until the whole specification is built; they record what each repair cost or saved, from the same power testbench at tt (schematic).

| Repair | idd_ua |
|---|---|
| local decode of the pull-downs (shared RST and WRS on sg13g2_buf_2 in place of PDL and PDR on sg13g2_buf_4), SAE buffered in every column and driven by a sg13g2_buf_4, estimated latch wiring of 5 fF a node | 158.7 |
| output latch as two cross-coupled NOR gates in place of the gated latch (in a run without the estimated wire loads of the core) | 154.5 |
| the column core extracted in place of the schematic blocks, and the registers on a second clock buffer (`signoff run signoff/datasensecolumn.toml --only spec`, full run on 2026-12-23) | 160.0 |
| the write's wordline and WRS window to tap_f, twice the read's, drawn from kit cells (`signoff sim signoff/datasensecolumn.toml power --corner tt_1v20_27C`) | 163.4 |

A split of the supply at attempt 4, from a scratch copy of the power testbench with one zero-volt source for each kind of standard cell in the sequencer, gave: sequencer 120 uA (output buffers 50, delay cells 24, registers 17, clock buffer 6, gates and latch 23), clamp_bias 23 uA, column core 14 uA, decoder 7 uA. The plan's budget gave the sequencer 60 uA. Its output buffers drive the precharge, pull-down and wordline-enable gates of all sixteen columns, and each kit delay cell draws about 4 uA at 100 MHz. Closing the row needs the sequencer at about 100 uA, which means a delay line with fewer or cheaper stages, or control buffers sized against the gate load of the macro rather than kit buffers. That work is still open.

## flow_violations (at most 0)

All figures are `violations` from `signoff sim signoff/datasensecolumn.toml flow` (the same script as `make flow`), the sum of the routing DRC count, the antenna count, the finish report's slew, capacitance, fanout, setup and hold counts, and the kept cells that the flow changed.

| Attempt | Change | violations |
|---|---|---|
| 1 | stock clock tree step, delay cells, latch and drivers kept with the nets between them | none: CTS built trees on every tap net and stopped on a kept delay cell (ODB-0370) |
| 2 | every cell but the registers kept with the nets it drives, CTS pointed at the CLK port net so that it builds nothing | 1 |
| 3 | the seven registers on a second sg13g2_buf_2 behind clock_buffer, in rtl/sequencer.sv | 0 |

In attempt 2 the one violation was the fanout of clock_buffer/X, 12 pins against the kit Liberty's default_max_fanout of 8. The flow's repair does not touch clock nets, and a clock tree in front of the registers would delay the mode bits by the tree's depth against the one delay cell of margin that tap_b gives them. Two buffers side by side on CLK gave the clock tree step two sinks, and it stopped on the kept buffers (ODB-0370). In series, CLK keeps a single sink, clock_buffer drives six pins and the new buffer the seven registers, which see the edge one buffer late. Routing DRC and antennas are clean in every attempt. The row is met.

## model_agreement (at most 10% at every corner)

All figures are dv_error_pct from `signoff sim signoff/datasensecolumn.toml model --corner CORNER -j 1`, each corner in its own run folder under build/, the worse of reading 0 and 1, on the extracted core. Attempt 3's figures are from the run of `make model-ber` (`--out build/model_ber/CORNER`), and its own runs at tt and ss gave the same. Attempt 3, again, is the model bench in the clean-clone sign-off run of 715db3d, and the bench on 431bfba gave the same 10.82% at sf. Attempt 4's figures are from the bench at each corner on c634bac, and `make model-ber` gave the same.

| Attempt | Change | tt_1v20_27C | ss_1v08_m40C | ff_1v32_125C | sf_1v08_m40C | fs_1v08_125C |
|---|---|---|---|---|---|---|
| 1 | the plan's equations as they stand: dead time with the clamp's effective slope factor, tau_c from g_m at I_cell, C_SL as the latch nodes' differential-mode capacitance, clip at V_BL plus the clamp's V_dsat | 8.3 | 55.2 | 2.6 | 23.7 | 4.6 |
| 1, again | the same model on the present core (latch quad with the wider row gap), before attempt 2 | 8.2 | 52.4 | 2.6 | 23.4 | 4.5 |
| 2 | the read clamp draws from its clamp-side node X (C_X), which the isolation PMOS refills from SL by its square law; the law and C_X from a release of the precharge in the static deck, fitted where SL passes 0.75 VDD and 0.65 VDD | 17.1 | 5.0 | no value | 2.9 | 28.8 |
| 3 | the law fitted over SL's own span, 0.1 VDD and 0.2 VDD below its level at wordline rise, and the other side's clamp also drawn through its own isolation device and node X | 11.5 | 17.2 | 18.5 | 1.9 | 18.5 |
| 3, again | the same model on 431bfba, with the replica read path in clamp_bias, which holds the read side's bitline at 5/13 VDD | 3.4 | 20.8 | 7.8 | 10.8 | 11.8 |
| 4 | the latch nodes and the clamp-side nodes each as a coupled pair with a common-mode and a differential-mode capacitance, the other clamp's current falling from the wordline's rise, the clamp's drain charge against its bitline (C_DS), and each latch node from its own level at wordline rise | 6.0 | 8.7 | 4.9 | 3.1 | 9.0 |

Waveforms of a scratch copy of the model bench's column deck at ss (latch nodes, the isolation devices' clamp-side nodes and the clamp currents written out) show the cause at the cold corners. The isolation PMOS has its gate at VSS while SAE is low, and at -40 C it loses overdrive as its latch node falls. Its clamp-side node falls from 0.94 V to 0.52 V while SL falls from 0.95 V to 0.72 V, so at sense enable only about 7.4 uA of the clamp's 13.5 uA reaches SL, and the clamp leaves saturation. The model's equations carry the whole clamp current to the latch node.

Attempt 2 brought ss and sf within the row. At ff the bench stopped with no value, because the isolation device carried the same current at both fitting levels, which the fit then refused. It also set the model low at tt and fs, by debiting the read side alone with the charge that node X takes as both latch nodes fall together on the restore tail.

Attempt 3 takes the fit to the levels that SL covers in a read and treats both sides alike, so a common-mode fall no longer reaches dV. It gives a value at every corner and the smallest worst case of the three, but the model is now 11% to 19% low at tt, ff and fs and 17% high at ss. At the warm corners the isolation device never limits, and the model's loss is the share of the clamp charge that C_X takes, about 14%, which the ramp alone did not need to agree within 8%. So the clamp seems to deliver more than I_cell while its drain node falls, which the model does not carry. At ss the model's latch nodes fall less in common mode than the column's, so its isolation device limits later.

The replica read path in clamp_bias raised the read side's bitline at -40 C (413 mV at sf, where it was 382 mV), so the restore takes more charge from the latch nodes before the read and they fall further together. The model took the gain of the higher bitline in full and almost none of the extra loss in the isolation device, and sf went from 8.6% to 10.8% (attempt 3, again).

Attempt 4 started from waveforms of a scratch copy of the bench's column deck at sf, ss, tt, ff and fs on 431bfba, with both latch nodes, both nodes X, the clamp and isolation currents and, through 0 V sources put into a copy of the extracted netlist, the clamps' drain currents written out. They showed four things the model did not carry. (1) The charge that leaves SL and SLB together over their common fall gives 17.6 to 18.0 fF at every corner, against 29.8 to 31.0 fF for their difference, so both latch nodes fall about 1.7 times further in common mode than the model let them. (2) The nodes X have 3.3 fF in common mode and 5.7 to 6.0 fF in differential mode by their drain currents; the extraction draws 1.31 fF between them. (3) The clamp's drain current differs from its channel current by about 1.9 fF times the fall of X and 4.5 to 4.8 fF times the fall of its bitline (a fit over the read at sf and fs, residual under 0.06 uA). (4) The other clamp's current falls from the wordline's rise, not after the read side's dead time: at fs it goes from 6.1 to 3.7 uA in the first 0.16 ns. Step by step on the bench parameters of 431bfba, in a scratch script (worst of the two reads, tt, ss, ff, sf, fs): C_cm alone gave 4.1, 15.3, 8.1, 9.8 and 12.6%; with the nodes X as a pair of C_X - C_XX and C_X + C_XX, 8.2, 7.2, 11.6, 4.9 and 16.5%; with the other clamp from the wordline's rise and C_DS of 4.5 fF as well, 4.7, 10.3, 5.7, 4.7 and 8.7%. In the bench, with C_DS measured in the static deck (4.6 to 5.0 fF), the model gave 6.2, 10.1, 5.2, 3.8 and 9.3%. The latch nodes are 0.9 to 1.7 mV apart against a read of 0 at the wordline's rise in the column, and with each latch node starting from its own level the bench gives the figures of the row above: the row is met at every corner, the closest fs at 9.0% on read 1. The model in the bench is attempt 4's.
