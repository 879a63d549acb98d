* offset: latch offset at the latch nodes, by a bisection on the test-pad differential through the column core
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

* test pads at 0.4 VDD through 1 kOhm and 2 pF, VDIFP and VDIFN carry the search differential
VCM cm 0 {0.4*vdd}
VDIFP cmp cm dc 0
VDIFN cmn cm dc 0
RTPA cmp tpa 1k
RTPB cmn tpb 1k
CTPA tpa 0 2p
CTPB tpb 0 2p

* strobes of one test-mode access, through the sequencer's own driver cells
* Each phase lasts one delay cell at tt. RST is high from 0.1 to 0.5 ns with PRE_N low, the test
* gates open at 0.5 ns, PRE_N releases the latch nodes at 0.9 ns and SAE rises at 1.7 ns.
VRST rst_src 0 pwl(0 0 0.05n 0 0.15n {vdd} 0.45n {vdd} 0.55n 0)
VPRE pre_src 0 pwl(0 {vdd} 0.05n {vdd} 0.15n 0 0.85n 0 0.95n {vdd})
VTME tme_src 0 pwl(0 0 0.45n 0 0.55n {vdd})
VSAE sae_src 0 pwl(0 0 1.65n 0 1.75n {vdd})
XBRST rst rst_src vdd 0 sg13g2_buf_2
XBPRE pre_n pre_src vdd 0 sg13g2_buf_4
XBTME tme tme_src vdd 0 sg13g2_buf_4
XBSAE sae sae_src vdd 0 sg13g2_buf_4

* the core, no wordline, write strobe and data low
XCORE 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vclamp sae pre_n rst 0 0 tme tpa tpb out outb vdd 0 column_core

* the other fifteen columns on the shared strobes and VCLAMP
XREST 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vclamp rst 0 0 pre_n sae tme tpa tpb vdd 0 other_columns

* control wiring and the sequencer's output latch, as in the whole column
XCSAE sae 0 cparasitic c=6f
XCPRE pre_n 0 cparasitic c=6f
XCRST rst 0 cparasitic c=6f
XCTME tme 0 cparasitic c=6f
XCVCL vclamp 0 cparasitic c=10f
XCOUT out 0 cparasitic c=4f
XCOUTB outb 0 cparasitic c=4f

* stored words
.ic v(xcore.xcell0.q)=0 v(xcore.xcell1.q)=0 v(xcore.xcell2.q)=0 v(xcore.xcell3.q)=0
.ic v(xcore.xcell4.q)=0 v(xcore.xcell5.q)=0 v(xcore.xcell6.q)=0 v(xcore.xcell7.q)=0
.ic v(xcore.xcell8.q)=0 v(xcore.xcell9.q)=0 v(xcore.xcell10.q)=0 v(xcore.xcell11.q)=0
.ic v(xcore.xcell12.q)=0 v(xcore.xcell13.q)=0 v(xcore.xcell14.q)=0 v(xcore.xcell15.q)=0

* KLU takes about a sixth off each sample's time against Sparse
.options klu

.control
save v(out) v(outb) v(sae) v(vhalf) v(xcore.sl) v(xcore.slb)

* bisection on the pad differential, OUT high means the trip lies below
let lo = -0.06
let hi = 0.06
let ones = 0
let zeros = 0
let step = 0
while step < 14
  let mid = (lo + hi) / 2
  alter vdifp dc = $&mid / 2
  alter vdifn dc = -$&mid / 2
  tran 50p 2.6n
  meas tran vout find v(out) at=2.55n
  meas tran voutb find v(outb) at=2.55n
  if vout > voutb
    let hi = mid
    let ones = ones + 1
  else
    let lo = mid
    let zeros = zeros + 1
  end
  destroy all
  let step = step + 1
end

* A search that never turned ended at its bound, so the sample gets no figure.
if ones = 0 or zeros = 0
  echo "Error: offset search ended at its bound, the trip lies beyond 60 mV at the pads"
else
  let mid = (lo + hi) / 2
  alter vdifp dc = $&mid / 2
  alter vdifn dc = -$&mid / 2
  tran 50p 2.6n
  meas tran vsl find v(xcore.sl) when v(sae)=v(vhalf) rise=1 from=1.5n to=2.2n
  meas tran vslb find v(xcore.slb) when v(sae)=v(vhalf) rise=1 from=1.5n to=2.2n
  let offset_mv = 1000 * (vsl - vslb)
  let trip_pad_mv = 1000 * mid
  print offset_mv trip_pad_mv
end
rusage
.endc
.end
