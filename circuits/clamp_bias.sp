* clamp_bias: replica-biased clamp-voltage generator

.subckt clamp_bias IBIAS VCLAMP VDD VSS
x1 IBIAS VCLAMP VCLAMP VDD VSS clamp_bias_core
.ends clamp_bias

* VGATE is the replica clamp's gate, tied to VCLAMP by clamp_bias and opened by the loop bench
.subckt clamp_bias_core IBIAS VCLAMP VGATE VDD VSS

* bias mirror, 5 uA a unit
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMB2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* replica read path: one finger of the drawn clamp (W = 1 um, L = 1 um) fed by half a cell
* The column's clamp is two such fingers carrying I_cell, so the replica runs at the same current
* density at every corner and temperature and the read side's bitline sits at VREF. Two access
* devices in series halve the cell's read current, and the pull-down is the cell's own.
XMR VDD VGATE RS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRA1 RS VDD RA VSS sg13_lv_nmos w=0.15u l=0.7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRA2 RA VDD RQ VSS sg13_lv_nmos w=0.15u l=0.7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRD RQ VDD VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* amplifier tail, 15 uA: slew into the decoupling sets the start-up time
XMT1 TAIL IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMT2 TAIL IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMT3 TAIL IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair, wide and long: tail sink stays saturated with inputs at 0.42 V
XMA1 MIR VREF TAIL VSS sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMA2 VCLAMP RS TAIL VSS sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* mirror load, wide: output reaches 0.99 V at ss, 1.08 V, -40 C with 20 dB of loop gain
XML1 MIR MIR VDD VDD sg13_lv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XML2 VCLAMP MIR VDD VDD sg13_lv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* reference divider, 5/13 of VDD from equal units, 1.4 uA at 1.2 V
* VCLAMP reaches 0.99 V at ss, 1.08 V, -40 C with the bitline at this level, so a higher VREF
* would push the amplifier's output past its swing there.
XRD1 VDD D1 VSS rhigh w=0.5u l=20u
XRD2 D1 D2 VSS rhigh w=0.5u l=20u
XRD3 D2 D3 VSS rhigh w=0.5u l=20u
XRD4 D3 D4 VSS rhigh w=0.5u l=20u
XRD5 D4 D5 VSS rhigh w=0.5u l=20u
XRD6 D5 D6 VSS rhigh w=0.5u l=20u
XRD7 D6 D7 VSS rhigh w=0.5u l=20u
XRD8 D7 VREF VSS rhigh w=0.5u l=20u
XRD9 VREF D9 VSS rhigh w=0.5u l=20u
XRD10 D9 D10 VSS rhigh w=0.5u l=20u
XRD11 D10 D11 VSS rhigh w=0.5u l=20u
XRD12 D11 D12 VSS rhigh w=0.5u l=20u
XRD13 D12 VSS VSS rhigh w=0.5u l=20u

* decoupling and dominant pole, 15 pF for the 32-clamp charge step
* Two fifths of it go to VDD, near the divider's ratio, so a supply ramp or step lifts VCLAMP about as
* much as the reference and the amplifier only has to supply the clamp's VGS during start-up.
XCD1 VDD VCLAMP cap_cmim w=45u l=45u
XCD2 VDD VCLAMP cap_cmim w=45u l=45u
XCD3 VCLAMP VSS cap_cmim w=45u l=45u
XCD4 VCLAMP VSS cap_cmim w=45u l=45u
XCD5 VCLAMP VSS cap_cmim w=45u l=45u

.ends clamp_bias_core
