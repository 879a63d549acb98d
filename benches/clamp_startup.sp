* clamp_bias start-up from a supply ramp

.include ../circuits/clamp_bias.sp

* 1 us supply ramp
VSUPPLY supply 0 pwl(0 0 1u {vdd})
RSUPPLY supply vdd 1
VSS vss 0 0

* bench current, fed from the ramping supply
IBIAS vdd ibias pwl(0 0 1u 10u)
RIBIAS vdd ibias 10meg
CIBIAS vdd ibias 1p

xdut ibias vclamp vdd vss clamp_bias

* column load: 16 columns of clamp pairs and wire
XCLAMP vdd vclamp bitline vss sg13_lv_nmos w=2u l=1u ng=1 m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBITLINE bitline vss cparasitic c=2.4p
RBITLINE bitline blsource 100
* bitlines held at the generator's own VREF as it ramps
EBITLINE blsource 0 xdut.x1.vref 0 1
XCWIRE vclamp vss cparasitic c=20f

.control
save v(vclamp) v(xdut.x1.rs)
tran 2n 6u
meas tran vclamp_v find v(vclamp) at=6u
meas tran vclamp_5us find v(vclamp) at=5u
meas tran vrs_v find v(xdut.x1.rs) at=6u
let band = abs(v(vclamp) - vclamp_v)/(0.01*vclamp_v)
meas tran settle_time when band=1 cross=last
let settle_us = settle_time/1e-6
let drift_mv = 1000*(vclamp_v - vclamp_5us)
echo "settle_us = $&settle_us"
echo "drift_mv = $&drift_mv"
.endc

.end
