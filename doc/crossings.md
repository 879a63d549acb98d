# Crossings

The five sign-off corners pair slow transistors with the cold end and fast ones with the hot end, and give the passives the transistors' own direction (wcs with ss, bcs with ff). A block can also fail where these pull the other way, so we run each block's shortest testbench once at the crossings below. The run is kept out of CI in records/crossings.toml and started with `make crossings`.

| Corner | Transistors | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v08_m40C_rc_typ | ss | 1.08 | -40 | typical |
| ff_1v08_125C | ff | 1.08 | 125 | typical |
| tt_1v20_27C_rc_wcs | tt | 1.20 | 27 | wcs |
| tt_1v20_27C_rc_bcs | tt | 1.20 | 27 | bcs |
| ss_1v08_m40C_rc_bcs | ss | 1.08 | -40 | bcs |
| ff_1v32_125C_rc_wcs | ff | 1.32 | 125 | wcs |

The HBT models stay typical at every crossing because the column has no bipolar device.

| Block | Testbench | Figure | Limit |
|---|---|---|---|
| bitcell | snm | read_snm_mv | at least 120 mV |
| bitcell, write_driver | write | write_margin_mv | above 0 mV |
| sense_amp, precharge | offset | offset_mv, trip_pad_mv | none for one sample |
| clamp_bias | clamp_loop | phase_margin_deg | at least 60 deg |
| clamp_bias | clamp_startup | settle_us | at most 2 us |
| row_decoder | read | t_access_ns | at most 4 ns |

The row decoder has no testbench of its own, so the read testbench of the whole column stands in for it. It is the slow part of this run at about 5 minutes a crossing on one core, against seconds to half a minute for the others. The offset limit applies to the sigma over mismatch, so a single nominal sample has no limit. The configuration gives it a stretch row with a band of 15 mV either way, which gates nothing and only flags a large systematic offset. The read testbench also prints the latch-node differential at SAE (dv_latch_mv), whose 100 mV limit is set at the slow corner alone. We list it for comparison.

## Results

Run on 2026-12-23 as `make crossings` (`signoff sim records/crossings.toml snm write offset clamp_loop clamp_startup read -j 2 --out build/crossings`, log in build/crossings.log), 16 minutes on two cores. Every figure is from the schematic, without mismatch. The block schematics carried no estimated wire loads in this run and the drawn core was not extracted. records/crossings.toml has since moved to the extracted column core, and the crossings have not been run again on it.

| Corner | read_snm_mv | write_margin_mv | offset_mv | trip_pad_mv | phase_margin_deg | settle_us | t_access_ns | dv_latch_mv |
|---|---|---|---|---|---|---|---|---|
| ss_1v08_m40C_rc_typ | 187.8 | 141.3 | -1.1 | -0.44 | 78.3 | 1.42 | 3.22 | 251.9 |
| ff_1v08_125C | 169.2 | 159.6 | -13.0 | -5.86 | 81.6 | 1.15 | 2.61 | 228.1 |
| tt_1v20_27C_rc_wcs | 179.4 | 179.2 | -10.5 | -3.59 | 76.8 | 1.22 | 2.33 | 294.8 |
| tt_1v20_27C_rc_bcs | 179.0 | 178.9 | -10.7 | -3.72 | 78.5 | 1.11 | 2.33 | 300.2 |
| ss_1v08_m40C_rc_bcs | 187.6 | 141.3 | -1.0 | -0.44 | 79.3 | 1.35 | 3.22 | 253.7 |
| ff_1v32_125C_rc_wcs | 216.4 | 115.5 | -15.1 | -5.09 | 79.9 | 1.13 | 1.99 | 254.5 |

Every testbench ran at every crossing, and no figure misses a limit of the specification. The least margins are read SNM at ff, 1.08 V, 125 C (169.2 mV against 120 mV), the write margin at ff, 1.32 V, 125 C with wcs passives (115.5 mV), the phase margin at tt with wcs passives (76.8 deg), start-up at ss, -40 C with typical passives (1.42 us) and access at ss, -40 C (3.22 ns).

One case falls outside a band of this configuration. At ff_1v32_125C_rc_wcs the nominal latch offset is -15.1 mV, just outside the stretch row's 15 mV band, while the pads trip at -5.1 mV. The offset is -10.5 to -15.1 mV at the typical and fast crossings and about -1 mV at ss, -40 C. It is systematic and adds to the mismatch offset whose sigma is limited to 15 mV, so it is worth finding before the offset row is taken on the extracted core.

The passives move little. At tt they take the clamp loop's unity-gain frequency from 1.29 MHz (wcs) to 1.61 MHz (bcs) with the phase margin within 2 degrees, and the start-up time from 1.22 us to 1.11 us.

## Runs

In a first run of the same command on the same day the snm testbench failed at every crossing, because it still connected the column core's former pull-down ports and ngspice reported too few subcircuit parameters. The other testbenches ran in that run. The snm testbench was then brought to the present ports, and the results above are all from the second run, in which every testbench ran.
