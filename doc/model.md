# Read model

The read model predicts the latch-node differential at sense enable from a handful of device and node quantities, and from it the bit-error probability and the latch's resolve time. Every quantity is taken at each corner by the model bench (model/bench.py, bench `model` in signoff/datasensecolumn.toml) from its own block simulations of the extracted column core, so the model follows the layout and the kit rather than numbers typed into it.

## Equations

Time t is counted from the wordline's 50% point. When the wordline rises, the read clamp still carries the restore's tail current I_tail. The cell current I_cell first pulls the bitline down until the clamp's gate-source voltage has grown enough to carry I_cell. This dead time is

    t0 = C_BL * n * U_T * ln(I_cell / I_tail) / I_cell

where n is the clamp's effective slope factor between the two currents. After it, the clamp's current approaches I_cell with the time constant tau_c = C_BL / g_m of the bitline and the clamp, and the latch node integrates it:

    dV(t) = I_cell / C_SL * (t' - tau_c * (1 - exp(-t' / tau_c))),   t' = t - t0

The read latch node cannot fall below V_BL plus the clamp's saturation voltage, so dV is clipped at VDD - V_BL - V_dsat. The other latch node carries only the restore tail, which both sides share, so it does not appear in dV.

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
| C_SL | column | differential-mode charge balance of the latch nodes from the release of PRE_N to sense enable, with the current of every channel on SL and SLB; each read takes the figure of the other read, so no prediction uses its own waveform |
| tau_latch | latch | growth of the latch-node differential after sense enable in a test-mode firing 2 mV (at the pads) over the trip point, between 4 and 16 times its value at sense enable |
| sigma_off, V_os | latch | V_os is SL less SLB at sense enable at the trip point, found by a 12-step search of the pad differential. sigma_off is the root sum of squares of the offsets that one kit sigma of delvto and of factuo in each of the four latch devices gives, each from one run at the trip point compared with the gain run |
| v_n (estimate) | noise | .noise of the latch-node differential with the precharge on, integrated from 1 kHz to 1 THz: the kT/C noise that SL and SLB keep when PRE_N releases them |

The device sigmas are the kit's own: the delvto and factuo constants of sg13g2_moslv_mismatch.lib over the square root of the drawn device's area, the same law as the kit's mismatch library. The bench applies each shift to every finger of the device through a copy of the kit's device card that takes delvto and factuo as parameters. The column deck is the column of circuits/datasensecolumn.sp with the synthesised sequencer and the row decoder, reading 1, 0 and 1 from rows 14, 15 and 14 as in the read testbench, so sense enable comes at the sequencer's own delay-cell taps at each corner. The column's differential at sense enable and the sense time t_SAE (SAE's 50% point less the wordline's) are taken from the last two reads.

The noise figure is an estimate. The regenerating latch adds noise of the same order as the kT/C noise of its nodes, but it is not a stationary circuit, so a .noise run cannot give that part. We first tried .noise at the latch's metastable point with SAE high, but at fs, 1.08 V, 125 C the operating point went to a rail from every starting level, so the bench takes the precharged state, which has a stable operating point at every corner. v_n is 0.7 to 1.0 mV at the five corners, against sigma_off of 5 to 9 mV, so it barely moves P_err.

## Agreement with the column

The bench prints dv_error_pct, |model - column| / column * 100 at the column's own t_SAE, the worse of reading 0 and 1, which the row model_agreement holds to at most 10% at every corner. Each figure below is from `signoff sim signoff/datasensecolumn.toml model --corner CORNER -j 1 --out build/model_ber/CORNER`, as `make model-ber` runs it, and the same command with `--out build/m_CORNER` gave the same dv_error_pct. Differentials are in mV, the sense time t_SAE in ns, and the bench's ngspice time in CPU seconds.

| Corner | t_SAE | Column, read 0 | Model, read 0 | Column, read 1 | Model, read 1 | dv_error_pct | Row | ngspice CPU s |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 0.584 | 163.5 | 176.6 | 161.6 | 175.0 | 8.3 | met | 88 |
| ss_1v08_m40C | 0.694 | 122.6 | 190.2 | 123.4 | 188.0 | 55.2 | missed | 96 |
| ff_1v32_125C | 0.570 | 151.8 | 155.7 | 156.3 | 152.8 | 2.6 | met | 92 |
| sf_1v08_m40C | 0.627 | 156.1 | 193.1 | 154.5 | 190.5 | 23.7 | missed | 105 |
| fs_1v08_125C | 0.805 | 134.5 | 140.6 | 136.8 | 139.0 | 4.6 | met | 87 |

The model overestimates the differential at the cold corners. A scratch copy of the column deck at ss, 1.08 V, -40 C, with the latch nodes, the nodes between the isolation devices and the clamps (xsa_xl, xsa_xr) and the clamp currents written out, shows why. At -40 C the isolation PMOS, whose gate is at VSS while SAE is low, loses overdrive as its latch node falls. The node between it and the clamp then falls faster than the latch node (from 0.94 V to 0.52 V while SL falls from 0.95 V to 0.72 V), and at sense enable only about half of the clamp's 13.5 uA reaches SL. The rest charges the isolation device's own node, and the clamp leaves saturation just before sense enable. The model has no term for this, because its equations carry the clamp current to the latch node whole. doc/attempts.md keeps the attempts on the row.

## Bit-error probability

`make model-ber` runs the model bench at all five corners and writes the error probability against the sense time to doc/model_ber.md and doc/model_ber.png.
