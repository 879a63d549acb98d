# datasensecolumn

datasensecolumn is the read column of a 16-word by 16-bit SRAM macro for an automotive microcontroller, on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). It holds sixteen 6T cells, the row decoder that the macro's sixteen columns share, a clamped-bitline sense amplifier with its replica-biased clamp-voltage generator, a write driver, and a sequencer in the kit's standard cells. Each rising clock edge starts one access: a read, a write, or in test mode one firing of the sense amplifier on bitline voltages forced from two pads, so that a tester can ramp a differential and find each part's amplifier offset.

The read is current-mode. An NMOS common-gate pair holds each bitline near V_BL (0.4 VDD) and passes the cell current into the latch nodes SL and SLB, which carry about 22 fF instead of the bitline. Every access starts by pulling both bitlines to VSS while the latch nodes are precharged, and the clamps then lift both together, so the two sides start equal whatever the last access left.

```
             CLK  A[3:0]  WE  D  TM                           TPA   TPB
              |      |     |  |   |                             |     |
        +-----v------v-----v--v---v----+                        |     |
        | sequencer (sg13g2_stdcell)   |  A_R, WLE   +-------------+    |     |
        | registers, delay-cell taps,  |------------>| row_decoder |---- WL0..WL15 ---> 15 other columns
        | output latch                 |             +-------------+    |     |
        |                              |  PRE_N SAE RST WRS D_R TME |    |     |
        |                              |----------------------+    |    |     |
        +---^-----------------|--------+                      |    |    |     |
            | OUT, OUTB       | Q, RDY                        v    v    v     v
            |                 v                 +----------------------------------+
            +-----------------------------------| column_core                      |
                                                |  16 x bitcell on BL, BLB         |
   IBIAS ---> clamp_bias ---- VCLAMP ---------->|  write_driver (local decode,     |
                                                |   pull-downs, pads)              |
              (replica, amplifier, MIM)         |  sense_amp (SAE buffer, clamps,  |
                                                |   isolation, latch), precharge   |
                                                +----------------------------------+
```

| Port | Direction | Meaning |
|---|---|---|
| CLK | in | 100 MHz; each rising edge starts an access |
| A[3:0], WE, D | in | row address, write enable, data in, registered at the rising edge |
| TM | in | test mode |
| TPA, TPB | analog | test pads, joined to BL and BLB only in test mode |
| IBIAS | in | 10 uA sourced into the pin |
| Q | out | data out, held until the next read completes |
| RDY | out | low from the clock edge until the access has finished |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Figures from the sign-off run `signoff run signoff/datasensecolumn.toml` of 2026-12-23, made by `make check` (through .ci/run, with an empty HOME) in a clean clone of commit c62d872. The commits after it change documents and the open-items list only. Every figure is from the schematic: the blocks and the synthesised sequencer simulated as transistors in ngspice, with wire loads estimated from the drawn core's extraction. The drawn core itself passes DRC, LVS and its own row in signoff/column_core.toml (SIGNOFF PASS in the same run, 690 um2), but its extraction has a systematic latch offset from its SAE wiring (doc/design_notes.md), so no row is taken on it yet (extracted_core_rows in signoff/pending). That run ended SIGNOFF FAIL because the planted narrow_latch_pair fault no longer moves offset sigma past its limit; the fault now stands on the open-items list as a listed miss. Rows marked not measured have no bench yet and stand in signoff/pending, with supply_current, the one measured binding row still missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse written and read in all 16 rows, errors, typical | at most 0 | 0 |  | tt_1v20_27C | 0 | 0 | met on the schematic |
| Checkerboard and inverse written and read in all 16 rows, errors, every corner | at most 0 | 0 |  | tt_1v20_27C | 0 | 0 | met on the schematic |
| Bitline drivers found on in standby | at most 0 | 0 |  | tt_1v20_27C | 0 | 0 | met on the schematic |
| Test mode: no wordline rises, one firing a clock, output follows a forced pad differential | at most 0 | 0 |  | tt_1v20_27C | 0 | 0 | met on the schematic |
| Read access, clock edge to data out, at every corner and both ends of temperature | at most 4 | 3.792 | ns | ss_1v08_m40C temp=125 | 1.5912 | 3.792 | met on the schematic |
| Latch-node differential at sense enable, slow corner | at least 100 | 118.25 | mV | ss_1v08_m40C | 118.25 | 118.25 | met on the schematic |
| Latch offset sigma referred to the latch nodes, no trim, fixed-seed mismatch | at most 15 | 5.2933 | mV | tt_1v20_27C, sigma of 30 samples | 5.2933 | 5.2933 | met on the schematic |
| Bitcell read static noise margin with both bitlines at the clamp level | at least 120 | 135.76 | mV | fs_1v08_125C | 135.76 | 216.27 | met on the schematic |
| Supply current, alternating read and write at 100 MHz | at most 140 | 157.05 | uA | tt_1v20_27C | 157.05 | 157.05 | missed on the schematic |
| Phase margin of the clamp generator's feedback loop with its load | at least 60 | 76.038 | deg | sf_1v08_m40C | 76.038 | 82.309 | met |
| Clamp generator settles within 1% after a 1 us supply ramp, bench current applied | at most 2 | 1.4965 | us | ss_1v08_m40C | 1.0449 | 1.4965 | met on the schematic |
| Model latch-node differential at sense enable against the extracted column | at most 10 |  | % |  |  |  | not measured |
| Sequencer bench failures | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed sequencer | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer | at least 0 |  | ns |  |  |  | not measured |
| Routing and design-rule violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| Read access of at most 3 ns at the worst corner | at most 3 | 3.792 | ns | ss_1v08_m40C temp=125 | 1.5912 | 3.792 | missed on the schematic (stretch) |
| Checkerboard and inverse at 1.0 V, slow corner | at most 0 | 0 |  | ss_1v08_m40C vdd=1.0 | 0 | 0 | met on the schematic (stretch) |
| Static write margin: VDD less the wordline voltage at which the cell flips on a slow ramp, the smaller of writing 0 and 1 | at least 0 | 100.42 | mV | sf_1v08_m40C | 100.42 | 226.48 | met on the schematic |

The same run took 2390 s for both configurations on 8 cores (shared with other simulations for part of it). The benches' ngspice time was 203 CPU minutes in all, the longest run the pattern at tt with 896 s. The clamp, snm and write decks end in a control block or print no time line, so they are not in that total.

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD-flow-scripts (`$FLOW_HOME`, with OpenROAD), KLayout with its Python module (`$PYTHON_EXE`), Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the open-items list, signoff/pending, which `make check` prints at the end.

| Command | What it does |
|---|---|
| `make` | checks the tools and the kit, synthesises the sequencer to the kit's cells, and runs the whole column's pattern at the typical corner |
| `make logic` | the sequencer's self-checking Icarus testbench and power-up test (`failures`, `reset_unknowns`) |
| `make flow` | the sequencer through the stock OpenROAD flow under build/flow, timed at the kit's slow and fast Liberty corners (`setup_slack_ns`, `hold_slack_ns`, `violations`) |
| `make layout` | draws the column core with scripts/draw_core.py into build/layout/column_core.gds (never committed) and doc/column_core.png |
| `make lvs-klayout` | the kit's KLayout LVS deck on the drawn core, which fails on any mismatch |
| `make antenna` | the kit's KLayout antenna rules on the drawn core, which fail on any marker |
| `make check` | the test command: unit tests, the core's layout, KLayout LVS and antenna rules, then `signoff run` on signoff/column_core.toml (DRC, LVS and the core's own row) and on signoff/datasensecolumn.toml, each whole, then each bench's ngspice time and the open items |
| `make write-mismatch`, `make trip-spread`, `make crossings` | recorded runs kept out of CI, on the configurations in records/ (doc/write_margin.md, doc/trip_spread.md, doc/crossings.md) |
| `make tables` | the recorded device and block sweeps behind the sizes (doc/device_tables.md, doc/block_sweeps.md, doc/bitcell_sweep.md) |
| `make plots` | the datasheet's read waveform, latch-node differential and butterfly plots, from the decks of the last `make check` (doc/read_waveform.png, doc/latch_differential.png, doc/read_butterfly.png) |
| `make model-ber` | the read model's bit-error probability against sense timing at every corner, from the model bench's own block simulations (doc/model_ber.md, doc/model_ber.png); kept out of CI |

CI runs `.ci/run`, which installs what the checks use and calls `make check`.

## Documents

| File | Contents |
|---|---|
| doc/design_review.rst | the review findings, their fixes and the bench or run that covers each |
| doc/design_notes.md | design failures met in simulation, with cause and fix |
| doc/attempts.md | the recorded attempts on rows still missed |
| doc/sequencer.md | the sequencer's taps, phase windows and synthesis |
| doc/clamp_bias.md | the clamp-voltage generator, its input range, swing, loop and start-up |
| doc/bitcell.md, doc/write_driver.md, doc/row_decoder.md | the other blocks and their sizes |
| doc/device_tables.md, doc/block_sweeps.md, doc/bitcell_sweep.md | sweeps of the kit's devices and blocks behind the sizes |
| doc/write_margin.md | the static write margin, its testbench and its mismatch run |
| doc/trip_spread.md | the test-mode trip point's spread over mismatch |
| doc/crossings.md | each block's shortest bench at the specification's crossings |
| doc/datasheet.rst | the datasheet: ports, access cycle, every row with its figure and source, test mode, supply current, area and plots |
| doc/column_core.png | the drawn column core |
| doc/model.md | the read model, where its parameters come from and its agreement with the column |
| doc/model_ber.md, doc/model_ber.png | the model's bit-error probability against sense timing |
