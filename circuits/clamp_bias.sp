* clamp_bias: replica-biased clamp-voltage generator

.subckt clamp_bias IBIAS VCLAMP VDD VSS
x1 IBIAS VCLAMP VCLAMP VDD VSS clamp_bias_core
.ends clamp_bias

* VGATE is the replica clamp's gate, tied to VCLAMP by clamp_bias and opened by the loop bench
.subckt clamp_bias_core IBIAS VCLAMP VGATE VDD VSS

* bias mirror, 5 uA a unit
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMB2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* replica clamp at half the column clamp's width and 5 uA, the current density of a
* 10 uA read current in the column clamp, so the read side's bitline sits near VREF
XMR VDD VGATE RS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS RS IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* amplifier tail, 15 uA: slew into the decoupling sets the start-up time
XMT1 TAIL IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMT2 TAIL IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMT3 TAIL IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair, wide and long: tail sink stays saturated with inputs at 0.43 V
XMA1 MIR VREF TAIL VSS sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMA2 VCLAMP RS TAIL VSS sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* mirror load, wide: output reaches VDD - 0.1 V
XML1 MIR MIR VDD VDD sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XML2 VCLAMP MIR VDD VDD sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* reference divider, 2/5 of VDD from equal units, 1.5 uA at 1.2 V
XRD1 VDD D1 VSS rhigh w=0.5u l=50u
XRD2 D1 D2 VSS rhigh w=0.5u l=50u
XRD3 D2 VREF VSS rhigh w=0.5u l=50u
XRD4 VREF D4 VSS rhigh w=0.5u l=50u
XRD5 D4 VSS VSS rhigh w=0.5u l=50u

* decoupling and dominant pole, 15 pF for the 32-clamp charge step
* Two fifths of it go to VDD, the divider's ratio, so a supply ramp or step lifts VCLAMP as much as
* the reference and the amplifier only has to supply the clamp's VGS during start-up.
XCD1 VDD VCLAMP cap_cmim w=45u l=45u
XCD2 VDD VCLAMP cap_cmim w=45u l=45u
XCD3 VCLAMP VSS cap_cmim w=45u l=45u
XCD4 VCLAMP VSS cap_cmim w=45u l=45u
XCD5 VCLAMP VSS cap_cmim w=45u l=45u

.ends clamp_bias_core
