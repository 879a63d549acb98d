* Column core: sixteen bitcells, precharge, sense amplifier and write driver
.include bitcell.sp
.include precharge.sp
.include sense_amp.sp
.include write_driver.sp

.subckt column_core WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VCLAMP SAE PRE_N RST WRS D TME TPA TPB OUT OUTB VDD VSS

* cells, row 0 nearest the sense amplifier
XCELL0 BL BLB WL0 VDD VSS bitcell
XCELL1 BL BLB WL1 VDD VSS bitcell
XCELL2 BL BLB WL2 VDD VSS bitcell
XCELL3 BL BLB WL3 VDD VSS bitcell
XCELL4 BL BLB WL4 VDD VSS bitcell
XCELL5 BL BLB WL5 VDD VSS bitcell
XCELL6 BL BLB WL6 VDD VSS bitcell
XCELL7 BL BLB WL7 VDD VSS bitcell
XCELL8 BL BLB WL8 VDD VSS bitcell
XCELL9 BL BLB WL9 VDD VSS bitcell
XCELL10 BL BLB WL10 VDD VSS bitcell
XCELL11 BL BLB WL11 VDD VSS bitcell
XCELL12 BL BLB WL12 VDD VSS bitcell
XCELL13 BL BLB WL13 VDD VSS bitcell
XCELL14 BL BLB WL14 VDD VSS bitcell
XCELL15 BL BLB WL15 VDD VSS bitcell

XPRE SL SLB PRE_N VDD precharge
XSA BL BLB SL SLB VCLAMP SAE RSTB OUT OUTB VDD VSS sense_amp
XWD BL BLB RST RSTB WRS D TME TPA TPB VDD VSS write_driver
.ends column_core
