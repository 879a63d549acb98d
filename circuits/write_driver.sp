* Bitline pull-downs and test-pad transmission gates
.subckt write_driver BL BLB PDL PDR TME TPA TPB VDD VSS

* bitline pull-downs, bitline on the shared drain
* 1.5u: reaches 10% of VDD from VDD within the first half of the one-sd3 reset pulse at
* every corner; PDL and PDR drive these gates in all sixteen columns, so no wider
XMPDL BL PDL VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
XMPDR BLB PDR VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u

* test gates, bitline on the shared drain
* NMOS 3u x 1u: long channel for its low threshold, 2.2 to 3.5 kOhm at 0.4 VDD, a third of the clamp's 1/gm
XMTNA BL TME TPA VSS sg13_lv_nmos w=3u l=1u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMTNB BLB TME TPB VSS sg13_lv_nmos w=3u l=1u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* PMOS 1u: carries the gate near VDD only, so it is kept small for the bitline's sake
XMTPA BL TMEB TPA VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPB BLB TMEB TPB VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TME inverter
XMIN TMEB TME VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP TMEB TME VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCTMEB TMEB VSS cparasitic c=1f
.ends write_driver
