* write: static write margin of the bitcell, wordline ramped slowly after a reset and restore
.include ../circuits/column_core.sp
.include ../circuits/clamp_bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}

* bench current
IBIAS vdd ibias 10u
RIBIAS vdd ibias 10meg
CIBIAS vdd ibias 1p
XBIAS ibias vclamp vdd 0 clamp_bias

* strobes through the kit's buffers, 100 ps edges
* The reset runs from 0.2 ns to 1.2 ns and the write strobe rises at 2 ns. PRE_N is held low
* through the whole ramp, so the latch nodes stay at VDD and the floating bitline stays on its
* clamp. With PRE_N released, a slow ramp would drain the latch node through the clamp and the
* figure would follow the ramp rate instead of the cell.
VRST rst_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.2n {vdd} 1.3n 0)
VWRS wrs_src 0 pwl(0 0 2n 0 2.1n {vdd})
XBRST rst rst_src vdd 0 sg13g2_buf_4
XBWRS wrs wrs_src vdd 0 sg13g2_buf_4
XBPRE pre_n 0 vdd 0 sg13g2_buf_4
XBSAE sae 0 vdd 0 sg13g2_buf_4
XBTME tme 0 vdd 0 sg13g2_buf_4
XBD0 d_zero 0 vdd 0 sg13g2_buf_4
XBD1 d_one vdd vdd 0 sg13g2_buf_4

* unselected wordlines held low
XBWLOFF wl_off 0 vdd 0 sg13g2_buf_4

* selected wordline ramp, VDD per 100 ns from 3 ns
* The ramp runs on to 1.25 VDD, so a cell that needs more than VDD still flips and reads a
* negative margin instead of no figure.
VWL wl_src 0 pwl(0 0 3n 0 128n {1.25*vdd})
RWL wl_src wl15 1k

* test pads at VSS, the side that leaks off the floating bitline
VTP tp_src 0 0
RTPA tp_src tpa 1k
CTPA tpa 0 2p
RTPB tp_src tpb 1k
CTPB tpb 0 2p

* two columns on the same wordlines and strobes, one for each direction
XWRITE0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl15
+ vclamp sae pre_n rst wrs d_zero tme tpa tpb out0 outb0 vdd 0 column_core
XWRITE1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl15
+ vclamp sae pre_n rst wrs d_one tme tpa tpb out1 outb1 vdd 0 column_core
XCOUT0 out0 0 cparasitic c=4f
XCOUTB0 outb0 0 cparasitic c=4f
XCOUT1 out1 0 cparasitic c=4f
XCOUTB1 outb1 0 cparasitic c=4f

* write 0: row 15 holds 1, every other row 0
.ic v(xwrite0.xcell15.q)={vdd} v(xwrite0.xcell15.qb)=0
+ v(xwrite0.xcell0.q)=0 v(xwrite0.xcell0.qb)={vdd} v(xwrite0.xcell1.q)=0 v(xwrite0.xcell1.qb)={vdd}
+ v(xwrite0.xcell2.q)=0 v(xwrite0.xcell2.qb)={vdd} v(xwrite0.xcell3.q)=0 v(xwrite0.xcell3.qb)={vdd}
+ v(xwrite0.xcell4.q)=0 v(xwrite0.xcell4.qb)={vdd} v(xwrite0.xcell5.q)=0 v(xwrite0.xcell5.qb)={vdd}
+ v(xwrite0.xcell6.q)=0 v(xwrite0.xcell6.qb)={vdd} v(xwrite0.xcell7.q)=0 v(xwrite0.xcell7.qb)={vdd}
+ v(xwrite0.xcell8.q)=0 v(xwrite0.xcell8.qb)={vdd} v(xwrite0.xcell9.q)=0 v(xwrite0.xcell9.qb)={vdd}
+ v(xwrite0.xcell10.q)=0 v(xwrite0.xcell10.qb)={vdd} v(xwrite0.xcell11.q)=0 v(xwrite0.xcell11.qb)={vdd}
+ v(xwrite0.xcell12.q)=0 v(xwrite0.xcell12.qb)={vdd} v(xwrite0.xcell13.q)=0 v(xwrite0.xcell13.qb)={vdd}
+ v(xwrite0.xcell14.q)=0 v(xwrite0.xcell14.qb)={vdd}

* write 1: row 15 holds 0, every other row 1
.ic v(xwrite1.xcell15.q)=0 v(xwrite1.xcell15.qb)={vdd}
+ v(xwrite1.xcell0.q)={vdd} v(xwrite1.xcell0.qb)=0 v(xwrite1.xcell1.q)={vdd} v(xwrite1.xcell1.qb)=0
+ v(xwrite1.xcell2.q)={vdd} v(xwrite1.xcell2.qb)=0 v(xwrite1.xcell3.q)={vdd} v(xwrite1.xcell3.qb)=0
+ v(xwrite1.xcell4.q)={vdd} v(xwrite1.xcell4.qb)=0 v(xwrite1.xcell5.q)={vdd} v(xwrite1.xcell5.qb)=0
+ v(xwrite1.xcell6.q)={vdd} v(xwrite1.xcell6.qb)=0 v(xwrite1.xcell7.q)={vdd} v(xwrite1.xcell7.qb)=0
+ v(xwrite1.xcell8.q)={vdd} v(xwrite1.xcell8.qb)=0 v(xwrite1.xcell9.q)={vdd} v(xwrite1.xcell9.qb)=0
+ v(xwrite1.xcell10.q)={vdd} v(xwrite1.xcell10.qb)=0 v(xwrite1.xcell11.q)={vdd} v(xwrite1.xcell11.qb)=0
+ v(xwrite1.xcell12.q)={vdd} v(xwrite1.xcell12.qb)=0 v(xwrite1.xcell13.q)={vdd} v(xwrite1.xcell13.qb)=0
+ v(xwrite1.xcell14.q)={vdd} v(xwrite1.xcell14.qb)=0

.save v(wl15) v(xwrite0.xcell15.q) v(xwrite0.xcell15.qb) v(xwrite1.xcell15.q) v(xwrite1.xcell15.qb)
+ v(xwrite0.bl) v(xwrite0.blb) v(xwrite1.bl) v(xwrite1.blb)
.tran 20p 130n 0 0.2n

* flip on the ramp only
* A cell that lost or changed its value before the ramp has no crossing here, so its measure fails.
.meas tran wl_flip_0 find v(wl15) when v(xwrite0.xcell15.q)=v(xwrite0.xcell15.qb) from=3n to=128n
.meas tran wl_flip_1 find v(wl15) when v(xwrite1.xcell15.q)=v(xwrite1.xcell15.qb) from=3n to=128n
.meas tran driven_0 find v(xwrite0.bl) when v(xwrite0.xcell15.q)=v(xwrite0.xcell15.qb) from=3n to=128n
.meas tran floating_0 find v(xwrite0.blb) when v(xwrite0.xcell15.q)=v(xwrite0.xcell15.qb) from=3n to=128n
.meas tran driven_1 find v(xwrite1.blb) when v(xwrite1.xcell15.q)=v(xwrite1.xcell15.qb) from=3n to=128n
.meas tran floating_1 find v(xwrite1.bl) when v(xwrite1.xcell15.q)=v(xwrite1.xcell15.qb) from=3n to=128n

* figures
.meas tran write0_margin_mv param='1000*(vdd - wl_flip_0)'
.meas tran write1_margin_mv param='1000*(vdd - wl_flip_1)'
.meas tran write_margin_mv param='min(write0_margin_mv, write1_margin_mv)'
.meas tran driven_bl_0_mv param='1000*driven_0'
.meas tran floating_bl_0_mv param='1000*floating_0'
.meas tran driven_bl_1_mv param='1000*driven_1'
.meas tran floating_bl_1_mv param='1000*floating_1'
.end
