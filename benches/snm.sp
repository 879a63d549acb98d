* snm: read static noise margin of the bitcell at the clamp level and at the restore level
.include ../circuits/column_core.sp
.include ../circuits/row_decoder.sp
.include ../circuits/clamp_bias.sp
.include ../circuits/other_columns.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
EHALF vhalf 0 vdd 0 0.5

* bench current
IBIAS vdd ibias 10u
RIBIAS vdd ibias 10meg
CIBIAS vdd ibias 1p
XBIAS ibias vclamp vdd 0 clamp_bias
XCVCL vclamp 0 cparasitic c=10f

* access phases from the sequencer's own taps and gates
* The reset runs from the clock edge to tap b and row 15 opens after tap c, so the restore lasts
* one sg13g2_dlygate4sd3_1 and the decoder at every corner. The access starts at 0.2 ns.
VCLK clock 0 pwl(0 0 0.2n 0 0.3n {vdd})
XTAPB tap_b clock vdd 0 sg13g2_dlygate4sd3_1
XTAPC tap_c tap_b vdd 0 sg13g2_dlygate4sd3_1
XRESET reset tap_b clock vdd 0 sg13g2_nor2b_1
XRST rst reset vdd 0 sg13g2_buf_4
XWORDN word_n 0 tap_c vdd 0 sg13g2_nand2b_1
XWORDEN word_en 0 word_n vdd 0 sg13g2_nor2_1
XWLE wle word_en vdd 0 sg13g2_buf_4
XCRST rst 0 cparasitic c=6f
XCWLE wle 0 cparasitic c=6f
XDEC vdd vdd vdd vdd wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* latch nodes held at VDD, sense and test mode off
* PRE_N stays low after the wordline rises, so the clamps stay saturated while BL settles.
VPRE pre_n 0 0
VSAE sae 0 0
VTME tme 0 0
VWRS wrs 0 0
VDATA data 0 0
VTP tp_src 0 {vdd}
RTPA tp_src tpa 50
CTPA tpa 0 2p
RTPB tp_src tpb 50
CTPB tpb 0 2p

XCORE wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vclamp sae pre_n rst wrs data tme tpa tpb out outb vdd 0 column_core
XREST wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vclamp rst wrs data pre_n sae tme tpa tpb vdd 0 other_columns
XCOUT out 0 cparasitic c=4f
XCOUTB outb 0 cparasitic c=4f

* row 15 stores 0 on its BL side, every other row 1
.ic v(xcore.xcell15.q)=0 v(xcore.xcell15.qb)={vdd}
+ v(xcore.xcell0.q)={vdd} v(xcore.xcell0.qb)=0 v(xcore.xcell1.q)={vdd} v(xcore.xcell1.qb)=0
+ v(xcore.xcell2.q)={vdd} v(xcore.xcell2.qb)=0 v(xcore.xcell3.q)={vdd} v(xcore.xcell3.qb)=0
+ v(xcore.xcell4.q)={vdd} v(xcore.xcell4.qb)=0 v(xcore.xcell5.q)={vdd} v(xcore.xcell5.qb)=0
+ v(xcore.xcell6.q)={vdd} v(xcore.xcell6.qb)=0 v(xcore.xcell7.q)={vdd} v(xcore.xcell7.qb)=0
+ v(xcore.xcell8.q)={vdd} v(xcore.xcell8.qb)=0 v(xcore.xcell9.q)={vdd} v(xcore.xcell9.qb)=0
+ v(xcore.xcell10.q)={vdd} v(xcore.xcell10.qb)=0 v(xcore.xcell11.q)={vdd} v(xcore.xcell11.qb)=0
+ v(xcore.xcell12.q)={vdd} v(xcore.xcell12.qb)=0 v(xcore.xcell13.q)={vdd} v(xcore.xcell13.qb)=0
+ v(xcore.xcell14.q)={vdd} v(xcore.xcell14.qb)=0

* I_cell: a copy of row 15 with both bitlines at the level of BL
ECBL cbl 0 xcore.bl 0 1
ECBLB cblb 0 xcore.bl 0 1
XREAD cbl cblb wl15 vdd 0 bitcell
.ic v(xread.q)=0 v(xread.qb)={vdd}

* butterfly cells, bitlines held at the level under test
* EFORCEQ overrides the left inverter of XFORCEQ and sets Q = QB + shift, so QB traces the right
* half-cell. EFORCEQB does the same for the left half-cell in XFORCEQB. Both curves are then
* sampled on the same diagonal, and the side of the largest square in a lobe is the largest
* difference of their Q values there.
VWORD word 0 {vdd}
VHBL hbl 0 dc 0
VHBLB hblb 0 dc 0
XFORCEQ hbl hblb word vdd 0 bitcell
XFORCEQB hbl hblb word vdd 0 bitcell
VSHIFT shift 0 dc 0
EFORCEQ xforceq.q shift xforceq.qb 0 1
EFORCEQB xforceqb.qb shift_n xforceqb.q 0 1
ESHIFTN shift_n 0 shift 0 -1

.control
let vsupply = @vdd[dc]
set vsupply = "$&vsupply"
let shift_low = 0.0005 - vsupply
set shift_low = "$&shift_low"
save v(xcore.bl) v(xcore.blb) v(wl15) v(xcore.xwd.pdl) v(vhalf) v(xcore.xcell15.q) v(xcore.xcell15.qb) i(ecbl) v(xforceq.q) v(xforceqb.q)

* reset, restore, then the read until BL settles at the cell current
tran 5p 6n
let t_reset = -1
let t_row = -1
let v_restore = -1
let v_restore_b = -1
let v_bl = -1
let v_bl_early = -1
let i_cell = 1
let read_q = -1
let read_qb = -1
meas tran t_reset when v(xcore.xwd.pdl)=v(vhalf) fall=1
meas tran t_row when v(wl15)=v(vhalf) rise=1
meas tran v_restore find v(xcore.bl) when v(wl15)=v(vhalf) rise=1
meas tran v_restore_b find v(xcore.blb) when v(wl15)=v(vhalf) rise=1
meas tran v_bl avg v(xcore.bl) from=5.5n to=6n
meas tran v_bl_early avg v(xcore.bl) from=5n to=5.5n
meas tran i_cell avg i(ecbl) from=5.5n to=6n
meas tran read_q find v(xcore.xcell15.q) at=6n
meas tran read_qb find v(xcore.xcell15.qb) at=6n
set levels_ok = 0
if t_reset > 0 & t_row > t_reset & v_restore > 0 & v_restore_b > 0 & v_bl > 0 & i_cell < 0 & abs(v_bl - v_bl_early) < 0.002 & read_qb - read_q > $vsupply / 2
  set levels_ok = 1
end
let v_bl_mv = 1000 * v_bl
let v_restore_mv = 1000 * v_restore
let i_cell_ua = -1e6 * i_cell
let t_restore_ns = 1e9 * (t_row - t_reset)
set v_bl = "$&v_bl"
set v_restore = "$&v_restore"
set v_restore_b = "$&v_restore_b"
set v_bl_mv = "$&v_bl_mv"
set v_restore_mv = "$&v_restore_mv"
set i_cell_ua = "$&i_cell_ua"
set t_restore_ns = "$&t_restore_ns"

* butterfly at the restore level
* A lobe is closed by two crossings of the curves. The first lobe lies between the first two
* crossings and the last between the last two. Crossings in between come from the flat middle
* of a disturbed butterfly and bound no stable state.
alter vhbl dc = $v_restore
alter vhblb dc = $v_restore_b
dc vshift $shift_low $vsupply 2m
let gap = v(xforceq.q) - v(xforceqb.q)
let points = length(gap)
let k = 1
let crossings = 0
let lobe = 0
let lobe_closed = 0
let lobe_first = 0
while k < points
  if gap[k - 1] * gap[k] < 0
    let crossings = crossings + 1
    if crossings = 2
      let lobe_first = lobe
    end
    let lobe_closed = lobe
    let lobe = 0
  else
    if crossings > 0 & abs(gap[k]) > lobe
      let lobe = abs(gap[k])
    end
  end
  let k = k + 1
end
let snm_restore_mv = 0
if crossings > 2
  let snm_restore_mv = 1000 * min(lobe_first, lobe_closed)
end
set restore_crossings = "$&crossings"
set snm_restore_mv = "$&snm_restore_mv"

* butterfly at V_BL
alter vhbl dc = $v_bl
alter vhblb dc = $v_bl
dc vshift $shift_low $vsupply 2m
let gap = v(xforceq.q) - v(xforceqb.q)
let points = length(gap)
let k = 1
let crossings = 0
let lobe = 0
let lobe_closed = 0
let lobe_first = 0
while k < points
  if gap[k - 1] * gap[k] < 0
    let crossings = crossings + 1
    if crossings = 2
      let lobe_first = lobe
    end
    let lobe_closed = lobe
    let lobe = 0
  else
    if crossings > 0 & abs(gap[k]) > lobe
      let lobe = abs(gap[k])
    end
  end
  let k = k + 1
end
let snm_vbl_mv = 0
if crossings > 2
  let snm_vbl_mv = 1000 * min(lobe_first, lobe_closed)
end
set vbl_crossings = "$&crossings"
set snm_vbl_mv = "$&snm_vbl_mv"

* figures, printed only when every measure above ran
* A butterfly with one crossing holds a single state, so its SNM is 0.
if $levels_ok = 1 & $restore_crossings > 0 & $vbl_crossings > 0
  let read_snm_mv = min($snm_vbl_mv, $snm_restore_mv)
  set read_snm_mv = "$&read_snm_mv"
  echo "v_bl_mv = $v_bl_mv"
  echo "v_restore_mv = $v_restore_mv"
  echo "snm_vbl_mv = $snm_vbl_mv"
  echo "snm_restore_mv = $snm_restore_mv"
  echo "i_cell_ua = $i_cell_ua"
  echo "t_restore_ns = $t_restore_ns"
  echo "read_snm_mv = $read_snm_mv"
else
  echo "snm: a level measure failed, BL did not settle, row 15 lost its value or a butterfly has no crossing"
end
.endc
.end
