* two levels of kit devices for the area report's tests
.subckt inner A B VDD VSS
XM1 A B VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XC1 A VSS cap_cmim w=10u l=10u
.ends inner

.subckt outer A B VDD VSS
X1 A B VDD VSS inner
X2 B A VDD VSS inner
XR1 A B VSS rhigh w=0.5u l=10u
XW1 A VSS cparasitic c=1f
.ends outer

.subckt dangling A VSS
X1 A VSS missing_block
.ends dangling
