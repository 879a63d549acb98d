* Clamped-bitline sense amplifier
.subckt sense_amp BL BLB SL SLB VCLAMP SAE RSTB OUT OUTB VDD VSS

* clamp pair
* L=1u W=2u: threshold low enough for VCLAMP below VDD-0.1 V at ss, Cgs a fraction of C_BL
XMCL XL VCLAMP BL VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCR XR VCLAMP BLB VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* isolation, open while neither SAE nor the bitline reset is high
* 2.5u: at most 31 mV across it at SAE at ss, -40 C, so the clamp stays saturated; 1u dropped
* 0.2 V there and took 15 mV off the latch-node differential. Drawn as two matched halves a side.
XMIL SL ISO XL VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.85p ps=6.36u pd=6.36u
XMIR SLB ISO XR VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.85p ps=6.36u pd=6.36u

* isolation gate, ISO = not (SAEB and RSTB)
* Open during the reset, each clamp conducted from its precharged latch node into its grounded
* bitline, about 100 uA a side at tt, and held the bitline about 70 mV above VSS against the
* pull-down. The reset now cuts the clamp drains off as it cuts them off for the latch.
* 1.5u each: ISO falls within about 60 ps of RSTB at ss, so the restore starts with the reset's end
XMKSN ISO SAEB ISOS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMKRN ISOS RSTB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMKSP ISO SAEB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMKRP ISO RSTB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* latch pair
* NMOS 2.0u x 0.42u (0.84 um2): 5.6 mV pair sigma from the kit's matching
XMNL SL SLB TAIL VSS sg13_lv_nmos w=2u l=0.42u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNR SLB SL TAIL VSS sg13_lv_nmos w=2u l=0.42u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS 1.5u x 0.4u (0.6 um2): 4 mV pair sigma
XMPL SL SLB HEAD VDD sg13_lv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPR SLB SL HEAD VDD sg13_lv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* local SAE buffer
* The shared SAE line of sixteen columns sees only this first inverter. SAEB turns the header
* on one inverter ahead of the tail, so the latch nodes do not first fall together.
XMBN SAEB SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP SAEB SAE VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 1u/2u: drives the 4u tail
XMSN SAEI SAEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP SAEI SAEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail and header
* tail 4u: resolves 100 mV to rail in about 0.2 ns at ss
XMT TAIL SAEI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.2u pd=4.4u
XMH HEAD SAEB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.2u pd=4.4u

* output gates, NOR of the latch node and SAEB
* OUT and OUTB are held low while SAE is low, so a latch node that floats at mid-rail in
* standby draws no current here and the sequencer sees clean levels.
* The series nodes OUTBP and OUTP are pulled to VSS while SAEB is high. Left floating they kept
* the level of the last decision and coupled it into SL or SLB as the latch decided, which moved
* the offset by about 39 mV with the history.
* series PMOS 2u each and NMOS 0.6u: trip point near 0.45 VDD, below the nodes' droop before SAE
XMOPLE OUTBP SAEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOPL OUTB SL OUTBP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMONL OUTB SL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMONLE OUTB SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOPRE OUTP SAEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOPR OUT SLB OUTP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMONR OUT SLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMONRE OUT SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOXL OUTBP SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOXR OUTP SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends sense_amp
