# Read model

The read model predicts the latch-node differential at sense enable from a handful of device and node quantities, and from it the bit-error probability and the latch's resolve time. Every quantity is taken at each corner by the model bench (model/bench.py, bench `model` in signoff/datasensecolumn.toml) from its own block simulations of the extracted column core, so the model follows the layout and the kit rather than numbers typed into it.

## Equations

Time t is counted from the wordline's 50% point. When the wordline rises, the read clamp still carries the restore's tail current I_tail. The cell current I_cell first pulls the bitline down until the clamp's gate-source voltage has grown enough to carry I_cell. This dead time is

    t0 = C_BL * n * U_T * ln(I_cell / I_tail) / I_cell

where n is the clamp's effective slope factor between the two currents. After it, the read clamp's current approaches I_cell with the time constant tau_c = C_BL / g_m of the bitline and the clamp. The other side's bitline has no cell on it and only rises from the wordline's rise, so its clamp's current falls from I_tail with the same time constant:

    I_read(t)  = I_tail + (I_cell - I_tail) * (1 - exp(-t' / tau_c)),   t' = max(t - t0, 0)
    I_other(t) = I_tail * exp(-t / tau_c)

With each clamp's whole current on its latch node, the differential is the difference of their integrals over C_SL:

    dV_free(t) = (Q_read(t) - Q_other(t)) / C_SL
    Q_read(t)  = I_tail * t + (I_cell - I_tail) * (t' - tau_c * (1 - exp(-t' / tau_c)))
    Q_other(t) = I_tail * tau_c * (1 - exp(-t / tau_c))

The clamp does not drive the latch node directly. Its drain is the clamp-side node X (xsa_xl for SL, xsa_xr for SLB), which reaches the latch node through the isolation PMOS, whose gate is at VSS while SAE is low. So each clamp draws its current from its node X, and the isolation device refills X from the latch node with the current

    I_iso = beta_iso / 2 * (max(V_SL - V_T,iso, 0)^2 - max(V_X - V_T,iso, 0)^2)

the square law of a device whose gate is at VSS, with the latch-node end as its source.

Both pairs of nodes are coupled. SL and SLB are coupled to each other by 2.3 fF of wire in the extraction and by the latch devices, whose gates each take the other node and whose head and tail float while SAE is low. So a fall of both together sees the common-mode capacitance C_cm, about 18 fF in the bench at every corner, and a difference between them the differential-mode capacitance C_SL, about 30 fF. With charges q_r and q_o taken from the read and the other node,

    dV_mean = -(q_r + q_o) / (2 * C_cm),   d(V_r - V_o) = -(q_r - q_o) / C_SL

The two nodes X are coupled by the wire capacitance C_XX between them, about 1.3 fF in the extraction. C_X is the capacitance of one node X falling while the other is held, so the pair has C_X - C_XX in common mode and C_X + C_XX in differential mode, with the same two rules. The clamp's channel charge follows its gate-source voltage, and its drain's share of it makes the clamp take C_DS * dV_BL/dt more from node X than its channel current while its bitline moves, about 4.8 fF at sf. Each bitline moves on its clamp's current less its cell's over C_BL, so node X takes

    I_iso - I_clamp - C_DS * (I_clamp - I_cell,side) / C_BL

with I_cell,side the cell current on the read side and zero on the other. On the read side the falling bitline so gives node X some charge back, and on the other side the rising bitline takes some more.

The model integrates the four nodes from the wordline's 50% point, the read latch node from its level V_start and the other from its own level V_other, each node X where its isolation device carries I_tail. dV is the other latch node less the read one. While the isolation devices are stiff, each node X follows its latch node. At -40 C their threshold is high, so as the read latch node falls its device saturates, X falls away from the latch node and the latch node gets less than the clamp's current. Both latch nodes fall together on the two clamps' current, and the lower they fall the earlier the read side's device limits, so the common-mode capacitance sets how much of the read's current gets through at the cold corners. The nodes are stepped explicitly, in at least 4000 steps and at least four to the shortest time constant of a node X.

The read latch node cannot fall below V_BL plus the clamp's saturation voltage, so dV is clipped at VDD - V_BL - V_dsat.

The latch resolves the wrong way with the probability

    P_err = Phi(-(dV(t_SAE) - V_os) / sqrt(sigma_off^2 + v_n^2))

where sigma_off is the latch's offset sigma at the latch nodes, v_n its noise and V_os its systematic offset against the read in question (the extracted core's latch has a few millivolts of it, see below). The worse of reading 0 and 1 is taken by value. The time from sense enable to a half-rail decision is

    t_resolve = tau_latch * ln(VDD / 2 / dV(t_SAE))

## Where each parameter comes from

The bench writes four decks into its run folder and runs them in ngspice, one thread each. Each includes the corner's models ($SIGNOFF_HEADER) and the extracted core ($SIGNOFF_NETLIST), with other_columns on the shared nets and every strobe through a kit buffer. Devices are found in the extracted netlist by their connections (the clamp fingers by their VCLAMP gate and bitline, the latch fingers by their cross-coupled gates), so the bench follows a redrawn core.

| Parameter | Deck | How |
|---|---|---|
| I_cell, g_m, V_BL, V_dsat | static | row 15 (read 0) and then row 14 (read 1) held on with the latch nodes precharged; the access device's current, the read clamp's gm and vdss and the bitline voltage at the end of each 4 ns |
| I_tail | column | the read clamp's current at the wordline's 50% point |
| n | column and static | the read bitline's step from the wordline's 50% point to its static level V_BL, over U_T ln(I_cell / I_tail) |
| C_BL | column | charge balance of the restore: the read clamp's current integrated while the bitline rises from 0.2 VDD to its level at wordline rise |
| V_start, V_other | column | the read latch node and the other latch node at the wordline's 50% point |
| C_SL, C_cm | column | differential-mode and common-mode charge balance of the latch nodes from the release of PRE_N to sense enable, with the current of every channel on SL and SLB: the difference (for C_SL) or the sum (for C_cm) of the charge that leaves the two nodes over the difference or the sum of their falls; each read takes the figures of the other read, so no prediction uses its own waveform |
| V_T,iso, beta_iso, C_X | static | after the two holds each wordline comes on again and the precharge lets its latch node go, which then falls through the isolation device on the clamp's current. Where the node passes 0.1 VDD and 0.2 VDD below V_start, the isolation device's current and the levels at both its ends give the square law's two constants. C_X is the charge that the clamp takes from node X beyond the isolation device's current between those two points, over the fall of X |
| C_DS | column and static | while each wordline is first held on, its bitline falls to V_BL with the latch node precharged; from where the bitline passes its level at wordline rise in the column to the end of the hold, the charge that the clamp takes from node X beyond the isolation device's current and C_X times the fall of X, over the bitline's fall |
| C_XX | extracted netlist | the sum of the capacitors that the extraction draws between xsa_xl and xsa_xr (zero in a netlist that has none) |
| tau_latch | latch | growth of the latch-node differential after sense enable in a test-mode firing 2 mV (at the pads) over the trip point, between 4 and 16 times its value at sense enable |
| sigma_off, V_os | latch | V_os is SL less SLB at sense enable at the trip point, found by a 12-step search of the pad differential. sigma_off is the root sum of squares of the offsets that one kit sigma of delvto and of factuo in each of the four latch devices gives, each from one run at the trip point compared with the gain run |
| v_n (estimate) | noise | .noise of the latch-node differential with the precharge on, integrated from 1 kHz to 1 THz: the kT/C noise that SL and SLB keep when PRE_N releases them |

The device sigmas are the kit's own: the delvto and factuo constants of sg13g2_moslv_mismatch.lib over the square root of the drawn device's area, the same law as the kit's mismatch library. The bench applies each shift to every finger of the device through a copy of the kit's device card that takes delvto and factuo as parameters. The column deck is the column of circuits/datasensecolumn.sp with the synthesised sequencer and the row decoder, reading 1, 0 and 1 from rows 14, 15 and 14 as in the read testbench, so sense enable comes at the sequencer's own delay-cell taps at each corner. The column's differential at sense enable and the sense time t_SAE (SAE's 50% point less the wordline's) are taken from the last two reads.

The noise figure is an estimate. The regenerating latch adds noise of the same order as the kT/C noise of its nodes, but it is not a stationary circuit, so a .noise run cannot give that part. We first tried .noise at the latch's metastable point with SAE high, but at fs, 1.08 V, 125 C the operating point went to a rail from every starting level, so the bench takes the precharged state, which has a stable operating point at every corner. v_n is 0.7 to 1.0 mV at the five corners, against sigma_off of 5 to 9 mV, so it barely moves P_err.

## Agreement with the column

The bench prints dv_error_pct, |model - column| / column * 100 at the column's own t_SAE, the worse of reading 0 and 1, which the row model_agreement holds to at most 10% at every corner. Each figure below is from `signoff sim signoff/datasensecolumn.toml model --corner CORNER -j 1`, one run folder a corner, on c634bac (doc/attempts.md, attempt 4); `make model-ber` on the same code gave the same figures. Differentials are in mV, the sense time t_SAE in ns and the bench's ngspice time in CPU seconds. The column "without isolation" is dV_free, the ramp with each clamp's whole current on its latch node, which the bench also prints.

| Corner | t_SAE | Column, read 0 | Model, read 0 | Column, read 1 | Model, read 1 | Without isolation, read 1 | dv_error_pct | Row | ngspice CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 0.580 | 145.4 | 141.9 | 148.9 | 140.0 | 210.8 | 6.0 | met | 136 |
| ss_1v08_m40C | 0.690 | 117.8 | 127.9 | 121.4 | 126.6 | 199.0 | 8.7 | met | 134 |
| ff_1v32_125C | 0.566 | 132.7 | 136.0 | 142.3 | 135.4 | 199.9 | 4.9 | met | 114 |
| sf_1v08_m40C | 0.623 | 137.2 | 141.4 | 140.0 | 139.4 | 205.3 | 3.1 | met | 126 |
| fs_1v08_125C | 0.799 | 118.0 | 114.1 | 124.5 | 113.3 | 173.0 | 9.0 | met | 107 |

The measured quantities hardly move between corners: C_cm is 17.7 to 18.0 fF, C_DS 4.6 to 5.0 fF, C_X 6.1 to 6.2 fF and C_XX 1.31 fF. The column reads 1 with 2.8 to 9.6 mV more differential than 0 at every corner. About 1 to 2 mV of that is already there at the wordline's rise, which the model takes from V_other. The rest the model does not carry, so its worst read is read 0 at the cold corners, where it is high, and read 1 at the warm ones, where it is low; fs, read 1 is the closest to the limit at 9.0%. The model's read side also starts late: its read clamp holds I_tail through the dead time, while the column's clamp current already rises as its bitline starts to fall, and at fs, read 1 the model's differential trails the column's by 6 to 11 mV from 0.3 ns on (a scratch copy of the bench's column deck that writes out both latch nodes, the nodes X, the clamp and isolation currents and, through 0 V sources, the clamps' drain currents). The bench prints c_cm, c_x, c_xx, c_ds, v_t_iso and beta_iso for each read. doc/attempts.md keeps the attempts on the row.

## Bit-error probability

`make model-ber` runs the model bench at all five corners and writes the error probability against the sense time to doc/model_ber.md and doc/model_ber.png.
