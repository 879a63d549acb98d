# Read over mismatch at ss, -40 C

`make read-mismatch` runs records/read_mismatch.toml: 30 fixed-seed samples of the read testbench and of the test-mode testbench at ss, 1.08 V, -40 C on the extracted core, so that each sample's latch-node differential stands beside its own trip point.

The run of 2026-12-24 on commit 45e22ad did not finish. Of the read samples, 24 completed and 6 were cut off, and the test-mode half was stopped after a few samples, so no trip point per sample is recorded yet. The completed read samples gave a least latch-node differential of 51.8 mV (sample 8), a mean of 120.2 mV and a sigma of 16.3 mV, and an isolation drop of at most 36.6 mV. Two samples fall below the 100 mV of the slow corner's nominal row (8 and 9, 51.8 and 103.5 mV being the two least). The sense margin over mismatch at ss is therefore short, and the run must be completed and the cause of sample 8 found.

| Sample | dv_latch_mv | dv_balance_mv | iso_drop_mv |
|---|---|---|---|
| 7 | 120.66 | -10.53 | 25.30 |
| 8 | 51.75 | 3.34 | 20.24 |
| 9 | 103.50 | -19.38 | 24.00 |
| 10 | 126.83 | 2.23 | 26.32 |
| 11 | 124.28 | -7.76 | 26.48 |
| 12 | 119.78 | 0.22 | 23.44 |
| 13 | 132.09 | 4.98 | 29.02 |
| 14 | 126.20 | -3.43 | 25.31 |
| 15 | 126.35 | 1.25 | 23.99 |
| 16 | 126.86 | -4.52 | 30.24 |
| 17 | 128.03 | 6.11 | 27.71 |
| 18 | 130.88 | -3.37 | 29.73 |
| 19 | 121.47 | -9.12 | 29.88 |
| 20 | 119.61 | -5.26 | 23.41 |
| 21 | 131.30 | 1.58 | 31.21 |
| 22 | 112.98 | 13.89 | 25.37 |
| 23 | 124.87 | 3.00 | 28.15 |
| 24 | 110.66 | -4.75 | 26.18 |
| 25 | 132.70 | -5.55 | 36.61 |
| 26 | 118.26 | 0.34 | 22.64 |
| 27 | 114.29 | 8.28 | 24.90 |
| 28 | 126.01 | 0.59 | 28.25 |
| 29 | 132.46 | -6.83 | 28.29 |
| 30 | 122.42 | 9.01 | 28.39 |
