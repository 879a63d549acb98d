* a transistor with no length, which the area report must refuse
.subckt broken A VSS
XM1 A A VSS VSS sg13_lv_pmos w=1u
.ends broken
