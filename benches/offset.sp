* offset: latch offset at the latch nodes after a decision of each sign, by bisections on the test-pad differential through the column core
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

* test pads at 0.4 VDD, VDIFP and VDIFN carry the conditioning and then the search differential
* The tester forces each pad through 50 Ohm with 2 pF of pad and probe, as in every testbench
* that drives the pads, so the pads settle within 1 ns of the step.
VCM cm 0 {0.4*vdd}
VDIFP cmp cm pwl(0 0)
VDIFN cmn cm pwl(0 0)
RTPA cmp tpa 50
RTPB cmn tpb 50
CTPA tpa 0 2p
CTPB tpb 0 2p

* strobes of two test-mode accesses 3 ns apart, through the sequencer's own driver cells
* Each phase lasts one delay cell at tt. RST is high from 0.1 to 0.5 ns with PRE_N low, the test
* gates open at 0.5 ns, PRE_N releases the latch nodes at 0.9 ns and SAE rises at 1.7 ns. The
* first access closes TME and SAE at 2.7 ns, when the pads step to the search differential.
VRST rst_src 0 pwl(0 0 0.05n 0 0.15n {vdd} 0.45n {vdd} 0.55n 0 3.05n 0 3.15n {vdd} 3.45n {vdd} 3.55n 0)
VPRE pre_src 0 pwl(0 {vdd} 0.05n {vdd} 0.15n 0 0.85n 0 0.95n {vdd} 3.05n {vdd} 3.15n 0 3.85n 0 3.95n {vdd})
VTME tme_src 0 pwl(0 0 0.45n 0 0.55n {vdd} 2.65n {vdd} 2.75n 0 3.45n 0 3.55n {vdd})
VSAE sae_src 0 pwl(0 0 1.65n 0 1.75n {vdd} 2.65n {vdd} 2.75n 0 4.65n 0 4.75n {vdd})
XBRST rst rst_src vdd 0 sg13g2_buf_4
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

* KLU takes about a sixth off each sample's time against Sparse. At reltol=1e-3 a search takes
* about 60% of its time at 1e-4, and the offset at tt moved by 0.06 mV.
.options klu reltol=1e-3

.control
save v(out) v(outb) v(sae) v(vhalf) v(xcore.sl) v(xcore.slb)

* A bisection on the pad differential after each decision, OUT high meaning the trip lies below.
* Each run fires first on 60 mV of fixed sign at the pads, so the firing under test follows a
* known decision. Every run reads the latch nodes at SAE, and the offset is the mean of the two
* runs that bracket the trip at the end. The search after a 0 spans 30 mV either side in nine
* steps, and the search after a 1 spans 8 mV either side of the first trip in seven, so both
* end on a bracket of about 0.12 mV at the pads.
* A count only grows on a line whose measures all exist, because a failed measure leaves no
* vector and voids the whole line. A figure is printed only when every count is complete.
let runs = 0
let conditioned = 0
let measured = 0
let searches = 0
let side = 0
while side < 2
  let condition = 0.12 * side - 0.06
  if side = 0
    let lo = -0.03
    let hi = 0.03
    let steps = 9
  else
    let lo = trip_after0 / 1000 - 0.008
    let hi = trip_after0 / 1000 + 0.008
    let steps = 7
  end
  let dv_lo = 0
  let dv_hi = 0
  let ones = 0
  let zeros = 0
  let step = 0
  while step < steps
    let mid = (lo + hi) / 2
    let level = condition / 2
    let search = mid / 2
    alter @vdifp[pwl] = [ 0 $&level 2.7e-9 $&level 2.8e-9 $&search ]
    let level = -level
    let search = -search
    alter @vdifn[pwl] = [ 0 $&level 2.7e-9 $&level 2.8e-9 $&search ]
    tran 50p 5.6n
    let runs = runs + 1
    meas tran vcout find v(out) at=2.55n
    meas tran vcoutb find v(outb) at=2.55n
    let conditioned = conditioned + ((vcout gt vcoutb) eq side)
    meas tran vout find v(out) at=5.55n
    meas tran voutb find v(outb) at=5.55n
    meas tran vsl find v(xcore.sl) when v(sae)=v(vhalf) rise=1 from=4.5n to=5.2n
    meas tran vslb find v(xcore.slb) when v(sae)=v(vhalf) rise=1 from=4.5n to=5.2n
    let measured = measured + 1 + 0 * (vout - voutb + vsl - vslb)
    if vout > voutb
      let hi = mid
      let dv_hi = vsl - vslb
      let ones = ones + 1
    else
      let lo = mid
      let dv_lo = vsl - vslb
      let zeros = zeros + 1
    end
    destroy all
    let step = step + 1
  end

  * A search that never turned ended at its bound, so the sample gets no figure.
  if ones = 0 or zeros = 0
    echo "Error: offset search after a decision of $&side ended at its bound, the trip lies outside its span at the pads"
  else
    let searches = searches + 1
  end
  if side = 0
    let offset_after0 = 500 * (dv_lo + dv_hi)
    let trip_after0 = 500 * (lo + hi)
  else
    let offset_after1 = 500 * (dv_lo + dv_hi)
    let trip_after1 = 500 * (lo + hi)
  end
  let side = side + 1
end

if conditioned < runs
  echo "Error: a conditioning firing at 60 mV decided against its sign"
end
if measured < runs
  echo "Error: a firing left OUT, OUTB or the latch nodes at SAE unmeasured"
end
if searches = 2 and conditioned = runs and measured = runs
  let offset_after0_mv = offset_after0
  let offset_after1_mv = offset_after1
  let offset_mv = (offset_after0 + offset_after1) / 2
  let offset_history_mv = abs(offset_after0 - offset_after1)
  let trip_pad_mv = (trip_after0 + trip_after1) / 2
  print offset_after0_mv offset_after1_mv offset_mv offset_history_mv trip_pad_mv
end
rusage
.endc
.end
