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
        |                              |  PRE_N SAE PDL PDR TME     |    |     |
        |                              |----------------------+    |    |     |
        +---^-----------------|--------+                      |    |    |     |
            | OUT, OUTB       | Q, RDY                        v    v    v     v
            |                 v                 +----------------------------------+
            +-----------------------------------| column_core                      |
                                                |  16 x bitcell on BL, BLB         |
   IBIAS ---> clamp_bias ---- VCLAMP ---------->|  write_driver (pull-downs, pads) |
              (replica, amplifier, MIM)         |  sense_amp (clamps, isolation,   |
                                                |   latch), precharge              |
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

RESULTS_TABLE

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys (with read_slang), Icarus Verilog, Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the open-items list, signoff/pending, which `make check` prints at the end.

| Command | What it does |
|---|---|
| `make` | checks the tools and the kit, synthesises the sequencer to the kit's cells, and runs the whole column's pattern at the typical corner |
| `make check` | the test command: unit tests, then `signoff run signoff/datasensecolumn.toml`, whole, then each bench's ngspice time and the open items |
| `make tables` | the recorded device and block sweeps behind the sizes (doc/device_tables.md, doc/block_sweeps.md, doc/bitcell_sweep.md) |

CI runs `.ci/run`, which installs what the checks use and calls `make check`.

## Documents

| File | Contents |
|---|---|
| doc/design_review.rst | the review findings, their fixes and the bench or run that covers each |
| doc/design_notes.md | design failures met in simulation, with cause and fix |
| doc/sequencer.md | the sequencer's taps, phase windows and synthesis |
| doc/clamp_bias.md | the clamp-voltage generator, its input range, swing, loop and start-up |
| doc/bitcell.md, doc/write_driver.md, doc/row_decoder.md | the other blocks and their sizes |
| doc/device_tables.md, doc/block_sweeps.md | sweeps of the kit's devices and blocks behind the sizes |
