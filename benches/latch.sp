* latch: time for the sense latch to resolve 20 mV at its nodes, SAE to OUT through the column's own SAE buffer
.include ../circuits/column_core.sp
.include ../circuits/clamp_bias.sp
.include ../circuits/other_columns.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
EHALF vhalf 0 vdd 0 0.5

* bench current, 10 uA with 10 MOhm and 1 pF across it
IBIAS vdd ibias 10u
RIBIAS vdd ibias 10meg
CIBIAS vdd ibias 1p
XBIAS ibias vclamp vdd 0 clamp_bias

* SAE from a sequencer-like edge through the sequencer's own driver cell, precharge off, no reset
VSAE sae_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
XBSAE sae sae_src vdd 0 sg13g2_buf_8
XBPRE pre_n vdd vdd 0 sg13g2_buf_4
XBRST rst 0 vdd 0 sg13g2_buf_4

* test pads at the clamp level, test gates off
VTP tp 0 {0.4*vdd}
RTPA tp tpa 50
RTPB tp tpb 50
CTPA tpa 0 2p
CTPB tpb 0 2p

* the core with every wordline, WRS, D and TME low, and the other fifteen columns on the strobes
XCORE 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vclamp sae pre_n rst 0 0 0 tpa tpb out outb vdd 0 column_core
XREST 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vclamp rst 0 0 pre_n sae 0 tpa tpb vdd 0 other_columns

* control wiring, as in the whole column
XCSAE sae 0 cparasitic c=6f
XCPRE pre_n 0 cparasitic c=6f
XCRST rst 0 cparasitic c=6f
XCVCL vclamp 0 cparasitic c=10f
XCOUT out 0 cparasitic c=4f
XCOUTB outb 0 cparasitic c=4f

* Latch nodes 20 mV apart, SL above, where a read leaves them before SAE; bitlines at the clamp
* level. The nodes are released at the start, 0.25 ns before SAE, so both drift alike meanwhile.
.ic v(xcore.sl)={vdd - 0.19} v(xcore.slb)={vdd - 0.21} v(xcore.bl)={0.4*vdd} v(xcore.blb)={0.4*vdd}

.options klu
.tran 10p 2n

* SAE at half VDD to OUT at half VDD, and the highest that OUTB, the losing side, rises meanwhile
* Both latch nodes first dip together as the tail turns on, so the losing output gate lifts
* for a moment when the start is as small as this.
.meas tran sae_half when v(sae)=v(vhalf) rise=1 from=0.1n to=1n
.meas tran out_half when v(out)=v(vhalf) rise=1 from=0.1n to=2n
.meas tran outb_peak max v(outb) from=0.1n to=2n
.meas tran resolve_ps param='1e12 * (out_half - sae_half)'
.meas tran loser_peak_pct param='100 * outb_peak / vdd'
.meas tran out_end find v(out) at=2n
.meas tran outb_end find v(outb) at=2n
.meas tran wrong_end param='(out_end < 0.9 * vdd) + (outb_end > 0.1 * vdd)'

.save v(sae) v(vhalf) v(out) v(outb)
.end
