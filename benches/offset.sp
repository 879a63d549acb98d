* offset: latch offset referred to the latch nodes, by a bisection on the bitline differential
.include ../circuits/clamp_bias.sp
.include ../circuits/sense_amp.sp
.include ../circuits/precharge.sp

VDD vdd 0 {vdd}

* bench current for the clamp generator
IBIAS vdd ibias 10u
RIBIAS vdd ibias 10meg
CIBIAS vdd ibias 1p
XBIAS ibias vclamp vdd 0 clamp_bias

* bitlines forced about V_BL through 1 kOhm; VDIFP and VDIFN carry the search differential
VCM cm 0 {0.4*vdd}
VDIFP cmp cm dc 0
VDIFN cmn cm dc 0
RBL cmp bl 1k
RBLB cmn blb 1k
XCBL bl 0 cparasitic c=75f
XCBLB blb 0 cparasitic c=75f

* precharge 0.2-0.8 ns, sense enable at 1.4 ns, both with 60 ps edges
VPRE pre_src 0 pwl(0 {vdd} 0.2n {vdd} 0.26n 0 0.8n 0 0.86n {vdd})
VSAE sae_src 0 pwl(0 0 1.4n 0 1.46n {vdd})
RPRE pre_src pre_n 200
RSAE sae_src sae 200
XPRE sl slb pre_n vdd precharge
XSA bl blb sl slb vclamp sae out outb vdd 0 sense_amp

* output latch inputs of the sequencer
XLOADP out 0 cparasitic c=4f
XLOADN outb 0 cparasitic c=4f

.control
let lo = -0.06
let hi = 0.06
let step = 0
while step < 14
  let mid = (lo + hi) / 2
  alter vdifp dc = $&mid / 2
  alter vdifn dc = -$&mid / 2
  tran 2p 2.4n
  meas tran vout find v(out) at=2.3n
  meas tran vsupply find v(vdd) at=2.3n
  if vout > vsupply / 2
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let mid = (lo + hi) / 2
alter vdifp dc = $&mid / 2
alter vdifn dc = -$&mid / 2
tran 2p 2.4n
meas tran vsl find v(sl) at=1.43n
meas tran vslb find v(slb) at=1.43n
let offset_mv = 1000 * (vsl - vslb)
let trip_bl_mv = 1000 * mid
print offset_mv trip_bl_mv
.endc
.end
