# Test-mode trip spread

In test mode no wordline rises. The test gates join TPA to BL and TPB to BLB, the clamps carry the bitline currents into the latch nodes, and the sense amplifier fires once on whatever differential the pads force. A tester ramps the pad differential and finds each part's trip point. The trip point moves with the latch offset and the clamp pair's mismatch, and also with the test gates' own mismatch, because at 1.08 V and -40 C both halves of each gate are close to threshold. The datasheet therefore quotes the trip point's spread at the two cold corners, ss (1.08 V, -40 C, passives wcs) and sf (1.08 V, -40 C).

The figure comes from the offset testbench, which drives the column core through its test pads. Each pad sits at 0.4 VDD behind 1 kOhm and 2 pF, and the testbench runs one test-mode access (reset, test gates open, latch nodes released, SAE) for each step of a bisection on the pad differential (TPA - TPB) over 60 mV either way. It prints trip_pad_mv, the pad differential at which OUT changes side, and offset_mv, the latch-node differential at SAE for that pad differential. A search that never turns gives no figure and the sample fails.

## Limits

The test-mode testbench counts an output against the sign of a pad differential beyond 30 mV as an error, so every sample must trip inside 30 mV either way. The mean and sigma rows gate nothing. The sigma row's bound of 10 mV keeps three sigma inside that band.

## Results

Run on 2026-12-23 as `make trip-spread` (`signoff run records/trip_spread.toml -j 2 --out build/trip_spread`), 30 fixed-seed mismatch samples at each corner, schematic, 11 minutes on two cores. The sigma is the sample standard deviation. The block schematics carried no estimated wire loads in this run and the drawn core was not extracted. records/trip_spread.toml has since moved to the extracted column core, so the next run of `make trip-spread` will be on the drawn core and has not been made yet.

| Corner | trip_pad_mv mean | trip_pad_mv sigma | Least | Greatest | offset_mv mean | offset_mv sigma |
|---|---|---|---|---|---|---|
| ss_1v08_m40C | -1.99 | 4.99 | -9.74 | 8.68 | -2.74 | 7.65 |
| sf_1v08_m40C | -2.70 | 4.31 | -12.40 | 5.63 | -6.53 | 6.40 |

Every sample trips within 12.4 mV of zero, and three sigma about the mean stays inside 17 mV at both corners. The pad trip point's sigma is about two thirds of the latch-node offset's, so a pad differential reaches the latch nodes about 1.5 times larger.

Note that in 6 of the 30 ss samples the operating point of at least one bisection step did not converge and ngspice fell back to a transient operating point, which signoff reports as a note. Those samples' trip points lie inside the spread of the others.
