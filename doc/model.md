# Read model

The read model predicts the latch-node differential at sense enable from a handful of device and node quantities, and from it the bit-error probability and the latch's resolve time. Every quantity is taken at each corner by the model bench (model/bench.py, bench `model` in signoff/datasensecolumn.toml) from its own block simulations of the extracted column core, so the model follows the layout and the kit rather than numbers typed into it.

## Equations

Time t is counted from the wordline's 50% point. When the wordline rises, the read clamp still carries the restore's tail current I_tail. The cell current I_cell first pulls the bitline down until the clamp's gate-source voltage has grown enough to carry I_cell. This dead time is

    t0 = C_BL * n * U_T * ln(I_cell / I_tail) / I_cell

where n is the clamp's effective slope factor between the two currents. After it, the clamp's current approaches I_cell with the time constant tau_c = C_BL / g_m of the bitline and the clamp, and the latch node integrates it:

    dV(t) = I_cell / C_SL * (t' - tau_c * (1 - exp(-t' / tau_c))),   t' = t - t0

The clamp does not drive the latch node directly. Its drain is the clamp-side node X (xsa_xl for SL, xsa_xr for SLB), which reaches the latch node through the isolation PMOS, whose gate is at VSS while SAE is low. So each clamp draws its current from its node X, of capacitance C_X, and the isolation device refills X from the latch node with the current

    I_iso = beta_iso / 2 * (max(V_SL - V_T,iso, 0)^2 - max(V_X - V_T,iso, 0)^2)

the square law of a device whose gate is at VSS, with the latch-node end as its source. The read clamp draws I_tail + (I_cell - I_tail) * (1 - exp(-t' / tau_c)) and the other clamp I_tail * exp(-t' / tau_c), so the difference of the two is the ramp above. The model integrates both sides, each with its latch node C_SL, its node X and its isolation device, from the latch nodes' level V_start at the wordline's 50% point, with each node X where its isolation device carries I_tail. dV is the other latch node less the read one. While the isolation device is stiff, X follows the latch node and dV is the ramp above shared between C_SL and C_X. At -40 C the device's threshold is high, so as the read latch node falls the device saturates, X falls away from the latch node and the latch node gets less than the clamp's current. The two sides are stepped explicitly, in at least 4000 steps and at least four to node X's shortest time constant.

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
| V_start | column | the read latch node at the wordline's 50% point |
| C_SL | column | differential-mode charge balance of the latch nodes from the release of PRE_N to sense enable, with the current of every channel on SL and SLB; each read takes the figure of the other read, so no prediction uses its own waveform |
| V_T,iso, beta_iso, C_X | static | after the two holds each wordline comes on again and the precharge lets its latch node go, which then falls through the isolation device on the clamp's current. Where the node passes 0.1 VDD and 0.2 VDD below V_start, the isolation device's current and the levels at both its ends give the square law's two constants. C_X is the charge that the clamp takes from node X beyond the isolation device's current between those two points, over the fall of X |
| tau_latch | latch | growth of the latch-node differential after sense enable in a test-mode firing 2 mV (at the pads) over the trip point, between 4 and 16 times its value at sense enable |
| sigma_off, V_os | latch | V_os is SL less SLB at sense enable at the trip point, found by a 12-step search of the pad differential. sigma_off is the root sum of squares of the offsets that one kit sigma of delvto and of factuo in each of the four latch devices gives, each from one run at the trip point compared with the gain run |
| v_n (estimate) | noise | .noise of the latch-node differential with the precharge on, integrated from 1 kHz to 1 THz: the kT/C noise that SL and SLB keep when PRE_N releases them |

The device sigmas are the kit's own: the delvto and factuo constants of sg13g2_moslv_mismatch.lib over the square root of the drawn device's area, the same law as the kit's mismatch library. The bench applies each shift to every finger of the device through a copy of the kit's device card that takes delvto and factuo as parameters. The column deck is the column of circuits/datasensecolumn.sp with the synthesised sequencer and the row decoder, reading 1, 0 and 1 from rows 14, 15 and 14 as in the read testbench, so sense enable comes at the sequencer's own delay-cell taps at each corner. The column's differential at sense enable and the sense time t_SAE (SAE's 50% point less the wordline's) are taken from the last two reads.

The noise figure is an estimate. The regenerating latch adds noise of the same order as the kT/C noise of its nodes, but it is not a stationary circuit, so a .noise run cannot give that part. We first tried .noise at the latch's metastable point with SAE high, but at fs, 1.08 V, 125 C the operating point went to a rail from every starting level, so the bench takes the precharged state, which has a stable operating point at every corner. v_n is 0.7 to 1.0 mV at the five corners, against sigma_off of 5 to 9 mV, so it barely moves P_err.

## Agreement with the column

The bench prints dv_error_pct, |model - column| / column * 100 at the column's own t_SAE, the worse of reading 0 and 1, which the row model_agreement holds to at most 10% at every corner. Each figure below is from `signoff sim signoff/datasensecolumn.toml model --corner CORNER -j 1 --out build/model_ber/CORNER`, as `make model-ber` runs it. At tt and ss the same command with `--out build/m3_CORNER` gave the same figures. Differentials are in mV, the sense time t_SAE in ns and the bench's ngspice time in CPU seconds. The column "without isolation" is the ramp with the whole clamp current on the latch node, which the bench also prints (dv_free). These runs were made before the write window's drawn gates went into the sequencer; the sign-off runs of ada4e9c, 5f8093f and b0ac073, with them, gave dv_error_pct 11.0% at tt, 18.5% at ss, 17.9% at ff, 2.4% at sf and 17.8% at fs. With the replica read path in clamp_bias, which holds the read side's bitline at 5/13 VDD, the model bench in the clean-clone sign-off run of 715db3d gives 3.4% at tt, 20.8% at ss, 7.8% at ff, 10.8% at sf and 11.8% at fs.

| Corner | t_SAE | Column, read 0 | Model, read 0 | Column, read 1 | Model, read 1 | Without isolation, read 1 | dv_error_pct | Row | ngspice CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 0.584 | 163.2 | 145.5 | 161.4 | 142.9 | 174.6 | 11.5 | missed | 90 |
| ss_1v08_m40C | 0.694 | 124.3 | 145.7 | 124.5 | 143.1 | 187.2 | 17.2 | missed | 86 |
| ff_1v32_125C | 0.570 | 151.8 | 130.8 | 156.3 | 127.3 | 152.8 | 18.5 | missed | 101 |
| sf_1v08_m40C | 0.627 | 155.8 | 158.8 | 154.1 | 155.5 | 189.8 | 1.9 | met | 104 |
| fs_1v08_125C | 0.805 | 134.6 | 113.9 | 136.7 | 111.4 | 138.7 | 18.5 | missed | 86 |

The isolation term moves the model the right way at the cold corners, where the ramp alone was 50% high at ss, but the model is now low at the warm ones. There the isolation device is stiff and never limits, and the model's loss is the share of the clamp's charge that C_X takes (C_X is about 4.2 fF against C_SL of about 27 fF, so about 14%). The ramp alone agreed with the column to within 8% at those corners, which suggests that the column's clamp delivers more than I_cell during the read by about that share, so the clamp's current while its drain node falls is the term to look at next. At ss the model stays high. Its common-mode fall of the latch nodes carries only the restore tail, which is less than the column's, so its read latch node stays higher and its isolation device limits later. The bench prints c_x, v_t_iso and beta_iso for each read. doc/attempts.md keeps the attempts on the row.

## Bit-error probability

`make model-ber` runs the model bench at all five corners and writes the error probability against the sense time to doc/model_ber.md and doc/model_ber.png.
