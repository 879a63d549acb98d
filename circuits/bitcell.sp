* 6T bitcell, logic rules
.subckt bitcell BL BLB WL VDD VSS

* pull-down 0.7u: gain of the half-cells in the read butterfly
* Wider, its gate load on Q and QB would slow the write at ff past the wordline pulse.
XMDL Q QB VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMDR QB Q VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* pull-up 0.15u x 0.27u: holds the 1 node against its access with the bitline at V_BL,
* and is just long enough that the access still flips it within the ff wordline pulse
XMUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.27u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.27u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* access 0.15u x 0.7u: the cell current sets the clamp's VGS, so V_BL falls as the cell
* gets stronger. The long channel keeps I_cell near 15 uA at ss and V_BL near 0.35 V.
XMAL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends bitcell
