# Design failures and their fixes

Each entry is a failure that a simulation showed while the column was brought up, with its cause and the change that fixed it. The runs were scratch runs of the whole column at tt, 1.2 V, 27 C unless the entry says otherwise, and the fix was checked by running the same case again.

## Bitline imbalance when the precharge started after the reset

The first sequencer pulled PRE_N low only after the reset pulse. The latch node that the previous read had left at VSS then came up late, its clamp lifted its bitline late, and the two bitlines were 56 mV apart when the wordline rose. That is half of the sense margin, against the read.

PRE_N is now low from the clock edge through the reset and the restore, so both latch nodes are at VDD before the pull-downs release the bitlines. The imbalance at wordline rise fell to 2 mV.

## Reset pulse swallowed by the driver chain

With the reset window from the clock to one sg13g2_dlygate4sd2_1 (about 0.2 ns), PDL and PDR never rose. The window's gate and the sg13g2_buf_8 that drives the two pull-downs of sixteen columns have rise times of the same order as the window, so the pulse died on the way. The reads still passed at tt because the margin was large, but a read after a read of the opposite value was unbalanced.

The first tap is now one sg13g2_dlygate4sd3_1, and PDL and PDR reach VDD for about 0.3 ns. The same change gives the mode registers a full delay cell before any window that reads them opens, so TME can no longer glitch when TM changes.

## Output latch closed before the decision reached it

Q stayed at its power-up value through every read, although the sense amplifier resolved correctly. The output latch opens only while SAE is high and one of OUT and OUTB has risen. The SAE pulse was one delay cell long, and the weak output inverters (PMOS 0.3 um) took most of it to lift OUT, so the latch gate opened after SAE had already fallen.

The SAE pulse is now two delay cells, the output inverters have a 1 um PMOS, and the SAEB inverter that drives the latch header was doubled. Q now follows OUT about 0.3 ns after SAE at tt.

## Access time spent before the reset

The first tap chain started the reset one delay cell after the clock, so that the mode registers had settled, and the reset began 0.8 ns after the clock edge at tt. The reset and the restore read no mode bit, so both windows now open at the clock itself, and only the windows that read a registered bit wait for the first tap. This took about 0.4 ns out of the access at tt.

## Test-mode trip point that followed the last decision

At ss the testmode testbench found the rising ramp of the pad differential tripping at +10 mV and the falling one at -6 mV. Near the trip point a firing starts from a few millivolts on the latch nodes, and the latch took about 0.6 ns to resolve, longer than the SAE pulse of a read. The output latch opens only on a resolved decision, so Q kept the previous decision and the trip point moved with the ramp's direction.

In test mode SAE is now held from tap_d until the clock falls, and RDY rises with the falling clock. The same run at ss gives -2 mV rising and +2 mV falling, within one 4 mV step of the staircase.

## Precharge cut for supply current

To lower the supply current the precharge devices were cut from 1.5 um to 1 um and the equalizer from 0.6 um to 0.4 um in all sixteen columns. At ss the latch-node differential fell to 118 mV, with reads of 1 about 70 mV worse than reads of 0. The node that the previous access left at VSS again came up late, as in the first entry above. The precharge is back at 1.5 um and 0.6 um.
