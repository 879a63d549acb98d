# bitcell

The bitcell is a 6T cell on logic rules: two cross-coupled inverters with storage nodes Q (BL side) and QB (BLB side), and an NMOS access device from each node to its bitline, gated by WL. The column's testbenches set a cell's value with `.ic` on Q and QB, so both names are kept.

| Port | Direction | Meaning |
|---|---|---|
| BL, BLB | inout | bitlines, BL on the Q side |
| WL | in | wordline from the row decoder, high opens the cell |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Read and write in this column

A read does not precharge the bitlines to VDD. Both bitlines are reset to VSS and then lifted by the clamps, and while the wordline is high each bitline sits near V_BL, the clamp source level. This disturbs the cell from both sides. The access device on the 0 side pulls Q up toward V_BL, which is harmless because V_BL stays well below the inverter trip point. The access device on the 1 side pulls QB down toward V_BL with a gate drive of VDD - V_BL, against the pull-up. That side sets the read margin.

V_BL is the clamp's source level. The clamp's gate is VCLAMP, which clamp_bias sets from a replica of the read path (one finger of the clamp fed by half a cell's read current) so that the read side's bitline sits at VREF = 5/13 VDD, 405 to 412 mV at 1.08 V, whatever the cell current. With the first sizes (access 0.3 um x 0.16 um) and a clamp_bias that fed its replica a fixed current, I_cell was 31 to 48 uA, V_BL fell to 0.21 to 0.27 V, and the butterfly with both bitlines held at V_BL scored 0 at tt, ff and fs. The access device is therefore long, which keeps the cell current near 15 uA at ss and the access weak against the pull-up.

The read margin rises by about 1 mV for each mV of V_BL. In the bitcell with both bitlines held at a fixed level at ff, 1.08 V, -40 C, the butterfly gave 96 mV at 363 mV, 131 mV at 400 mV and 162 mV at 432 mV (scratch deck of the two half-cells, the kit's ff models).

A write turns on one write-driver pull-down (1.5 um) for the wordline window, two sg13g2_dlygate4sd3_1, while the other bitline floats. The sequencer resets and restores both bitlines at the start of every access, so at wordline rise the floating bitline is near the restore level, and its clamp keeps feeding it from the precharged latch node. The access device on the driven side has to pull Q below the trip point of the other inverter before the wordline falls.

The two needs pull the pull-up in opposite directions. The read at fs (fast NMOS, slow PMOS, 125 C) wants a strong pull-up, and the write at ff (both fast, 1.32 V, 125 C) wants a weak one. The sizes below trade these two corners against each other, and the write at ff keeps the least spare (see Open points).

## Sizes

| Devices | Size (W x L) | Reason |
|---|---|---|
| XMDL, XMDR (pull-down) | NMOS 0.7 um x 0.13 um | gain of the half-cells in the read butterfly, and no wider because its gate load on Q and QB slows the write at ff |
| XMUL, XMUR (pull-up) | PMOS 0.15 um x 0.27 um | strongest pull-up that still lets the access flip the cell inside the ff wordline pulse |
| XMAL, XMAR (access) | NMOS 0.15 um x 0.7 um | holds I_cell near 15 uA at ss, enough for the sense margin, and keeps the access weak against the pull-up |

Junction areas use a 0.34 um diffusion length on every device. The schematic carries no wire, since every column testbench simulates the drawn core extracted. The access gate is 0.105 um2, about twice the first cut's 0.048 um2, so each wordline carries about twice the gate load.

The choice comes from `python3 scripts/bitcell_sweep.py`, which writes doc/bitcell_sweep.md. It holds each candidate's bitline with a copy of the column's clamp biased by clamp_bias, so every candidate is judged at its own V_BL. Its V_BL and SNM agree with the snm testbench within 5 mV. In the sweep as first run, a 0.30 um pull-up gave 0.12 ns of write spare at ff instead of 0.04 ns but only 79 mV of SNM at fs and 115 mV at tt, and a 0.25 um pull-up failed the write at ff. The sweep run again with the local write decode and the drawn core's wire estimates gives 0.15 ns against 0.09 ns, with 122 mV and 162 mV, so the chosen cell still keeps the most SNM. The sweep ran with the clamp_bias of its date, whose replica carried a fixed 5 uA, so its V_BL at the nominal corners lies between 5 mV above and 37 mV below the present one.

## Read SNM testbench

benches/snm.sp prints read_snm_mv, the smaller of two read butterflies: with both bitlines at V_BL, and with each bitline at the level that the restore leaves at wordline rise. Both levels come from a transient of the column itself, column_core with clamp_bias, the row decoder and other_columns, so the bitline capacitance, the clamp pair and the VCLAMP step of sixteen columns are the project's own. The reset and restore come from kit delay cells and gates as the sequencer makes them (clock to tap b, one sg13g2_dlygate4sd3_1 to tap c, then WLE and the decoder), so the restore time follows the corner. Row 15 holds 0 on its BL side and every other row holds 1.

The transient starts from standby, resets both bitlines, restores them and opens row 15. The restore level is taken on each bitline as WL15 crosses VDD/2. PRE_N stays low after that, so the clamps stay saturated, and V_BL is the average of BL over the last 0.5 ns of a 6 ns run. The testbench checks that BL moved by less than 2 mV over the 0.5 ns before, that row 15 still holds its value, and that every measure ran. I_cell is the current of a copy of the row 15 cell whose two bitlines follow BL through voltage sources.

The butterflies use two more instances of the bitcell subcircuit with their bitlines held by sources. In one, a VCVS replaces the output of the left inverter and forces Q to QB plus a swept shift, so QB traces the right half-cell. The other does the same for the left half-cell. Both curves are then sampled along the diagonal Q - QB = shift, the 45 degree rotated coordinate, and the side of the largest square in a lobe is the largest difference between the two Q values between the lobe's crossings. The shift runs from -VDD to VDD in 2 mV steps. A disturbed butterfly can cross more than three times near its middle, so the first lobe is taken between the first two crossings and the last between the last two. A butterfly with one crossing holds one state and scores 0.

Each corner takes about 30 s, the signoff command included.

## Results

From the snm testbench (`signoff sim signoff/datasensecolumn.toml snm`, the same decks as the sign-off run of the README's results table), without mismatch. The butterfly cells are the schematic bitcell, and the bitline levels come from the extracted column core. The first five rows are the nominal corners of row read_snm, and the rest are the crossings of supply and temperature of row read_snm_crossings.

| Corner | V_BL (mV) | Restore level (mV) | SNM at V_BL (mV) | SNM at restore (mV) | read_snm_mv | I_cell (uA) | Restore (ns) |
|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 457.5 | 549.4 | 212.6 | 280.5 | 212.6 | 20.4 | 0.47 |
| ss_1v08_m40C | 411.0 | 508.1 | 199.6 | 277.7 | 199.6 | 15.5 | 0.65 |
| ff_1v32_125C | 505.7 | 566.1 | 230.9 | 248.5 | 230.9 | 19.9 | 0.41 |
| sf_1v08_m40C | 412.7 | 503.9 | 221.6 | 287.4 | 221.6 | 17.6 | 0.53 |
| fs_1v08_125C | 406.4 | 480.4 | 135.1 | 182.4 | 135.1 | 12.6 | 0.64 |
| tt, 1.08 V, -40 C | 411.5 | 512.6 | 168.1 | 253.2 | 168.1 | 19.6 | 0.54 |
| tt, 1.32 V, -40 C | 510.4 | 614.8 | 256.7 | 333.3 | 256.7 | 30.5 | 0.37 |
| tt, 1.08 V, 125 C | 407.3 | 472.5 | 181.5 | 219.6 | 181.5 | 11.9 | 0.63 |
| tt, 1.32 V, 125 C | 504.1 | 568.7 | 252.7 | 278.3 | 252.7 | 18.0 | 0.47 |
| ss, 1.32 V, -40 C | 512.6 | 608.4 | 297.5 | 370.5 | 297.5 | 25.1 | 0.41 |
| ss, 1.08 V, 125 C | 405.3 | 471.7 | 200.4 | 246.3 | 200.4 | 10.0 | 0.74 |
| ss, 1.32 V, 125 C | 503.4 | 568.2 | 283.9 | 315.4 | 283.9 | 15.6 | 0.53 |
| ff, 1.08 V, -40 C | 411.8 | 513.9 | 142.7 | 231.4 | 142.7 | 23.5 | 0.45 |
| ff, 1.32 V, -40 C | 509.0 | 616.0 | 218.4 | 295.7 | 218.4 | 35.0 | 0.32 |
| ff, 1.08 V, 125 C | 409.6 | 470.5 | 171.9 | 197.7 | 171.9 | 13.6 | 0.54 |

The limit is 120 mV at every corner. fs, 1.08 V, 125 C has the least margin, where the NMOS access device is fast and the PMOS pull-up slow, and ff, 1.08 V, -40 C comes next, where the cold pull-up is weak at the low supply. The clamp lifts the bitlines above V_BL during the restore, because its current falls below I_cell as it approaches its level, so the butterfly at V_BL is the smaller one everywhere.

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
