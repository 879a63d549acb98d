* Bitline pull-downs with their local decode, and test-pad transmission gates
.subckt write_driver BL BLB RST RSTB WRS D TME TPA TPB VDD VSS

* local decode
* PDL = RST or (WRS and not D), PDR = RST or (WRS and D). Both sides are the same two NAND
* gates and share RSTB, so the reset lets go of BL and BLB together. RSTB also closes the sense
* amplifier's isolation devices for the reset.
* 0.7u/1.4u: RSTB carries both pull-down gates and the isolation gate, about 8 um of gate
XMRN RSTB RST VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMRP RSTB RST VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMDN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDP DB D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* write select, NL = not (WRS and DB), NR = not (WRS and D)
XMNLA NL WRS NLS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNLB NLS DB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPLA NL WRS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPLB NL DB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNRA NR WRS NRS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNRB NRS D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPRA NR WRS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPRB NR D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* pull-down gates, PDL = not (RSTB and NL), PDR = not (RSTB and NR)
* PMOS 1.5u each: PDL and PDR rise within the first third of the reset window at ss
XMGLA PDL RSTB PGL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGLB PGL NL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGLC PDL RSTB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMGLD PDL NL VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMGRA PDR RSTB PGR VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGRB PGR NR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGRC PDR RSTB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMGRD PDR NR VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* bitline pull-downs, bitline on the shared drain
* 1.5u: reaches 10% of VDD from VDD within the first half of the reset window at every corner
XMPDL BL PDL VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
XMPDR BLB PDR VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u

* test gates, bitline on the shared drain
* NMOS 3u x 1u: long channel for its low threshold, 2.2 to 3.5 kOhm at 0.4 VDD, a third of the clamp's 1/gm
XMTNA BL TMEL TPA VSS sg13_lv_nmos w=3u l=1u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMTNB BLB TMEL TPB VSS sg13_lv_nmos w=3u l=1u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* PMOS 1u: carries the gate near VDD only, so it is kept small for the bitline's sake
XMTPA BL TMEB TPA VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPB BLB TMEB TPB VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* local TME buffer
* The shared TME of sixteen columns sees only XMIN and XMIP. TMEL carries the NMOS test gates,
* about 55 fF, which on TME itself made the sequencer's buffer too slow for SAE at ss.
* 0.7u/1.4u: TMEB also drives the PMOS test gates and XMLN/XMLP, about 6 um of gate
XMIN TMEB TME VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMIP TMEB TME VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* PMOS 3u: TMEL rises 10% to 90% in about 110 ps at ss, 1.08 V, -40 C; NMOS 1u for the fall
XMLN TMEL TMEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XMLP TMEL TMEB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

.ends write_driver
