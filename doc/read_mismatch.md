# Read over mismatch at ss, -40 C

`make read-mismatch` runs records/read_mismatch.toml: 30 fixed-seed samples of the read testbench and of the test-mode testbench at ss, 1.08 V, -40 C on the extracted core, so that each sample's latch-node differential stands beside its own trip point. Its rows hold every sample to at least 100 mV at SAE, to at most 50 mV across the read side's isolation device and to at most 20 mV on the higher bitline at the end of every reset.

## Run of 2026-12-24 on the gated reset

The run of commit 3fd4185 (the isolation devices off for the reset, RST from the clock pin on a sg13g2_buf_4) is not complete. It ran beside the clean-clone CI runs, first at nice 19, and samples 1 to 12 of the read were stopped at the testbench's 30-minute limit before they finished. The samples that finished are below ("stopped" for a run ended at the limit, "not finished" for one still running when this record was written). Sample 8, the sample whose reset failed before, was rerun alone from sample 1's deck with its seed (`.option seed=8`), as doc/design_notes.md describes for a single sample. The run was still going through the test-mode samples when this record was written, and those that had finished are in the table.

Of the read, 13 samples have figures (sample 8 from its rerun). Their least latch-node differential at SAE is 107.7 mV, their mean 119.5 mV and their sigma 5.5 mV. The higher bitline at the end of a reset is at most -12.4 mV over every access of every one of them, and the drop across the read side's isolation device at SAE reaches 145.9 mV.

| Sample | dv_latch_mv | iso_drop_mv | bl_reset_mv | trip_mv | trip_history_mv |
|---|---|---|---|---|---|
| 1 | stopped | stopped | stopped | -6.00 | 0.00 |
| 2 | stopped | stopped | stopped | 2.00 | 0.00 |
| 3 | stopped | stopped | stopped | 2.00 | 0.00 |
| 4 | stopped | stopped | stopped | 6.00 | 0.00 |
| 5 | stopped | stopped | stopped | 6.00 | 0.00 |
| 6 | stopped | stopped | stopped | -6.00 | 0.00 |
| 7 | stopped | stopped | stopped | -2.00 | 0.00 |
| 8 (rerun alone) | 115.58 | 52.05 | -13.27 | 6.00 | 0.00 |
| 9 | stopped | stopped | stopped | 10.00 | -0.00 |
| 10 | stopped | stopped | stopped | 2.00 | 0.00 |
| 11 | stopped | stopped | stopped | -2.00 | 0.00 |
| 12 | stopped | stopped | stopped | -2.00 | 0.00 |
| 13 | 122.86 | 58.99 | -14.23 | not finished | not finished |
| 14 | 130.00 | 118.61 | -12.78 | not finished | not finished |
| 15 | 126.39 | 60.99 | -14.65 | not finished | not finished |
| 16 | 123.23 | 96.24 | -13.93 | not finished | not finished |
| 17 | 119.50 | 54.85 | -14.98 | not finished | not finished |
| 18 | 119.89 | 62.81 | -14.66 | not finished | not finished |
| 25 | 118.29 | 97.97 | -14.78 | not finished | not finished |
| 26 | 116.82 | 50.20 | -12.56 | not finished | not finished |
| 27 | 118.34 | 57.02 | -13.41 | not finished | not finished |
| 28 | 117.91 | 62.45 | -14.02 | not finished | not finished |
| 29 | 116.52 | 59.14 | -13.64 | not finished | not finished |
| 30 | 107.74 | 145.93 | -12.37 | not finished | not finished |

Every finished sample resets both bitlines to a few mV below VSS, and sample 8, which gave 51.8 mV at SAE with the old reset because its bitlines stayed at 0.37 to 0.72 V, now gives 115.6 mV. Every finished sample keeps more than 100 mV at SAE. The drop across the read side's isolation device exceeds 50 mV in every finished sample, as it does at the nominal ss, -40 C point (open item isolation_drop). The remaining read and test-mode samples stay on the open-items list (read_mismatch).

## Run of 2026-12-24 on the old reset

The run on commit 45e22ad did not finish either. Its 24 completed read samples gave a least latch-node differential of 51.8 mV (sample 8), a mean of 120.2 mV and a sigma of 16.3 mV. The design review of that column traced sample 8 to the bitline reset (design review, H1).
