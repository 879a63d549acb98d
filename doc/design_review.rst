Design review findings
======================

The plan of the column was reviewed before design work by reading and hand calculation, with no
simulation. The table keeps each finding with its failing case, how bad it was, what was done about
it, and the bench, row or run that now covers it. R1 to R9 came from that review. C1 and C2 came
from a second reading of the plan. D1 to D8 were found by our own simulations and readings while the column was
brought up, and doc/design_notes.md has their detail together with the smaller failures met on the way.
E1 to E7 came from a review of the whole column at transistor level, read together with the
waveforms of one read at ss, 1.08 V, 125 C, before the corners were closed and the core was drawn.
G1 to G5 came from a review of the drawn column (commit f55b3b0), whose findings were checked in
simulation on the extracted core before any change was made.
H1 to H5 came from a review of the read-path repairs (commit 187fa25), checked in simulation on
the extracted core with the project's own read-mismatch samples, and from a clean-clone run of its
CI, which took 7035 s.

"Covered now" means the named bench exists and ran in the sign-off run that the README's results
table comes from. "Later" names the part that will cover the case and stands on the open-items list
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The clamp can only raise a bitline. A checkerboard read at ss, -40 C started with one bitline
       at VSS and the other above V_BL, and reached 60 to 84 mV at SAE against 100 mV. Reads after a
       write of the opposite value, or first after test mode with the pads at VDD, started
       unbalanced too.
     - blocks the design
     - Every access starts by pulling both bitlines to VSS with the write driver's pull-downs, while
       PRE_N is already low, and the clamps then lift both together.
     - Covered now: the read bench's cases after a read and after a write of the opposite value and
       first after test mode with the pads at VDD (rows access and sense_margin), and the pattern
       bench (rows pattern_typical and pattern).
   * - R2
     - A long-channel clamp puts its gate-source capacitance on the bitline (tau_c up to 7 ns), and
       the clamps of sixteen columns put tens of pF on VCLAMP, which slows start-up past 2 us.
     - blocks the design
     - Clamp W = 2 um, L = 1 um (W*L = 2 um2), chosen from the threshold-against-length sweep at
       ss, -40 C, V_SB = V_BL in doc/device_tables.md (`make tables`). VCLAMP stays 7 mV under the
       amplifier's ceiling at 12 uA there.
     - Covered now: the sweep (`make tables`), row sense_margin at ss, row read_snm at every
       corner, row clamp_startup.
   * - R3
     - The model's small-signal formula, which assumed a clamp with a standing bias, gave 316 mV
       where the column gave 240 mV.
     - breaks a row
     - The model carries the dead time t0 and clips SL at V_BL plus the clamp's saturation
       voltage. At -40 C the isolation device also limits the current into SL, so the model
       gained the isolation device and the clamp-side node (doc/model.md).
     - Row model_agreement (model bench at every corner), met at every corner with the fourth
       recorded attempt (doc/attempts.md).
   * - R4
     - Each read moves the clamp channels of sixteen columns, so VCLAMP steps at every read, and a
       load of gates alone shows one sixteenth of it.
     - degrades margin
     - other_columns carries fifteen more clamp pairs with their bitline and latch-node
       capacitance, reset and restored with the read timing. clamp_bias has 15 pF of MIM
       decoupling, two fifths of it to VDD.
     - Covered now: the power bench prints vclamp_ripple_mv; the read, pattern and power benches
       carry other_columns.
   * - R5
     - The test transmission gates sit at mid-rail, where at 1.08 V and -40 C both halves are near
       threshold, so the bitline stops following the pad and the gates' mismatch adds to the trip
       point.
     - degrades margin
     - The gates' NMOS is long-channel (low threshold) and sized against the clamp's 1/g_m
       (doc/write_driver.md).
     - Covered now: row test_mode at every corner, and `make trip-spread`, 30 fixed-seed samples of
       the offset bench (which forces the differential at the test pads) at ss and sf, recorded in
       doc/trip_spread.md.
   * - R6
     - The kit's Verilog model of the delay cell has zero delay, so self-timed phases had zero width
       in Icarus, and a phase flop cleared by its own output stays X for ever.
     - breaks a row
     - Every phase is a window between two taps of a chain of kit delay cells, derived forward from
       CLK. Nothing in the sequencer is cleared by its own output.
     - Rows logic_bench and logic_reset: the Icarus testbench and power-up test in tests/logic, with
       the typical Liberty delay of the delay cells annotated from an SDF file.
   * - R7
     - The fired latch could pull its bitline toward VSS through the clamp while the far wordline
       was still open, and write a wrong decision back into the cell.
     - degrades margin
     - PMOS isolation between the clamp drains and the latch nodes opens as SAE rises, and the
       wordline window closes at the tap that raises SAE.
     - Covered now: the read bench's cell_flips and bl_min_mv (the lowest bitline while SAE is
       high), and the pattern bench.
   * - R8
     - The plan's bench costs added to more than the 240 CPU minutes of a 30-minute CI run.
     - breaks the CI aim
     - Offset by one 30-sample run at typical only, and the planted fault on the offset bench. A
       4-cycle pattern at tt took 52 s of ngspice time at reltol 1e-3 (scratch run, with other jobs
       on the machine), which put the 68 cycles of the pattern at about 12 minutes. The column
       benches then had to go back to reltol 1e-4 (doc/design_notes.md), and in the sign-off run of
       the README one pattern run takes 14 CPU minutes on average against the plan's 8, a read run
       about 6 against 2, and a testmode run about 6 against 2. That run took 36 minutes on 8 cores,
       inside CI's limit but above the 30-minute aim; this stays open (ci_time in signoff/pending).
       The clamp, snm and offset decks end in a control block, after which ngspice prints no
       time line, so the printed table shows no time for them. With the extracted core the
       pattern and testmode decks moved to reltol 1e-3, which judges only logic levels at the clock
       edges, and the sign-off run of the README then took 120.8 CPU minutes of benches, the
       longest run 367 s, and 29.9 minutes for the whole of .ci/run.
     - Covered now: `make check` prints each bench's ngspice time, the longest run and the run's
       duration.
   * - R9
     - The read SNM row was taken with the bitlines at V_BL, not at the level that the restore
       leaves when the wordline rises.
     - degrades margin
     - The snm bench takes the smaller butterfly of the two levels, each from clamp_bias and a
       clamp pair at that corner.
     - Covered now: row read_snm at every corner.
   * - C1
     - With the reset skipped in test mode, the previous firing left one floating bitline lifted by
       its latch node. About 30 mV stayed at the next firing and favoured the same decision, so a
       rising and a falling ramp of the pads found different trip points.
     - degrades margin
     - Test mode starts with the same reset as a read. The test gates open one delay cell later, at
       the end of the reset, and the latch nodes are released at the next tap, after the bitlines
       have settled to the pads.
     - Covered now: the testmode bench ramps the pad differential up and down and prints
       trip_up_mv, trip_down_mv and trip_hysteresis_mv.
   * - C2
     - The rows set on the extracted column (pattern, access, latch-node differential, model
       agreement) would run on leaf blocks extracted one by one, which leaves out the wiring between
       them, such as SL and SLB from the precharge to the sense amplifier.
     - degrades margin
     - The pattern, read and model benches will run with the extracted column_core in place of its
       four leaf blocks, and the extracted rows will be taken from those runs.
     - signoff/datasensecolumn.toml lists column_core with its layout, so the pattern, read, power,
       testmode, offset, write and snm benches simulate the core extracted whole, and the model
       bench takes its block simulations and its column run on the same extraction.
   * - D1
     - With PRE_N low only after the reset, the latch node that the last read left at VSS came up
       late, and the bitlines were 56 mV apart at wordline rise.
     - degrades margin
     - PRE_N low from the clock edge through the reset and the restore.
     - Covered now: the read bench's read after a read of the opposite value.
   * - D2
     - A write that skipped the reset could start with the undriven bitline left at VSS by the
       previous write, which fights the cell's flip through its access device.
     - degrades margin
     - Writes start with the same reset and restore as a read, so the undriven bitline is near
       V_BL when the wordline rises. A scratch run of the cell with the floating bitline at VSS did
       not flip within the wordline pulse at tt, ff and sf (doc/bitcell.md).
     - Covered now: the pattern bench writes both values into every row.
   * - D3
     - A reset window of one short delay cell never reached PDL and PDR through the gate and the
       buffer, so the reads ran without a reset.
     - blocks the design
     - The first tap is a sg13g2_dlygate4sd3_1.
     - Covered now: the read bench's read after a read of the opposite value.
   * - D4
     - The SAE pulse ended before the weak output inverters had lifted OUT, so the output latch
       never opened and Q kept its power-up value.
     - blocks the design
     - Two delay cells of SAE, stronger output inverters and SAEB driver.
     - Covered now: every read of the pattern and read benches.
   * - D5
     - The clamp_bias replica was a full copy of the clamp at 5 uA, while the read clamp carries
       11 to 19 uA, so the read side's bitline sat 60 to 80 mV below VREF and the read SNM at fs was
       94.6 mV against 120 mV.
     - breaks a row
     - Replica at half the clamp's width at 5 uA. VCLAMP at ss is then 19 mV under the amplifier's
       ceiling.
     - Covered now: row read_snm at every corner; rows clamp_stability and clamp_startup.
   * - D6
     - At ff, 1.08 V, -40 C the fixed-current replica left the bitline at 363 mV and the read SNM
       at 96.3 mV.
     - breaks a row
     - Replica fed by a half-cell read path; VREF 5/13 VDD.
     - Covered now: row read_snm_crossings.
   * - D7
     - The datasheet let inputs change right after the edge, gave the pads' settled current as
       their only current, and kept a table from before the gated reset.
     - makes a figure untrue
     - Datasheet corrected.
     - The datasheet's ports, test mode and Performance.
   * - D8
     - Model 10.8% off at sf, -40 C after the replica: its latch nodes fell less together than the
       column's.
     - breaks a row
     - Coupled node pairs, the clamp's drain charge, the other clamp from wordline rise.
     - Covered now: row model_agreement.
   * - E1
     - SAE fires sixteen columns but the benches loaded it with one, about 230 fF against 20 fF.
       With the real load the kit's sg13g2_buf_2 would have put access at ss, 125 C near 4.3 ns.
     - breaks a row
     - Each sense_amp buffers SAE locally (two inverters, 1 um and 1.5 um on the shared line), the
       sequencer drives SAE with a sg13g2_buf_4, and other_columns carries the fifteen other
       columns' SAE buffers with the header, tail, isolation and output gates they drive. The local
       buffer turns the header on one inverter ahead of the tail. The output latch became a pair of
       cross-coupled NOR gates set by OUT and OUTB, which took 0.24 ns out of the access at ss, 125 C.
     - Rows access and sense_margin (read bench) and supply_current (power bench), every corner
       for access, with other_columns in place.
   * - E2
     - PDL and PDR were decoded from this column's one D bit and shared by all sixteen columns, so a
       word with differing bits could not be written.
     - blocks the design
     - The sequencer sends a shared reset strobe RST and write strobe WRS and this column's
       registered bit D_R. Each write_driver decodes its own pull-downs. other_columns decodes the
       same strobes with the opposite data bit, so every written word has bits that differ. The
       reset at ff through the added gates is in doc/write_driver.md.
     - Rows pattern_typical and pattern at every corner; the reset check at ss and ff in
       doc/write_driver.md.
   * - E3
     - The static write margin was negative at ff, 1.32 V, 125 C (-75 mV, taken with QB held at
       VSS), and the write relied on the floating bitline and the last picoseconds of the window.
     - breaks a row
     - The margin is now taken as the wordline write margin: VDD less the wordline voltage at which
       the cell flips on a slow ramp, with the write driver holding one bitline low and the other
       floating on its clamp. The cell flips statically below VDD at every corner, so no size
       changed.
     - Project row write_margin (write bench) at every corner; `make write-mismatch`, 30 fixed-seed
       samples at ff and sf, recorded in doc/write_margin.md.
   * - E4
     - The latch-node differential at ss was 117 mV with 3 fF of wire a latch node. A drawn
       common-centroid latch adds about 4 fF a node and 1 fF between SL and SLB, which would leave
       about 100 mV on the extracted core.
     - breaks a row
     - The schematic carried 5 fF a node and 1 fF across until the core was drawn, then the drawn
       core's extracted wiring. The margin came back with the local SAE buffer and the matched reset
       release (E1, E7). The column benches now simulate the extracted core, whose SAE lanes were
       redrawn on the centre line (doc/design_notes.md), and the estimated loads have left the
       drawn blocks.
     - Row sense_margin on the extracted core (read bench at ss).
   * - E5
     - The read bench's access and differential measures looked for the next SAE or Q edge with no
       end, the test-mode trip read the staircase's edge when it lay outside it, and the offset
       search stopped at its edge with no flag. Each could pass while the circuit failed.
     - makes a figure untrue
     - Every measure is bound to its own cycle or search range and fails outside it.
     - The unit tests of scripts/column_benches.py and of the offset search, with a known-answer
       case and a failing case for each.
   * - E6
     - The offset bench drove SAE with a 60 ps edge through 200 Ohm, the kindest edge, instead of
       the sequencer's edge through the column's own buffer.
     - degrades margin
     - The offset bench instantiates column_core and drives SAE through a sg13g2_buf_4 loaded by
       other_columns, so the latch fires from the column's own SAE buffer. The differential is
       forced at the test pads.
     - Row offset_sigma, 30 fixed-seed samples, on the extracted core.
   * - E7
     - PDL and PDR left the sequencer through different gates and released the two bitlines 47 ps
       apart, so reads of 1 saw 113 mV at SAE against 145 mV for reads of 0.
     - degrades margin
     - One shared RST through identical gates on both sides of every write_driver (E2). The read
       bench prints dv_balance_mv, the difference between its reads of 0 and of 1.
     - Read bench, dv_balance_mv at every corner.
   * - G1
     - The sense amplifier's output gates remembered the last decision. The node between the SAEB
       PMOS and the latch-node PMOS of each NOR gate (OUTBP, OUTP) floated at the level that the last
       decision left and coupled into SL or SLB as the next decision was made. At tt the offset was
       -28.5 mV or +10.3 mV by the start level of those nodes alone, about eight times the reported
       sigma, and no read bench case read the same value twice.
     - makes a figure untrue
     - Each series node has a 0.3 um NMOS to VSS on SAEB (XMOXL, XMOXR), so both start every firing
       from VSS (doc/design_notes.md). The offset and test-mode benches fire first on a differential
       of known sign and find the trip after a decision of each sign. The read bench reads each value
       after a read and after a write of the same value as well as of the opposite one.
     - Project row offset_history (offset bench, the difference of the two trips, at most 2 mV at
       every corner); the test-mode bench's trip_after0_mv, trip_after1_mv and trip_history_mv;
       rows sense_margin and access over the added read cases. The datasheet gives the nominal
       offset at every corner beside the sigma.
   * - G2
     - The 1 um isolation PMOS dropped 0.20 V at SAE on the read side at ss, 1.08 V, -40 C and took
       the clamp out of saturation, so the read current reaching SL depended on the isolation device
       and the clamp, whose mismatch no row sampled.
     - degrades margin
     - Isolation pair 2.5 um a side, drawn as a matched quad of 1.25 um parts with a dummy at each
       row end. The drop at SAE fell from 195 mV to 31 mV at ss, -40 C, and the latch-node
       differential there rose from 120.8 mV to about 129 mV on the extracted core (scratch runs of
       the read bench before the sequencer changes of G3). It stays below the plan's 150 mV
       because the matched quad adds about 1.8 fF of wire to each latch node.
     - Project row isolation_drop (read bench, the largest drop over its reads, at most 50 mV at
       every corner); row sense_margin; `make read-mismatch`, 30 fixed-seed samples of the read and
       of the test mode at ss, -40 C, recorded in doc/read_mismatch.md.
   * - G3
     - RDY came from the delay chain's last tap while Q followed the latch, so on reads of 1 at ss,
       1.08 V, -40 C RDY rose at 3.231 ns and Q crossed at 3.277 ns.
     - breaks a port's function
     - RDY is a completion latch, cleared by the reset window and set on a read once the Q port
       agrees with the side the sense amplifier chose, on a write at tap_f and in test mode with
       the falling clock (doc/sequencer.md). Q is driven from the output latch's data_n node, which
       took one gate out of reads of 1.
     - Project row q_to_ready (read bench, the least time from Q to RDY over the reads that move Q,
       at least 100 ps at every corner and both ends of temperature); `make logic`, whose bench
       checks that Q's last change is not after RDY's rise; `make sequencer-edges`.
   * - G4
     - Supply current of 163.4 uA against 140 uA, mostly the sequencer's timing cells, drivers and
       constant bias, after six attempts at trimming drivers.
     - breaks a row
     - A design change of the timing path, the drivers and the clamp generator's bias, which is the
       next piece of work.
     - Row supply_current, open in signoff/pending with its figure.
   * - G5
     - TME and the test pads carried one column where the macro hangs sixteen, so the benches never
       saw the other columns' test gates on TME or their bitlines on the pads.
     - breaks a row
     - other_columns carries the fifteen columns' test gates and their bitlines on TME, TPA and TPB.
       Each write driver buffers TME locally (doc/write_driver.md), so the shared TME sees sixteen
       small inverters and its sg13g2_buf_4 is enough.
     - Row test_mode at every corner with the load in place; the test-mode bench's trips after each
       decision.

Smaller findings of the same review, with what answers each:

* The mode bits reach the decode two buffers and a register's clock-to-Q after the edge, against
  one delay cell to tap_b. The read bench changes from test mode to write and from write to test
  mode at transistor level and counts any wordline or WRS in a test access and any TME or SAE in a
  write (project row mode_windows, 0 at every corner and both ends of temperature).
* The low latch node is kicked to about -0.17 V when SAE falls. The falling SAEI couples through
  the tail device's gate into the tail node, which the low side's latch NMOS joins to its latch
  node. The node floats there until the next restore, which starts at the clock edge. In the read
  bench's waveform at ss, -40 C the clamp-side node XL stayed at 0.40 V and the bitline at 0.40 V
  with SL at -0.18 V, because the isolation device is off at that gate-source voltage, so no
  bitline is pulled and the next decision starts from the precharge as every other does. At
  -0.18 V the latch node's n+ junctions are far from conducting. We leave it as it is
  (doc/design_notes.md).
* The latch's PMOS pair decides first because the header turns on one inverter ahead of the tail.
  This is why the narrow NMOS pair fault moves the offset little; it stays a listed miss.
* The crossings predated the extracted core. `make crossings` was run again on the extracted core
  (doc/crossings.md).
* The model's sigma_off takes the four latch devices only, and its bit-error curves inherit G1 and
  G2. This belongs to the model's work, and model_agreement stays open in signoff/pending.

Findings of the review of the read-path repairs (commit 187fa25):

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The bitline reset was a runt at ss, 1.08 V, -40 C. In read-mismatch sample 8, RST peaked at
       1.00 V for about 260 ps, the pull-down gates reached 0.66 to 0.75 V and the bitlines stayed
       at 0.37 to 0.72 V, so every read inherited the access before it (51.8 mV at SAE). The
       isolation devices were on during the reset, so each clamp also conducted into its grounded
       bitline and held it about 70 mV above VSS even at full gate drive.
     - degrades margin
     - The isolation devices are off for the reset (ISO, a NAND of SAEB and the write driver's
       RSTB, in each sense amplifier and in other_columns). RST has a sg13g2_buf_4 and its window
       opens on the CLK pin, so the pull-downs get full gate drive for about 0.3 ns at ss, -40 C
       (doc/design_notes.md, bitline reset held up by the clamps).
     - Covered now: row reset_level (read.bl_reset_mv at most 20 mV at every corner and both ends
       of temperature); `make read-mismatch` with its row read_reset_samples and every sample's
       differential (doc/read_mismatch.md).
   * - H2
     - The tester's source set the trip point it read: through the testbench's 1 kOhm the pads
       carried 0.58 of the forced differential, sat 55 mV above the forced common level and did
       not settle within the window, while the offset testbench forced through 50 Ohm.
     - makes a figure untrue
     - The tester's forcing is defined once in the datasheet (50 Ohm and 2 pF at each pad, the
       level set half a clock before the edge), and the test-mode, offset and latch testbenches use
       it. The test-mode testbench prints the pads' share of the forced differential, the rise of
       their common level, the gain from the pads to the latch nodes and how far one forced level
       lands apart when the ramp climbs and when it descends to it.
     - Covered now: row pad_settling (testmode.pad_settle_mv at most 1 mV at every corner);
       pad_share, pad_shift_mv and latch_gain printed at every corner and quoted in the
       datasheet's test-mode section.
   * - H3
     - CI took 7035 s on a clean clone against the 7200 s after which nothing lands. The read deck
       ran at fifteen points where its rows read eleven and carried the mode-window cycles at all
       of them, the test-mode staircase was 45 firings, each offset sample ran twenty
       bisection steps, and the narrow latch pair fault reran 30 offset samples.
     - breaks the CI aim
     - Every read row takes both ends of temperature, so the read deck runs at the eleven points
       that its rows read. The mode-window cycles moved to the test-mode testbench, which ramps as a
       tester does (26 firings). The offset searches take sixteen steps at reltol 1e-3. The
       narrow latch pair fault now aims at row latch_resolve, a figure of the latch itself, five
       short runs. scripts/bench_times.py counts fault runs and prints each phase's wall time.
     - The clean-clone run in the README, and doc/ci_cost.md with the old and the new run side by
       side on one machine.
   * - H4
     - RDY was timed only on the seven reads that move Q, so a write, a test firing or a read of the
       held value that left RDY low or raised it early would pass.
     - makes a figure untrue
     - The read testbench counts the accesses in which RDY does not fall after the clock edge or is
       not high 50 ps before the next one, over every read, write and test cycle.
     - Covered now: row ready_cycles (read.rdy_errors, 0 at every corner and both ends of
       temperature).
   * - H5
     - The isolation-drop row stands in for the clamp's saturation. Checked at ss, -40 C: the clamps
       had 0.41 to 0.43 V across them at SAE.
     - none
     - No change.
     - Row isolation_drop as it stands (see the open items for its figure with the gated reset).

Smaller findings of the same review, with what answers each:

* Every whole-column deck reaches its operating point only by gmin stepping. A nodeset of VCLAMP
  and the generator's inner nodes was tried in the offset deck at tt: with the inner nodes set,
  ngspice stopped with "doAnalyses: out of memory", and with VCLAMP alone (0.96 V) it still went
  through gmin stepping, in 0.5 s of the 4 s that one firing pair takes. The decks keep the plain
  operating point, which has converged in every run of this work.
* A read of 0 reaches Q one gate after OUTB and the output latch needs two, so a very short OUTB
  pulse could leave a runt on Q. The latch testbench shows the losing output gate lifting to 12 to
  94% of VDD for a moment when the latch starts from 20 mV (loser_peak_pct), because both latch
  nodes first dip together. No runt on Q has been seen in a read; the figure is printed at every
  corner.
* Clock to RDY falling (0.6 ns at ss, -40 C in the review's waveforms) is not measured by the read
  testbench yet. It stands on the open-items list.

