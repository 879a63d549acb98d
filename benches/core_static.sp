* core_static: standby current of the drawn core, then one bitline reset
.include ../circuits/column_core.sp
.include ../circuits/clamp_bias.sp
.include ../circuits/other_columns.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
* the core alone on VCORE, so that clamp_bias, the other columns and the driver cells stay out of its current
VCORE vdd_core 0 {vdd}
EHALF vhalf 0 vdd 0 0.5

* bench current
IBIAS vdd ibias 10u
RIBIAS vdd ibias 10meg
CIBIAS vdd ibias 1p
XBIAS ibias vclamp vdd 0 clamp_bias
XCVCL vclamp 0 cparasitic c=10f

* standby until the clock edge at 2.2 ns, then a reset from the edge to tap b, one
* sg13g2_dlygate4sd3_1 as in the sequencer, with PRE_N low from the edge
VCLK clock 0 pwl(0 0 2.2n 0 2.3n {vdd})
XTAPB tap_b clock vdd 0 sg13g2_dlygate4sd3_1
XRESET reset tap_b clock vdd 0 sg13g2_nor2b_1
XRST rst reset vdd 0 sg13g2_buf_4
XPREB pre_src clock vdd 0 sg13g2_inv_1
XPRE pre_n pre_src vdd 0 sg13g2_buf_4
XCRST rst 0 cparasitic c=6f
XCPRE pre_n 0 cparasitic c=6f

* test pads at VDD through the pad and tester load, test gates off
VTP tp 0 {vdd}
RTPA tp tpa 1k
RTPB tp tpb 1k
CTPA tpa 0 2p
CTPB tpb 0 2p

* the core with every wordline, SAE, WRS, D and TME low, and the other fifteen columns on RST and PRE_N
XCORE 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vclamp 0 pre_n rst 0 0 0 tpa tpb out outb vdd_core 0 column_core
XREST 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vclamp rst 0 0 pre_n 0 0 tpa tpb vdd 0 other_columns

* BL at VDD and BLB at VSS, as a write leaves them, cells alternate
.ic v(xcore.bl)={vdd} v(xcore.blb)=0
.ic v(xcore.xcell0.q)=0 v(xcore.xcell0.qb)={vdd} v(xcore.xcell1.q)={vdd} v(xcore.xcell1.qb)=0
.ic v(xcore.xcell2.q)=0 v(xcore.xcell2.qb)={vdd} v(xcore.xcell3.q)={vdd} v(xcore.xcell3.qb)=0
.ic v(xcore.xcell4.q)=0 v(xcore.xcell4.qb)={vdd} v(xcore.xcell5.q)={vdd} v(xcore.xcell5.qb)=0
.ic v(xcore.xcell6.q)=0 v(xcore.xcell6.qb)={vdd} v(xcore.xcell7.q)={vdd} v(xcore.xcell7.qb)=0
.ic v(xcore.xcell8.q)=0 v(xcore.xcell8.qb)={vdd} v(xcore.xcell9.q)={vdd} v(xcore.xcell9.qb)=0
.ic v(xcore.xcell10.q)=0 v(xcore.xcell10.qb)={vdd} v(xcore.xcell11.q)={vdd} v(xcore.xcell11.qb)=0
.ic v(xcore.xcell12.q)=0 v(xcore.xcell12.qb)={vdd} v(xcore.xcell13.q)={vdd} v(xcore.xcell13.qb)=0
.ic v(xcore.xcell14.q)=0 v(xcore.xcell14.qb)={vdd} v(xcore.xcell15.q)={vdd} v(xcore.xcell15.qb)=0

.tran 2p 4n

* standby current of the core's own supply before the clock edge, in nA
.meas tran core_current avg i(vcore) from=1n to=2n
.meas tran leak_na param='-1e9 * core_current'

* bitline difference as each pull-down lets go, in mV, and the higher bitline in percent of VDD
.meas tran diff_l find par('v(xcore.bl) - v(xcore.blb)') when v(xcore.xwd.pdl)=v(vhalf) fall=1 from=2.3n to=4n
.meas tran diff_r find par('v(xcore.bl) - v(xcore.blb)') when v(xcore.xwd.pdr)=v(vhalf) fall=1 from=2.3n to=4n
.meas tran high_l find v(xcore.bl) when v(xcore.xwd.pdl)=v(vhalf) fall=1 from=2.3n to=4n
.meas tran high_r find v(xcore.blb) when v(xcore.xwd.pdr)=v(vhalf) fall=1 from=2.3n to=4n
.meas tran imbalance_mv param='1000 * max(abs(diff_l), abs(diff_r))'
.meas tran level_pct param='100 * max(high_l, high_r) / vdd'

.save v(vhalf) v(xcore.bl) v(xcore.blb) v(xcore.xwd.pdl) v(xcore.xwd.pdr) i(vcore)
.end
