* Standard cells in the kit's SPICE form, cut down for the netlist tests

* Library name: sg13g2_stdcell
* Cell name: sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends

* header and a device split over continuation lines
.subckt sg13g2_nand2_1 Y A
+ B VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 Y B net1 VSS
+ sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends

* stand-in flop with six devices and a resistor that is not counted
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 net1 D net2 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN1 net2 CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN2 Q net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 net1 RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP1 net1 CLK VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP2 Q net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XR0 net2 VSS rppd w=0.5u l=1u
.ends

.SUBCKT sg13g2_tiehi L_HI VDD VSS
XN0 net1 net1 VSS VSS sg13_lv_nmos w=300n l=130.00n ng=1
XP0 L_HI net1 VDD VDD sg13_lv_pmos w=1.155u l=130.00n ng=1
.ENDS

.subckt sg13g2_tielo L_LO VDD VSS
XN0 L_LO net1 VSS VSS sg13_lv_nmos w=795.00n l=130.00n ng=1
XP0 net1 net1 VDD VDD sg13_lv_pmos w=660.0n l=130.00n ng=1
.ends
