* clamp_bias loop gain, opened at the replica gate

.include ../circuits/clamp_bias.sp

VDD vdd 0 {vdd}
VSS vss 0 0

* bench current
IBIAS vdd ibias 10u
RIBIAS vdd ibias 10meg
CIBIAS vdd ibias 1p

* loop opened at VGATE: closed at DC, open at AC
xdut ibias vclamp vgate vdd vss clamp_bias_core
LOPEN vclamp vgate 1G
CINJECT vgate vac 1
VAC vac 0 dc 0 ac 1

* column load: 16 columns of clamp pairs and wire
XCLAMP vdd vclamp bitline vss sg13_lv_nmos w=2u l=1u ng=1 m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBITLINE bitline vss cparasitic c=2.4p
RBITLINE bitline blsource 100
* bitlines held at the generator's own VREF
EBITLINE blsource 0 xdut.vref 0 1
XCWIRE vclamp vss cparasitic c=20f

* ngspice 45 cannot read vdb() or vp() in a .meas card, so the figures are measured here
.control
ac dec 40 1 1G
let loop_db = db(v(vclamp))
let loop_deg = 180/pi*cph(-v(vclamp))
let loop_lag = loop_deg - loop_deg[0]
meas ac dc_gain_db find loop_db at=1
meas ac ugf when loop_db=0 fall=1
meas ac lag_deg find loop_lag when loop_db=0 fall=1
let unity_gain_mhz = ugf/1e6
let phase_margin_deg = 180 + lag_deg
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
