# Test-mode trip spread

In test mode no wordline rises. The test gates join TPA to BL and TPB to BLB, the clamps carry the bitline currents into the latch nodes, and the sense amplifier fires once on whatever differential the pads force. A tester ramps the pad differential and finds each part's trip point. The trip point moves with the latch offset and the clamp pair's mismatch, and also with the test gates' own mismatch, because at 1.08 V and -40 C both halves of each gate are close to threshold. The datasheet therefore quotes the trip point's spread at the two cold corners, ss (1.08 V, -40 C, passives wcs) and sf (1.08 V, -40 C).

The figure comes from the offset testbench, which drives the column core through its test pads. Each pad sits at 0.4 VDD behind 1 kOhm and 2 pF, and the testbench runs one test-mode access (reset, test gates open, latch nodes released, SAE) for each step of a bisection on the pad differential (TPA - TPB) over 60 mV either way. It prints trip_pad_mv, the pad differential at which OUT changes side, and offset_mv, the latch-node differential at SAE for that pad differential. A search that never turns gives no figure and the sample fails.

## Limits

The test-mode testbench counts an output against the sign of a pad differential beyond 30 mV as an error, so every sample must trip inside 30 mV either way. The mean and sigma rows gate nothing. The sigma row's bound of 10 mV keeps three sigma inside that band.

## Results

Run on 2026-12-23 as `make trip-spread` (`signoff run records/trip_spread.toml -j 2 --out build/trip_spread`), 30 fixed-seed mismatch samples at each corner, on the drawn column core extracted whole, 15 minutes on two cores. The clamp generator, the other columns' loads and the kit buffers come from their SPICE netlists. The sigma is the sample standard deviation, and offset_mv's figures are taken from each sample's log.

| Corner | trip_pad_mv mean | trip_pad_mv sigma | Least | Greatest | offset_mv mean | offset_mv sigma |
|---|---|---|---|---|---|---|
| ss_1v08_m40C | -6.17 | 4.71 | -19.67 | 1.64 | -4.05 | 4.81 |
| sf_1v08_m40C | -4.74 | 4.21 | -15.66 | 2.96 | -6.87 | 4.44 |

Every sample trips within 19.7 mV of zero, inside the testbench's 30 mV band, and three sigma about the mean stays inside 21 mV at both corners. The means sit a few mV negative, as the nominal latch offset of the extracted core does (doc/design_notes.md, the drawn SAE lanes). A tester that ramps the pad differential in steps of 4 mV from -40 mV to +40 mV and back finds each part's trip point within one step.

Note that in 5 of the 60 samples the operating point of at least one bisection step did not converge directly and ngspice fell back to a transient operating point, which signoff reports as a note. Near the trip point the offset testbench reads OUT and OUTB 0.85 ns after SAE, and at ss, -40 C a latch that starts from a few microvolts has not fully resolved by then, so the last bisection steps follow the side the latch leans to.

An earlier run of the same target on the schematic blocks, before the core was drawn and with no wire loads, gave a mean of -1.99 mV and a sigma of 4.99 mV at ss, and -2.70 mV and 4.31 mV at sf.

## Since this run

The figures above come from the offset testbench as it was before the sense amplifier's output gates were reset between firings (doc/design_notes.md, the sense amplifier that remembered its last decision), and before that testbench fired first on a differential of known sign. Each of its firings then followed whatever the previous bisection step had decided, and the means above carry that memory. `make trip-spread` has not been run again on the present column. The trip points of 30 fixed-seed samples at ss, -40 C with the present column, taken by the test-mode testbench through 1 kOhm pads after a decision of each sign, are in doc/read_mismatch.md.
