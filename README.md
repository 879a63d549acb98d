# datasensecolumn

datasensecolumn is the read column of a 16-word by 16-bit SRAM macro for an automotive microcontroller, on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). It holds sixteen 6T cells, the row decoder that the macro's sixteen columns share, a clamped-bitline sense amplifier with its replica-biased clamp-voltage generator, a write driver, and a sequencer in the kit's standard cells. Each rising clock edge starts one access: a read, a write, or in test mode one firing of the sense amplifier on bitline voltages forced from two pads, so that a tester can ramp a differential and find each part's amplifier offset.

The read is current-mode. An NMOS common-gate pair holds the read side's bitline at V_BL (5/13 of VDD, which a replica of the read path in the clamp generator sets) and passes the cell current into the latch nodes SL and SLB, which carry about 30 fF (the model bench's C_SL at tt in the sign-off run of the results below) instead of the bitline. Every access starts by pulling both bitlines to VSS while the latch nodes are precharged, and the clamps then lift both together, so the two sides start equal whatever the last access left.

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
| RDY | out | low from the clock edge until the access has completed (on a read, until Q holds the new bit) |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Figures from the sign-off run `signoff run signoff/datasensecolumn.toml` of 2026-12-25, made by `make check` through .ci/run with an empty HOME in a clean clone of commit d4c2b9a, which ended SIGNOFF OPEN with make check exiting 0. Every column bench simulates the drawn column core extracted whole by Magic. The sequencer's kit cells, the row decoder, the clamp generator and the other fifteen columns' loads come from their SPICE netlists, so signoff's own status for those rows reads "on the schematic". The Netlist column says what each row was taken on, and the table is written by `python3 scripts/results_table.py build/signoff/datasensecolumn` from that run's table. In the same run signoff/column_core.toml gave SIGNOFF PASS for the drawn core (DRC, LVS, and its standby leakage row), and the kit's KLayout LVS matched and its antenna rules found no marker.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Checkerboard and inverse written and read in all 16 rows, errors, typical | at most 0 | 0 |  | tt_1v20_27C | extracted core | met |
| Checkerboard and inverse written and read in all 16 rows, errors, every corner | at most 0 | 0 |  | tt_1v20_27C | extracted core | met |
| Bitline drivers found on in standby | at most 0 | 0 |  | tt_1v20_27C | extracted core | met |
| Test mode: no wordline rises, one firing a clock, output follows a forced pad differential | at most 0 | 0 |  | tt_1v20_27C | extracted core | met |
| Read access, clock edge to data out, at every corner and both ends of temperature | at most 4 | 3.6633 | ns | ss_1v08_m40C temp=125 | extracted core | met |
| Latch-node differential at sense enable, slow corner | at least 100 | 117.84 | mV | ss_1v08_m40C | extracted core | met |
| Latch offset sigma referred to the latch nodes, no trim, fixed-seed mismatch | at most 15 | 3.9674 | mV | tt_1v20_27C, sigma of 30 samples | extracted core | met |
| Bitcell read static noise margin with both bitlines at the clamp level | at least 120 | 135.14 | mV | fs_1v08_125C | schematic bitcell, bitline levels from the extracted core | met |
| Bitcell read static noise margin with both bitlines at the clamp level, at each crossing of supply and temperature | at least 120 | 142.74 | mV | ff_1v32_125C temp=-40 vdd=1.08 | schematic bitcell, bitline levels from the extracted core | met |
| Supply current, alternating read and write at 100 MHz | at most 140 | 181.8 | uA | tt_1v20_27C | extracted core | missed |
| Phase margin of the clamp generator's feedback loop with its load | at least 60 | 78.662 | deg | sf_1v08_m40C | schematic | met |
| Clamp generator settles within 1% after a 1 us supply ramp, bench current applied | at most 2 | 1.5977 | us | ss_1v08_m40C | schematic | met |
| Model latch-node differential at sense enable against the extracted column | at most 10 | 9.0363 | % | fs_1v08_125C | model against the extracted core | met |
| Sequencer bench failures | at most 0 | 0 |  | tt_1v20_27C | RTL | met |
| Unknown outputs after reset | at most 0 | 0 |  | tt_1v20_27C | RTL | met |
| Worst setup slack of the routed sequencer | at least 0 | 0.145 | ns | tt_1v20_27C | routed sequencer | met |
| Worst hold slack of the routed sequencer | at least 0 | 0.083 | ns | tt_1v20_27C | routed sequencer | met |
| Routing and design-rule violations of the routed sequencer | at most 0 | 2 |  | tt_1v20_27C | routed sequencer | missed |
| Read access of at most 3 ns at the worst corner | at most 3 | 3.6633 | ns | ss_1v08_m40C temp=125 | extracted core | missed (stretch) |
| Checkerboard and inverse at 1.0 V, slow corner | at most 0 | 0 |  | ss_1v08_m40C vdd=1.0 | extracted core | met (stretch) |
| Offset after a decision of 0 less the offset after a decision of 1, magnitude | at most 2 | 0.58605 | mV | fs_1v08_125C | extracted core | met |
| Drop across the read side's isolation device at sense enable, the largest over the reads, at both ends of temperature | at most 50 | 124.33 | mV | fs_1v08_125C temp=-40 | extracted core | missed |
| Q at half of VDD to RDY at half of VDD, the least over the reads that move Q, at both ends of temperature | at least 100 | 288.67 | ps | ff_1v32_125C temp=-40 | extracted core | met |
| Higher bitline as its pull-down lets go at the end of the reset, the largest over every access, at both ends of temperature | at most 20 | -9.5436 | mV | fs_1v08_125C temp=125 | extracted core | met |
| Accesses in which RDY does not fall after the clock edge or is not high by the next, over every read, write and test cycle | at most 0 | 0 |  | tt_1v20_27C temp=-40 | extracted core | met |
| Wrong windows at a change from test mode to write and from write to test mode | at most 0 | 0 |  | tt_1v20_27C | extracted core | met |
| Pad differential at sense enable for one forced level, climbing ramp against descending ramp, the largest difference | at most 1 | 0.019032 | mV | sf_1v08_m40C | extracted core | met |
| Sense enable to OUT at half of VDD, from 20 mV at the latch nodes | at most 800 | 682.02 | ps | ss_1v08_m40C | extracted core | met |
| Static write margin: VDD less the wordline voltage at which the cell flips on a slow ramp, the smaller of writing 0 and 1 | at least 0 | 77.034 | mV | sf_1v08_m40C | extracted core | met |

The read model now treats the latch nodes and the clamp-side nodes each as a coupled pair, with a common-mode and a differential-mode capacitance, and carries the clamp's drain charge against its bitline (doc/model.md). Its latch-node differential at sense enable is within 10% of the extracted column's at every corner: 6.0% at tt, 8.7% at ss, 4.9% at ff, 3.1% at sf and 9.0% at fs, where the model with the isolation device alone was 20.8% off at ss and 10.8% at sf (doc/attempts.md). No circuit changed, and every other figure is the one of the run of adafc67 before it. The clamp generator biases its replica clamp with a copy of the cell's read current, so the read side's bitline sits at 5/13 of VDD at every corner and temperature (doc/clamp_bias.md). That costs margin at -40 C, where the drop across the read side's isolation device is 124.3 mV at fs and 87.5 mV at ss. The isolation drop, the supply current (181.8 uA) and the flow's two changes to drawn cells on CLK stand on the open-items list with their reasons. Of the planted faults, the PMOS latch pair typed ten times too wide (sense_margin), the NMOS latch pair a tenth as wide (latch_resolve), the write strobe decoded without test mode (the logic testbench) and the layout slip of the core (LVS) were caught.

.ci/run took 50 minutes on 8 cores (3012 s), of which the two signoff runs took 2974 s, the column's spec phase 2316 s and its faults phase 635 s, with nothing else running on the machine. The benches' ngspice time was 234.3 CPU minutes (223.5 in spec, 10.8 in faults), the longest run the read at tt_1v20_27C_temp_-40, 676.2 s. A second clean clone, of f5ff9d4 (the same circuit and model, one helper of the model bench shared), gave the same table in 3215 s with 245.2 CPU minutes, alone on the machine. The clean clone of 715db3d, the same column, ran alone in an earlier session in 1960 s with 152.6 CPU minutes, and the clean clone of adafc67 took 2498 s and 214.1 CPU minutes with three waveform runs beside it; the same deck takes about twice as long on one machine as on another, so these are not compared here (doc/ci_cost.md). The model, clamp and snm benches run ngspice from a control block or from their own scripts, which print no time line, so they are not in that total; the model bench printed 107 to 136 CPU seconds of ngspice a corner in the runs of doc/model.md.

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD-flow-scripts (`$FLOW_HOME`, with OpenROAD), KLayout with its Python module (`$PYTHON_EXE`), Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the open-items list, signoff/pending, which `make check` prints at the end.

| Command | What it does |
|---|---|
| `make` | checks the tools and the kit, synthesises the sequencer to the kit's cells, draws the column core, and runs the whole column's pattern at the typical corner |
| `make logic` | the sequencer's self-checking Icarus testbench and power-up test (`failures`, `reset_unknowns`) |
| `make flow` | the sequencer through the stock OpenROAD flow under build/flow, timed at the kit's slow and fast Liberty corners (`setup_slack_ns`, `hold_slack_ns`, `violations`) |
| `make sequencer-edges` | Q to RDY, RDY's other edges and the TME rise on the synthesised sequencer at ff and ss (doc/sequencer.md); kept out of CI |
| `make layout` | draws the column core with scripts/draw_core.py into build/layout/column_core.gds (never committed) and doc/column_core.png |
| `make lvs-klayout` | the kit's KLayout LVS deck on the drawn core, which fails on any mismatch |
| `make antenna` | the kit's KLayout antenna rules on the drawn core, which fail on any marker |
| `make check` | the test command: unit tests, the core's layout, KLayout LVS and antenna rules, then `signoff run` on signoff/column_core.toml (DRC, LVS and the core's own row) and on signoff/datasensecolumn.toml, each whole, then each bench's ngspice time and the open items |
| `make write-mismatch`, `make trip-spread`, `make read-mismatch`, `make crossings` | recorded runs kept out of CI, on the configurations in records/ (doc/write_margin.md, doc/trip_spread.md, doc/read_mismatch.md, doc/crossings.md) |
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
| doc/ci_cost.md | the sign-off's bench CPU against that of 187fa25, on one machine |
| doc/sequencer.md | the sequencer's taps, phase windows and synthesis |
| doc/clamp_bias.md | the clamp-voltage generator, its input range, swing, loop and start-up |
| doc/bitcell.md, doc/write_driver.md, doc/row_decoder.md | the other blocks and their sizes |
| doc/device_tables.md, doc/block_sweeps.md, doc/bitcell_sweep.md | sweeps of the kit's devices and blocks behind the sizes |
| doc/write_margin.md | the static write margin, its testbench and its mismatch run |
| doc/trip_spread.md | the test-mode trip point's spread over mismatch |
| doc/read_mismatch.md, doc/read_mismatch_samples.md | the read at ss, -40 C over mismatch, each sample's differential beside its own trip point |
| doc/crossings.md | each block's shortest bench at the specification's crossings |
| doc/datasheet.rst | the datasheet: ports, access cycle, every row with its figure and source, test mode, supply current, area and plots |
| doc/column_core.png | the drawn column core |
| doc/model.md | the read model, where its parameters come from and its agreement with the column |
| doc/model_ber.md, doc/model_ber.png | the model's bit-error probability against sense timing |
