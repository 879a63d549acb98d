datasensecolumn read column
============================

datasensecolumn is one read column of a 16-word by 16-bit SRAM macro for IHP SG13G2
(sg13_lv devices). It holds sixteen 6T bitcells, a write driver, a clamped-bitline sense
amplifier, the latch-node precharge, and the parts that the macro's sixteen columns share: the
row decoder, the clamp-voltage generator and the access sequencer in the kit's standard cells.
Every rising clock edge starts one access, a read, a write, or in test mode one firing of the
sense amplifier on a differential forced at two pads, so that a tester can find each part's
amplifier offset.

The read is current-mode. An NMOS common-gate pair holds the read side's bitline at V_BL (5/13 of VDD, which a replica of the read path in the clamp generator sets) and
passes the read cell's current through PMOS isolation devices into the latch nodes SL and SLB,
which carry about 30 fF each (the model bench's C_SL at tt in the run under Performance) instead of the bitline. Every access starts by pulling both bitlines
to VSS while the latch nodes are precharged to VDD, and the clamps then lift both bitlines
together, so the two sides start equal whatever the last access left.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDD
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - CLK
     - up to 100 MHz, both phases at least 5 ns
   * - IBIAS
     - 10 uA sourced into the pin

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - in
     - each rising edge starts an access
   * - A[3:0]
     - in
     - row address, registered at the rising edge
   * - WE
     - in
     - write enable, registered at the rising edge
   * - D
     - in
     - write data of this column, registered at the rising edge
   * - TM
     - in
     - test mode, registered at the rising edge; it wins over WE
   * - TPA, TPB
     - analog
     - test pads, joined to BL and BLB only during a test-mode access
   * - IBIAS
     - in
     - bench current of the clamp-voltage generator
   * - Q
     - out
     - data out, held until the next read or test firing completes
   * - RDY
     - out
     - low from the clock edge until the access has completed (on a read, until Q holds the new bit)
   * - VDD, VSS
     - supply
     - core supply
   * - WL0 to WL15, VCLAMP, PRE_N, SAE, RST, WRS
     - out
     - shared with the macro's other fifteen columns
   * - D_R
     - out
     - registered data bit, standing for the data register of each other column

Inputs must be stable 2 ns after the clock edge at the latest (the input delay of the sequencer's
timing constraints). In the routed sequencer, whose flow adds a hold delay cell on each of A[3:0],
WE, D and TM, they may change right after the edge. The SPICE top level (circuits/datasensecolumn.sp)
instantiates the synthesised netlist, which has no hold cells and clocks its registers through
clock_buffer and register_clock_buffer behind the CLK pin. There, at ff, 1.32 V, -40 C, inputs that
change within tens of picoseconds of the CLK pin's half-VDD crossing are taken as that edge's own,
so inputs to it must be held well past the edge. Its testbenches change them 5 ns after the edge.

Access cycle
------------

The sequencer registers the address and mode bits on the rising edge and sends the clock down a
chain of six kit delay cells. Each control is a window between two taps of the chain. The times
below are the typical Liberty delays of one delay cell (0.35 to 0.42 ns); the slow corner stretches
them by about 1.5.

.. code-block:: text

   CLK     __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
   RST     __/‾‾‾‾‾\_____________________________________________   CLK pin to tap_b
   PRE_N   ‾‾\___________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   clock to tap_c
   WLn     ______________/‾‾‾‾‾‾‾‾‾‾‾\___________________________   tap_c to tap_d (read)
   WLn     ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________   tap_c to tap_f (write)
   WRS     ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________   tap_c to tap_f (write)
   SAE     __________________________/‾‾‾‾‾‾‾‾‾‾‾\_______________   tap_d to tap_f (read)
   Q       ================================X=====================   one or two gates after the latch
   RDY     ‾‾\___________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   read: low until Q holds the bit

A read raises the addressed wordline from tap_c to tap_d and fires SAE from tap_d to tap_f. Q
changes once, one gate after the sense latch decides on a 0 and two gates after it on a 1, and
holds until the next read. While RST is high the sense amplifier's isolation devices are off, so
the clamps draw nothing from the precharged latch nodes and the bitlines reach VSS. RDY rises once the Q port holds the new bit, so Q is valid whenever
RDY is high. The least time from Q to RDY over the read testbench's reads is given under
Performance (row q_to_ready, at least 100 ps at every corner and both ends of temperature). A write raises the wordline from tap_c to
tap_f, twice the read's window, with WRS high, and each column pulls down the bitline that its own
registered bit writes. RDY then rises at tap_f. Test mode raises no wordline: TME joins the pads to
the bitlines from tap_b to tap_f, SAE fires at tap_d and is held until the clock falls, and RDY
rises with the falling clock.

.. figure:: read_waveform.png

   A read of 0 from the farthest row after a read of 1, on the extracted core at ss, 1.08 V,
   -40 C. The plots of this datasheet come from `python3 scripts/datasheet_plots.py` on the decks
   of the clean-clone sign-off run of ada4e9c, before the read-path repairs of 9785b71 (wider isolation pair,
   reset output gates, completion RDY); they have not been made again on the present column.

Performance
-----------

Every figure below is from the sign-off run `signoff run signoff/datasensecolumn.toml` of
2026-12-25, made by `make check` in a clean clone of commit d4c2b9a, and the worst value is given
over the five corners (tt 1.20 V 27 C; ss 1.08 V -40 C with slow passives; ff 1.32 V 125 C with
fast passives; sf 1.08 V -40 C; fs 1.08 V 125 C), and at both ends of temperature for the access
time. "Extracted core" means the column benches ran with the drawn column core extracted whole,
and with the sequencer's kit cells, the decoder, the clamp generator and the other columns' loads
from their SPICE netlists. The table is written by
`python3 scripts/results_table.py build/signoff/datasensecolumn --rst` from that run's table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Netlist
     - Status
   * - Checkerboard and inverse written and read in all 16 rows, errors, typical
     - at most 0
     - 0
     - 
     - tt_1v20_27C
     - extracted core
     - met
   * - Checkerboard and inverse written and read in all 16 rows, errors, every corner
     - at most 0
     - 0
     - 
     - tt_1v20_27C
     - extracted core
     - met
   * - Bitline drivers found on in standby
     - at most 0
     - 0
     - 
     - tt_1v20_27C
     - extracted core
     - met
   * - Test mode: no wordline rises, one firing a clock, output follows a forced pad differential
     - at most 0
     - 0
     - 
     - tt_1v20_27C
     - extracted core
     - met
   * - Read access, clock edge to data out, at every corner and both ends of temperature
     - at most 4
     - 3.6633
     - ns
     - ss_1v08_m40C temp=125
     - extracted core
     - met
   * - Latch-node differential at sense enable, slow corner
     - at least 100
     - 117.84
     - mV
     - ss_1v08_m40C
     - extracted core
     - met
   * - Latch offset sigma referred to the latch nodes, no trim, fixed-seed mismatch
     - at most 15
     - 3.9674
     - mV
     - tt_1v20_27C, sigma of 30 samples
     - extracted core
     - met
   * - Bitcell read static noise margin with both bitlines at the clamp level
     - at least 120
     - 135.14
     - mV
     - fs_1v08_125C
     - schematic bitcell, bitline levels from the extracted core
     - met
   * - Bitcell read static noise margin with both bitlines at the clamp level, at each crossing of supply and temperature
     - at least 120
     - 142.74
     - mV
     - ff_1v32_125C temp=-40 vdd=1.08
     - schematic bitcell, bitline levels from the extracted core
     - met
   * - Supply current, alternating read and write at 100 MHz
     - at most 140
     - 181.8
     - uA
     - tt_1v20_27C
     - extracted core
     - missed
   * - Phase margin of the clamp generator's feedback loop with its load
     - at least 60
     - 78.662
     - deg
     - sf_1v08_m40C
     - schematic
     - met
   * - Clamp generator settles within 1% after a 1 us supply ramp, bench current applied
     - at most 2
     - 1.5977
     - us
     - ss_1v08_m40C
     - schematic
     - met
   * - Model latch-node differential at sense enable against the extracted column
     - at most 10
     - 9.0363
     - %
     - fs_1v08_125C
     - model against the extracted core
     - met
   * - Sequencer bench failures
     - at most 0
     - 0
     - 
     - tt_1v20_27C
     - RTL
     - met
   * - Unknown outputs after reset
     - at most 0
     - 0
     - 
     - tt_1v20_27C
     - RTL
     - met
   * - Worst setup slack of the routed sequencer
     - at least 0
     - 0.145
     - ns
     - tt_1v20_27C
     - routed sequencer
     - met
   * - Worst hold slack of the routed sequencer
     - at least 0
     - 0.083
     - ns
     - tt_1v20_27C
     - routed sequencer
     - met
   * - Routing and design-rule violations of the routed sequencer
     - at most 0
     - 2
     - 
     - tt_1v20_27C
     - routed sequencer
     - missed
   * - Read access of at most 3 ns at the worst corner
     - at most 3
     - 3.6633
     - ns
     - ss_1v08_m40C temp=125
     - extracted core
     - missed (stretch)
   * - Checkerboard and inverse at 1.0 V, slow corner
     - at most 0
     - 0
     - 
     - ss_1v08_m40C vdd=1.0
     - extracted core
     - met (stretch)
   * - Offset after a decision of 0 less the offset after a decision of 1, magnitude
     - at most 2
     - 0.58605
     - mV
     - fs_1v08_125C
     - extracted core
     - met
   * - Drop across the read side's isolation device at sense enable, the largest over the reads, at both ends of temperature
     - at most 50
     - 124.33
     - mV
     - fs_1v08_125C temp=-40
     - extracted core
     - missed
   * - Q at half of VDD to RDY at half of VDD, the least over the reads that move Q, at both ends of temperature
     - at least 100
     - 288.67
     - ps
     - ff_1v32_125C temp=-40
     - extracted core
     - met
   * - Higher bitline as its pull-down lets go at the end of the reset, the largest over every access, at both ends of temperature
     - at most 20
     - -9.5436
     - mV
     - fs_1v08_125C temp=125
     - extracted core
     - met
   * - Accesses in which RDY does not fall after the clock edge or is not high by the next, over every read, write and test cycle
     - at most 0
     - 0
     - 
     - tt_1v20_27C temp=-40
     - extracted core
     - met
   * - Wrong windows at a change from test mode to write and from write to test mode
     - at most 0
     - 0
     - 
     - tt_1v20_27C
     - extracted core
     - met
   * - Pad differential at sense enable for one forced level, climbing ramp against descending ramp, the largest difference
     - at most 1
     - 0.019032
     - mV
     - sf_1v08_m40C
     - extracted core
     - met
   * - Sense enable to OUT at half of VDD, from 20 mV at the latch nodes
     - at most 800
     - 682.02
     - ps
     - ss_1v08_m40C
     - extracted core
     - met
   * - Static write margin: VDD less the wordline voltage at which the cell flips on a slow ramp, the smaller of writing 0 and 1
     - at least 0
     - 77.034
     - mV
     - sf_1v08_m40C
     - extracted core
     - met

The access time runs from the clock edge at the pin to Q at half of VDD, over reads of 0 and 1 from
the farthest row with the other fifteen rows holding the opposite value, after a read or a write
of the opposite value and first after test mode. The sense margin is the latch-node differential
when SAE crosses half of VDD. The offset sigma is the latch's input-referred offset at the latch
nodes over 30 fixed-seed mismatch samples at tt, with no trim.

Test mode
---------

In test mode the tester forces a small differential between TPA and TPB around a common level of
0.4 VDD and clocks one firing per step. Q reads 1 when TPA is above TPB by more than the part's
trip point. Ramping the differential up from -40 mV in steps of 4 mV finds the trip point of each
part, and ramping it down again finds it after a decision of the other sign.

The tester must force the pads as follows, and every testbench that drives the pads does so:

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Source resistance at each pad, tester and probe
     - 50 Ohm or less
   * - Capacitance at each pad, pad, probe and tester channel
     - 2 pF or less
   * - Pad levels set before the clock edge of the firing
     - at least half a clock period (5 ns)
   * - Current each pad carries, settled at SAE with no forced differential, sixteen columns
     - 131 to 218 uA, from the sixteen columns' bitlines into the tester (the rise of the common level
       over 50 Ohm). Each pad's current moves with the forced differential, and a larger transient
       flows as TME opens while the sixteen columns' bitlines rise from VSS.

The sixteen columns' clamps draw their current through the pads while the test gates are open, so
the pads sit a little above the forced common level and carry a little less than the forced
differential. The test-mode testbench prints both at every corner, together with the gain from
the pad differential to the latch-node differential at SAE and how far one forced level lands apart
at SAE when the ramp climbs to it and when it descends to it (row pad_settling, at most 1 mV).
The figures below are from the clean-clone sign-off run of adafc67:

.. list-table::
   :header-rows: 1

   * - Corner
     - Share of the forced differential at the pads
     - Pads' common level above 0.4 VDD (mV)
     - Gain from the pads to the latch nodes
     - Climbing against descending ramp (mV)
   * - tt, 1.20 V, 27 C
     - 0.925
     - 10.2
     - 1.96
     - 0.012
   * - ss, 1.08 V, -40 C
     - 0.929
     - 7.0
     - 2.33
     - 0.010
   * - ff, 1.32 V, 125 C
     - 0.937
     - 10.9
     - 1.52
     - 0.008
   * - sf, 1.08 V, -40 C
     - 0.922
     - 8.1
     - 2.32
     - 0.019
   * - fs, 1.08 V, 125 C
     - 0.953
     - 6.6
     - 1.65
     - 0.019

A pad differential therefore reaches the pads at 92 to 95% of what the tester forces, and the latch
nodes at 1.5 to 2.3 times the pad differential, so a trip point read by the tester at the pads is
the latch-node offset divided by the product of the two. The pads settle well inside the half
period, and the trip does not depend on the direction of the ramp.

The nominal offset at the latch nodes, after a decision of each sign and their mean, from the offset
testbench of the same run (no mismatch), with the mean and sigma of the 30 fixed-seed samples at tt:

.. list-table::
   :header-rows: 1

   * - Corner
     - After a 0 (mV)
     - After a 1 (mV)
     - Mean (mV)
   * - tt, 1.20 V, 27 C
     - 1.402
     - 1.563
     - 1.483
   * - ss, 1.08 V, -40 C
     - 2.110
     - 2.442
     - 2.276
   * - ff, 1.32 V, 125 C
     - 1.210
     - 1.160
     - 1.185
   * - sf, 1.08 V, -40 C
     - 1.380
     - 1.334
     - 1.357
   * - fs, 1.08 V, 125 C
     - 0.564
     - 1.150
     - 0.857
   * - tt, 30 samples
     - 
     - 
     - mean 2.32, sigma 3.97

The spread below predates the reset output gates and has not been run again (doc/trip_spread.md).

The trip point spreads with the latch offset, the clamp pair's mismatch and the test gates' own
mismatch. Over 30 fixed-seed mismatch samples of the extracted core at the two cold corners,
where the test gates are weakest (`make trip-spread`, doc/trip_spread.md):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Greatest (mV)
   * - ss, 1.08 V, -40 C
     - -6.17
     - 4.71
     - -19.67
     - 1.64
   * - sf, 1.08 V, -40 C
     - -4.74
     - 4.21
     - -15.66
     - 2.96

The figures are the pad differential TPA - TPB at which Q turns, from the offset testbench as it
was before the pads were defined as above (1 kOhm pads in the test-mode testbench). The gain from
the pads to the latch nodes under the tester's forcing is given above.

Supply current
--------------

The column draws 181.8 uA from VDD at tt, 1.2 V, 27 C, in the power testbench of the
clean-clone sign-off run of adafc67: eight alternating writes and reads at 100 MHz after two settling cycles, with the
shared blocks and the other fifteen columns' loads on the shared nets. This misses the
specification's 140 uA. The sequencer takes about 120 uA of it: its output buffers drive the
precharge, sense, reset, write and wordline-enable gates of all sixteen columns, and each kit
delay cell of its tap chain draws about 4 uA at 100 MHz. The clamp generator draws about 28 uA,
11 uA of it in the replica of the read path. The attempts so far and the split of the
current are recorded in doc/attempts.md. The figure covers this column with the shared sequencer,
decoder and clamp generator. The other fifteen columns sit on a supply of their own in the
testbench, so in a macro each adds its own core's current, about 14 uA at the split of
doc/attempts.md.

Area
----

The column core is drawn (scripts/draw_core.py, `make layout`): 5.80 um by 128.5 um, 745.2 um2,
at the bitcell's pitch so that sixteen cores abut into the macro's array, 11 923 um2 for sixteen.
Its bounding box, which takes in shapes that overhang the pitch by up to 0.24 um, is 757.8 um2
(figure column_core.area_um2 of `signoff run signoff/column_core.toml` in the same run). The sense amplifier grew
by 7.0 um for the row that holds the isolation devices' NAND gate. The blocks that the
sixteen columns share are not drawn. Their device area from the schematics
(`python3 scripts/area_report.py`) and the sequencer's cell area from its OpenROAD flow
(`make flow`) are:

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - column_core, each of sixteen
     - 745.2 um2 at its pitch, 757.8 um2 bounding box
     - layout
   * - row_decoder
     - 32.7 um2 of gates
     - schematic
   * - clamp_bias
     - 421.3 um2 of gates, 130.0 um2 of rhigh bodies, 10 125 um2 of MIM plates
     - schematic
   * - sequencer
     - 963.4 um2 of standard cells (64 cells after the flow, 50 from synthesis)
     - routed flow

The clamp generator's five 45 um by 45 um MIM capacitors hold VCLAMP against the step that the
sixteen columns' clamps take at every read, and they dominate the shared area. A MIM capacitor
sits in the top metals and can lie over the sequencer and decoder, so its plate area is not added
to theirs. The sequencer's flow die is 120 um square because the platform's power grid sets its
core width, not the cells.

Plots
-----

.. figure:: latch_differential.png

   Latch-node differential after the clock edge for a read of 0 and a read of 1 from the
   farthest row, extracted core, ss, 1.08 V, -40 C. The sense margin is taken where SAE crosses
   half of VDD.

.. figure:: read_butterfly.png

   Read butterfly of the bitcell with both bitlines at V_BL and at the level that the restore
   leaves at wordline rise, at fs, 1.08 V, 125 C, the corner with the least margin.

.. figure:: model_ber.png

   Bit-error probability against the time from the wordline to sense enable, from the read
   model with its parameters from the model bench's block simulations of the extracted core at
   each corner (doc/model_ber.md). The latch noise term is an estimate from .noise. The dotted
   lines mark the column's own sense time at each corner.

.. figure:: column_core.png

   The drawn column core on its side, 5.80 um by 128.5 um: the sixteen bitcells on the left, then the write
   driver, the sense amplifier and the precharge.

Open items
----------

These stand in signoff/pending, the project's open-items list, with their figures:

* Supply current: 181.8 uA at tt against the specification's 140 uA (Supply current above).
* Isolation drop: at -40 C the read side's isolation device drops 124.3 mV at fs, 1.08 V and
  87.5 mV at ss, 1.08 V at SAE against the 50 mV of its row, because the restore takes charge
  from both latch nodes before the wordline opens (doc/design_notes.md). The column still reads
  correctly there, and the other eight points of the row are met.
* Routed sequencer: the clock tree step resizes clock_buffer and reconnects the reset window's
  gate, which the flow script counts as 2 violations. Setup and hold slack are met at both
  Liberty corners.
* Density: the kit's density rules fail on the core alone, which holds no fill. Fill belongs to
  the macro's top level, which is not drawn. The antenna rules run on the core and find no marker.
* The read access meets 4 ns at every corner but not the 3 ns stretch goal at ss, 125 C.
