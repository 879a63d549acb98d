* Latch-node precharge and equalizer
.subckt precharge SL SLB PRE_N VDD
* 1.5u: brings the node that the last access left at VSS back to VDD early in the reset,
* so both clamps lift their bitlines together; 1u left the latch-node differential at ss
* 70 mV apart between reads of 0 and 1
XMP1 SL PRE_N VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP2 SLB PRE_N VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 0.6u equalizer: leaves SL and SLB equal within a few mV at wordline rise
XMEQ SL PRE_N SLB VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends precharge
