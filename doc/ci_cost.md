# CI cost

A submission whose CI runs past 7200 s does not land, and a later machine may have two cores, so the
sign-off's bench CPU is kept to the corner points that its rows read. The figures below are the
ngspice time of every run (`python3 scripts/bench_times.py FOLDER`, the sum of each log's elapsed
time), taken on one machine in one session. The model, clamp and noise-margin benches run ngspice
from their own scripts or control blocks, which print no time line, so neither total holds them.

| Bench | 187fa25 runs | 187fa25 CPU (s) | OLD_OR_NEW runs | NEW CPU (s) |
|---|---|---|---|---|
TABLE

Both runs shared the machine with other simulations: 187fa25 ran `signoff run` at three cores beside
design runs of this work, and the new column's figures come from its clean-clone `.ci/run`, which
shared the cores with `make read-mismatch`. Times of the same deck differ by tens of percent with
the load, so the ratio is good to about that.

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
