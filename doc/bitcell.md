# bitcell

The bitcell is a 6T cell on logic rules: two cross-coupled inverters with storage nodes Q (BL side) and QB (BLB side), and an NMOS access device from each node to its bitline, gated by WL. The column's testbenches set a cell's value with `.ic` on Q and QB, so both names are kept.

| Port | Direction | Meaning |
|---|---|---|
| BL, BLB | inout | bitlines, BL on the Q side |
| WL | in | wordline from the row decoder, high opens the cell |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Read and write in this column

A read does not precharge the bitlines to VDD. Both bitlines are reset to VSS and then lifted by the clamps, and while the wordline is high each bitline sits near V_BL, the clamp source level. This disturbs the cell from both sides. The access device on the 0 side pulls Q up toward V_BL, which is harmless because V_BL stays well below the inverter trip point. The access device on the 1 side pulls QB down toward V_BL with a gate drive of VDD - V_BL, against the pull-up. That side sets the read margin.

V_BL is not fixed by the cell. The clamp's gate is VCLAMP, which clamp_bias sets so that a clamp carrying 10 uA sits at 0.40 VDD (its replica is half the clamp's width at 5 uA). The clamp on the read side carries the cell current, so its VGS is larger and V_BL is lower, and a stronger cell pulls its own bitline further down. With the first sizes (access 0.3 um x 0.16 um) I_cell was 31 to 48 uA and V_BL fell to 0.21 to 0.27 V, where the butterfly with both bitlines held at V_BL scored 0 at tt, ff and fs. The access device is therefore long, so the cell current stays near 15 uA at ss and V_BL near 0.35 V.

A write turns on one write-driver pull-down (1.5 um) for the wordline window, two sg13g2_dlygate4sd3_1, while the other bitline floats. The sequencer resets and restores both bitlines at the start of every access, so at wordline rise the floating bitline is near the restore level, and its clamp keeps feeding it from the precharged latch node. The access device on the driven side has to pull Q below the trip point of the other inverter before the wordline falls.

The two needs pull the pull-up in opposite directions. The read at fs (fast NMOS, slow PMOS, 125 C) wants a strong pull-up, and the write at ff (both fast, 1.32 V, 125 C) wants a weak one. The sizes below trade these two corners against each other, and the write at ff keeps the least spare (see Open points).

## Sizes

| Devices | Size (W x L) | Reason |
|---|---|---|
| XMDL, XMDR (pull-down) | NMOS 0.7 um x 0.13 um | gain of the half-cells in the read butterfly, and no wider because its gate load on Q and QB slows the write at ff |
| XMUL, XMUR (pull-up) | PMOS 0.15 um x 0.27 um | strongest pull-up that still lets the access flip the cell inside the ff wordline pulse |
| XMAL, XMAR (access) | NMOS 0.15 um x 0.7 um | holds I_cell near 15 uA at ss, which keeps V_BL near 0.35 V, with 21% margin on I_cell |

Junction areas use a 0.34 um diffusion length on every device. The schematic carries no wire, since every column testbench simulates the drawn core extracted. The access gate is 0.105 um2, about twice the first cut's 0.048 um2, so each wordline carries about twice the gate load.

The choice comes from `python3 scripts/bitcell_sweep.py`, which writes doc/bitcell_sweep.md. It holds each candidate's bitline with a copy of the column's clamp biased by clamp_bias, so every candidate is judged at its own V_BL. Its V_BL and SNM agree with the snm testbench within 5 mV. In the sweep as first run, a 0.30 um pull-up gave 0.12 ns of write spare at ff instead of 0.04 ns but only 79 mV of SNM at fs and 115 mV at tt, and a 0.25 um pull-up failed the write at ff. The sweep run again with the local write decode and the drawn core's wire estimates gives 0.15 ns against 0.09 ns, with 122 mV and 162 mV, so the chosen cell still keeps the most SNM.

## Read SNM testbench

benches/snm.sp prints read_snm_mv, the smaller of two read butterflies: with both bitlines at V_BL, and with each bitline at the level that the restore leaves at wordline rise. Both levels come from a transient of the column itself, column_core with clamp_bias, the row decoder and other_columns, so the bitline capacitance, the clamp pair and the VCLAMP step of sixteen columns are the project's own. The reset and restore come from kit delay cells and gates as the sequencer makes them (clock to tap b, one sg13g2_dlygate4sd3_1 to tap c, then WLE and the decoder), so the restore time follows the corner. Row 15 holds 0 on its BL side and every other row holds 1.

The transient starts from standby, resets both bitlines, restores them and opens row 15. The restore level is taken on each bitline as WL15 crosses VDD/2. PRE_N stays low after that, so the clamps stay saturated, and V_BL is the average of BL over the last 0.5 ns of a 6 ns run. The testbench checks that BL moved by less than 2 mV over the 0.5 ns before, that row 15 still holds its value, and that every measure ran. I_cell is the current of a copy of the row 15 cell whose two bitlines follow BL through voltage sources.

The butterflies use two more instances of the bitcell subcircuit with their bitlines held by sources. In one, a VCVS replaces the output of the left inverter and forces Q to QB plus a swept shift, so QB traces the right half-cell. The other does the same for the left half-cell. Both curves are then sampled along the diagonal Q - QB = shift, the 45 degree rotated coordinate, and the side of the largest square in a lobe is the largest difference between the two Q values between the lobe's crossings. The shift runs from -VDD to VDD in 2 mV steps. A disturbed butterfly can cross more than three times near its middle, so the first lobe is taken between the first two crossings and the last between the last two. A butterfly with one crossing holds one state and scores 0.

Each corner takes about 30 s, the signoff command included.

## Results

From the snm testbench in the clean-clone sign-off run of b0ac073 that the README's results table comes from (5f8093f gave the same figures) (`signoff run signoff/datasensecolumn.toml`), without mismatch. The butterfly cells are the schematic bitcell, and the bitline levels come from the extracted column core.

| Corner | V_BL (mV) | Restore level (mV) | SNM at V_BL (mV) | SNM at restore (mV) | read_snm_mv | I_cell (uA) | Restore (ns) |
|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 414.1 | 519.8 | 174.7 | 260.9 | 174.7 | 19.2 | 0.46 |
| ss_1v08_m40C | 388.3 | 491.9 | 180.0 | 265.6 | 180.0 | 15.2 | 0.64 |
| ff_1v32_125C | 464.1 | 539.5 | 215.8 | 240.5 | 215.8 | 18.7 | 0.40 |
| sf_1v08_m40C | 381.8 | 483.3 | 196.2 | 274.3 | 196.2 | 17.0 | 0.51 |
| fs_1v08_125C | 404.9 | 497.3 | 134.1 | 192.2 | 134.1 | 12.6 | 0.63 |

The limit is 120 mV at every corner, and fs has the least margin. The clamp lifts the bitlines above V_BL during the restore, because its current falls below I_cell as it approaches its level, so the butterfly at V_BL is the smaller one at every corner.

With the first clamp_bias, whose replica was a full copy of the clamp at 5 uA, V_BL was 343 to 408 mV and fs gave 94.6 mV. Its replica now has half the clamp's width (doc/clamp_bias.md), which lifted V_BL by 45 to 60 mV.

I_cell at ss, -40 C, 1.08 V is 15.2 uA with both bitlines at V_BL (from the ss run above), against 12 uA.

With the first clamp_bias, `signoff sim signoff/datasensecolumn.toml snm --corner ss_1v08_m40C --at vdd=1.32` gave 206.3 mV and `--corner ff_1v32_125C --at vdd=1.08` gave 138.4 mV. These crossings were not run again with the present clamp_bias.

## Write check

The write is now judged by the write testbench and its row write_margin at every corner, a static wordline margin that doc/write_margin.md describes, with a 30-sample mismatch run at ff and sf. The two earlier checks below ran outside signoff with the first clamp_bias, before its replica was halved, and are kept as the record behind the sizes. The pattern testbench of the sign-off run writes and reads both values in every row at every corner with the present one.

The bitcell sweep writes a 0 into a cell that holds 1, with the wordline window made by two sg13g2_dlygate4sd3_1, BL pulled down by a 1.5 um NMOS, both bitlines restored to 0.45 V, and BLB floating on its clamp whose latch node starts at VDD. Its window is about 0.08 ns shorter than the column's at ff, so its spare is on the safe side there. It also gives a DC write margin, the trip point of the unloaded inverter less the level the access pulls Q to with BL and QB at VSS.

| Corner | DC write margin (mV) | Window (ns) | Flip to WL fall (ns) |
|---|---|---|---|
| tt_1v20_27C | 146 | 0.55 | 0.23 |
| ss_1v08_m40C | 255 | 0.63 | 0.24 |
| ff_1v32_125C | -75 | 0.55 | 0.04 |
| sf_1v08_m40C | 191 | 0.59 | 0.22 |
| fs_1v08_125C | 103 | 0.75 | 0.34 |

A scratch deck then ran the whole column (datasensecolumn with the synthesized sequencer, other_columns carrying the new access size on every wordline), writing 0 into row 15, reading it, writing 1 and reading it again, one clock every 10 ns. Every write flipped the cell and every read returned the written value. The time is from WL15 at 50% to the crossing of Q and QB, and the spare runs to WL15 falling through 50%.

| Corner | Flip after WL rise (ns) | Spare, write 0 (ns) | Spare, write 1 (ns) |
|---|---|---|---|
| tt_1v20_27C | 0.33 | 0.35 | 0.35 |
| ss_1v08_m40C | 0.38 | 0.46 | 0.46 |
| ff_1v32_125C | 0.50 | 0.14 | 0.12 |
| sf_1v08_m40C | 0.36 | 0.37 | 0.36 |
| fs_1v08_125C | 0.42 | 0.50 | 0.49 |

The ss run needed `.options rshunt=1e12`, because without it the column's initial operating point did not converge at -40 C.

At ff the DC write margin is negative. The write succeeds only because the floating bitline starts at the restore level and its clamp holds it there, so QB is pulled up from the far side while Q is pulled down. The weak pull-up needs that help at every corner. In a scratch run of the sweep's write deck with the floating bitline and its latch node starting at VSS, the cell did not flip within the pulse at tt, ff or sf, because QB cannot rise until the pull-up has charged the floating bitline through the access device. The write therefore depends on the reset and restore that the sequencer runs before every access, writes included.

## Open points

- The static write margin is positive at every corner and in every mismatch sample (doc/write_margin.md), but at ff its mean is only 3.4 sigma above zero over 30 samples.
- A write that skipped the restore, leaving the floating bitline at VSS from an earlier write, would fail. Every access starts with the reset and restore, writes too.
