* Static 4-to-16 row decoder with wordline drivers
.subckt row_decoder A0 A1 A2 A3 WLE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XIA0 A0 AN0 VDD VSS row_decoder_inv
XIA1 A1 AN1 VDD VSS row_decoder_inv
XIA2 A2 AN2 VDD VSS row_decoder_inv
XIA3 A3 AN3 VDD VSS row_decoder_inv

* 2-to-4 predecode, A1 A0 and A3 A2
XPN0_0 AN0 AN1 PN0_0 VDD VSS row_decoder_nand2
XPI0_0 PN0_0 P0_0 VDD VSS row_decoder_predriver
XPN0_1 A0 AN1 PN0_1 VDD VSS row_decoder_nand2
XPI0_1 PN0_1 P0_1 VDD VSS row_decoder_predriver
XPN0_2 AN0 A1 PN0_2 VDD VSS row_decoder_nand2
XPI0_2 PN0_2 P0_2 VDD VSS row_decoder_predriver
XPN0_3 A0 A1 PN0_3 VDD VSS row_decoder_nand2
XPI0_3 PN0_3 P0_3 VDD VSS row_decoder_predriver
XPN1_0 AN2 AN3 PN1_0 VDD VSS row_decoder_nand2
XPI1_0 PN1_0 P1_0 VDD VSS row_decoder_predriver
XPN1_1 A2 AN3 PN1_1 VDD VSS row_decoder_nand2
XPI1_1 PN1_1 P1_1 VDD VSS row_decoder_predriver
XPN1_2 AN2 A3 PN1_2 VDD VSS row_decoder_nand2
XPI1_2 PN1_2 P1_2 VDD VSS row_decoder_predriver
XPN1_3 A2 A3 PN1_3 VDD VSS row_decoder_nand2
XPI1_3 PN1_3 P1_3 VDD VSS row_decoder_predriver

* row select, gated by WLE, and wordline driver
XRN0 P0_0 P1_0 WLE WN0 VDD VSS row_decoder_nand3
XRD0 WN0 WL0 VDD VSS row_decoder_driver
XRN1 P0_1 P1_0 WLE WN1 VDD VSS row_decoder_nand3
XRD1 WN1 WL1 VDD VSS row_decoder_driver
XRN2 P0_2 P1_0 WLE WN2 VDD VSS row_decoder_nand3
XRD2 WN2 WL2 VDD VSS row_decoder_driver
XRN3 P0_3 P1_0 WLE WN3 VDD VSS row_decoder_nand3
XRD3 WN3 WL3 VDD VSS row_decoder_driver
XRN4 P0_0 P1_1 WLE WN4 VDD VSS row_decoder_nand3
XRD4 WN4 WL4 VDD VSS row_decoder_driver
XRN5 P0_1 P1_1 WLE WN5 VDD VSS row_decoder_nand3
XRD5 WN5 WL5 VDD VSS row_decoder_driver
XRN6 P0_2 P1_1 WLE WN6 VDD VSS row_decoder_nand3
XRD6 WN6 WL6 VDD VSS row_decoder_driver
XRN7 P0_3 P1_1 WLE WN7 VDD VSS row_decoder_nand3
XRD7 WN7 WL7 VDD VSS row_decoder_driver
XRN8 P0_0 P1_2 WLE WN8 VDD VSS row_decoder_nand3
XRD8 WN8 WL8 VDD VSS row_decoder_driver
XRN9 P0_1 P1_2 WLE WN9 VDD VSS row_decoder_nand3
XRD9 WN9 WL9 VDD VSS row_decoder_driver
XRN10 P0_2 P1_2 WLE WN10 VDD VSS row_decoder_nand3
XRD10 WN10 WL10 VDD VSS row_decoder_driver
XRN11 P0_3 P1_2 WLE WN11 VDD VSS row_decoder_nand3
XRD11 WN11 WL11 VDD VSS row_decoder_driver
XRN12 P0_0 P1_3 WLE WN12 VDD VSS row_decoder_nand3
XRD12 WN12 WL12 VDD VSS row_decoder_driver
XRN13 P0_1 P1_3 WLE WN13 VDD VSS row_decoder_nand3
XRD13 WN13 WL13 VDD VSS row_decoder_driver
XRN14 P0_2 P1_3 WLE WN14 VDD VSS row_decoder_nand3
XRD14 WN14 WL14 VDD VSS row_decoder_driver
XRN15 P0_3 P1_3 WLE WN15 VDD VSS row_decoder_nand3
XRD15 WN15 WL15 VDD VSS row_decoder_driver

* predecode wire across the sixteen rows
XCP0_0 P0_0 VSS cparasitic c=4f
XCP0_1 P0_1 VSS cparasitic c=4f
XCP0_2 P0_2 VSS cparasitic c=4f
XCP0_3 P0_3 VSS cparasitic c=4f
XCP1_0 P1_0 VSS cparasitic c=4f
XCP1_1 P1_1 VSS cparasitic c=4f
XCP1_2 P1_2 VSS cparasitic c=4f
XCP1_3 P1_3 VSS cparasitic c=4f
XCWLE WLE VSS cparasitic c=8f

* wordline wire across the sixteen columns, about 60 um
XCWL0 WL0 VSS cparasitic c=9f
XCWL1 WL1 VSS cparasitic c=9f
XCWL2 WL2 VSS cparasitic c=9f
XCWL3 WL3 VSS cparasitic c=9f
XCWL4 WL4 VSS cparasitic c=9f
XCWL5 WL5 VSS cparasitic c=9f
XCWL6 WL6 VSS cparasitic c=9f
XCWL7 WL7 VSS cparasitic c=9f
XCWL8 WL8 VSS cparasitic c=9f
XCWL9 WL9 VSS cparasitic c=9f
XCWL10 WL10 VSS cparasitic c=9f
XCWL11 WL11 VSS cparasitic c=9f
XCWL12 WL12 VSS cparasitic c=9f
XCWL13 WL13 VSS cparasitic c=9f
XCWL14 WL14 VSS cparasitic c=9f
XCWL15 WL15 VSS cparasitic c=9f
.ends row_decoder

* wordline driver: 32 access gates and the wire, about 21 fF
.subckt row_decoder_driver A Y VDD VSS
* PMOS 3u: WL at 50% about 0.19 ns after WLE at ss, with a stage effort near 3 for each of the two stages
XMP Y A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* NMOS 2u: WL falls about as fast as it rises, so it closes promptly at SAE
XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
.ends row_decoder_driver

* row select
* WLE drives the NMOS next to the output. The lower two are already on in the
* selected row, so its stack is discharged and only Y has to fall when WLE rises.
.subckt row_decoder_nand3 A B C Y VDD VSS
* PMOS 1.0u, NMOS 1.6u: stage effort about 3.5 into the driver, sixteen of them load WLE
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC Y C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC Y C M1 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNA M1 A M2 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNB M2 B VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
.ends row_decoder_nand3

* predecode output: four row NAND3 inputs and the wire
.subckt row_decoder_predriver A Y VDD VSS
* PMOS 1.5u: the predecode settles 0.62 ns after the clock pin at ss, well before WLE
XMP Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN Y A VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
.ends row_decoder_predriver

.subckt row_decoder_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA Y A MID VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNB MID B VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends row_decoder_nand2

.subckt row_decoder_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends row_decoder_inv
