* datasensecolumn: one read column of the 16-word by 16-bit macro, with the shared decoder, clamp bias and sequencer
.include column_core.sp
.include row_decoder.sp
.include clamp_bias.sp
.include ../build/sequencer/sequencer.sp

* WL0..WL15, VCLAMP, PRE_N, SAE, RST, WRS and TME also leave the column for the macro's other columns,
* and D_R stands for the data register of each of them.
.subckt datasensecolumn CLK A0 A1 A2 A3 WE D TM TPA TPB IBIAS Q RDY VDD VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VCLAMP PRE_N SAE RST WRS D_R TME

XSEQ CLK A0 A1 A2 A3 WE D TM OUT OUTB AR0 AR1 AR2 AR3 WLE PRE_N SAE RST WRS D_R TME Q RDY VDD VSS sequencer
XDEC AR0 AR1 AR2 AR3 WLE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder
XCORE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VCLAMP SAE PRE_N RST WRS D_R TME TPA TPB OUT OUTB VDD VSS column_core
XBIAS IBIAS VCLAMP VDD VSS clamp_bias

* control wiring from the sequencer to the column, about 40 um each
XCWLE WLE VSS cparasitic c=6f
XCSAE SAE VSS cparasitic c=6f
XCPRE PRE_N VSS cparasitic c=6f
XCRST RST VSS cparasitic c=6f
XCWRS WRS VSS cparasitic c=6f
XCDR D_R VSS cparasitic c=2f
XCTME TME VSS cparasitic c=6f
XCOUT OUT VSS cparasitic c=4f
XCOUTB OUTB VSS cparasitic c=4f
XCVCL VCLAMP VSS cparasitic c=10f
.ends datasensecolumn
