# CI cost

A submission whose CI runs past 7200 s does not land, and a later machine may have two cores, so the
sign-off's bench CPU is kept to the corner points that its rows read. The figures below are the
ngspice time of every run (`python3 scripts/bench_times.py FOLDER`, the sum of each log's elapsed
time), taken on one machine in one session. The model, clamp and noise-margin benches run ngspice
from their own scripts or control blocks, which print no time line, so neither total holds them.

| Phase | Bench | 187fa25 runs | 187fa25 CPU (s) | 067b02f runs | 067b02f CPU (s) |
|---|---|---|---|---|---|
| spec | latch |  |  | 5 | 15 |
| spec | offset | 35 | 2915 | 35 | 1603 |
| spec | pattern | 6 | 2628 | 6 | 3865 |
| spec | power | 1 | 179 | 1 | 210 |
| spec | read | 15 | 7968 | 11 | 7023 |
| spec | testmode | 5 | 1552 | 5 | 1649 |
| spec | write | 5 | 40 | 5 | 49 |
| faults/narrow_latch_pair | latch |  |  | 5 | 14 |
| faults/narrow_latch_pair | offset | 30 | 2778 |  |  |
| faults/wide_latch_pmos | read | 1 | 607 | 1 | 645 |
| all | spec | | 15282 | | 14412 |
| all | faults | | 3384 | | 660 |
| all | both | | 18666 | | 15072 |

In minutes, 187fa25 took 311.1 (spec 254.7, faults 56.4) and 067b02f 251.2 (spec 240.2, faults 11.0), 0.81 of it. The longest run of 187fa25 was the read at tt_1v20_27C (spec), 615.2 s, that of 067b02f the read at tt_1v20_27C_temp_-40 (spec), 704.8 s. The phases' wall time was 5655 s and 2780 s for 187fa25 (at three cores) and 2281 s and 647 s for 067b02f (at eight).

Both runs shared the machine with other simulations: 187fa25 ran `signoff run` at three cores beside
design runs of this work, and the new column's figures come from its clean-clone `.ci/run` of 067b02f, which
shared the cores with `make read-mismatch`. Times of the same deck differ by tens of percent with
the load, so the ratio is good to about that: the clean clone of c4a41db, with the same benches
and fewer simulations beside it, took 219.1 CPU minutes (206.2 in spec, 12.9 in faults), 0.70 of
187fa25's.

## What changed

- The read deck runs at the eleven points that its rows read (both ends of temperature at every
  corner, and the slow corner's nominal point for sense_margin), not fifteen. Every project row on
  it takes both ends of temperature. Its mode-window cycles moved to the test-mode testbench.
- The test-mode testbench ramps the pads as a tester does, one firing a step, 26 firings against
  45, with the mode changes in the same run.
- Each offset sample takes sixteen firing pairs at reltol 1e-3, against twenty at 1e-4. At tt the
  offset moved by 0.06 mV with the tolerance.
- The planted narrow latch pair reruns the latch testbench at five corners (a few seconds each)
  instead of thirty offset samples.

The read deck stays at reltol 1e-4. At 1e-3 it took half the time, but on the extracted core at ss,
1.08 V its access read 76 ps longer at 125 C and its latch-node differential 8 mV higher at -40 C
than at 1e-4 (commit f39dcc3), and at 3e-4 it took 73% of the time and still read 19 ps and 2 mV
apart. The read deck is now the largest share of the bench CPU, eleven runs of about ten minutes,
with the pattern deck's six runs next. Bringing the total to a third of 187fa25's needs a cheaper
read deck, for example its fifteen writes that set the other rows to the opposite value, and stays
on the open-items list (ci_time).
