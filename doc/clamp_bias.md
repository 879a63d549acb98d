# clamp_bias

clamp_bias makes VCLAMP, the gate voltage of every bitline clamp. Half of the 10 uA bench current runs through a replica of the clamp at half its width (sg13_lv_nmos W = 1 um, L = 1 um, drain at VDD, bulk at VSS), which is the current density of a 10 uA read current in the column's clamp. A single-stage amplifier drives the replica's gate and holds its source RS at VREF = 0.40 VDD from a divider of kit resistors. The gate voltage that does this is VCLAMP, so every clamp in the column holds its bitline near V_BL, and VCLAMP follows the clamp threshold over process and temperature. The loop is closed inside the block by `clamp_bias`, which ties the replica gate (VGATE of the private `clamp_bias_core`) to VCLAMP. The loop testbench opens it at that gate.

| Port | Direction | Meaning |
|---|---|---|
| IBIAS | in | 10 uA sourced into the pin, taken by an NMOS diode |
| VCLAMP | out | clamp gate voltage, decoupled on chip |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Sizes

| Devices | Size | Reason |
|---|---|---|
| XMB1, XMB2 (diode), XMS, XMT1 to XMT3 | NMOS W = 10 um, L = 2 um, 5 uA a unit | near weak inversion, so the tail sink is saturated at 0.16 V |
| XMR (replica) | NMOS W = 1 um, L = 1 um at 5 uA | the column clamp's length at half its width, so the clamp that carries the cell current (11 to 19 uA) holds its bitline near VREF |
| XMA1, XMA2 (input pair) | NMOS W = 40 um, L = 2 um | low VGS at V_BL; its gate area also loads RS and VREF, so it is not made longer |
| XML1, XML2 (load) | PMOS W = 20 um, L = 2 um | low saturation voltage, so the output reaches VDD - 0.1 V |
| XRD1 to XRD5 | rhigh W = 0.5 um, L = 50 um, about 162 kOhm each | equal units give exactly 2/5, 1.5 uA at 1.2 V |
| XCD1 to XCD5 | cap_cmim 45 um x 45 um, 3.0 pF each | decoupling and dominant pole |

The replica was first a full copy of the clamp (W = 2 um) at 5 uA. The clamp on the read side carries the cell current, two to four times that, so its bitline sat 60 to 80 mV below VREF, and the bitcell's read SNM at fs, 1.08 V, 125 C was 94.6 mV against 120 mV (doc/bitcell.md). Halving the replica's width lifts VCLAMP by about 60 mV. The read side's bitline is now at 0.39 to 0.47 V and the read SNM at fs is 135.8 mV. The price is headroom at ss, where VCLAMP is 0.962 V, 19 mV under the amplifier's ceiling of VDD - 0.1 V, and the loop gain there falls from 30 dB to 23 dB.

The clamp length comes from the sweep in doc/device_tables.md. At ss, -40 C and 1.08 V with V_SB = V_BL, L = 1 um is the shortest length that keeps VCLAMP below VDD - 0.1 V at both 5 uA and 12 uA, and the only swept length at W/L = 2 that also stays within 4 um2 of gate.

The tail carries 15 uA. The block draws 22.4 uA from VDD at tt, 1.2 V, 27 C apart from IBIAS (19.5 uA at ss, 26.0 uA at ff), against its 25 uA share of the column's supply current. These currents are from an operating point of clamp_bias alone with IBIAS fed from a separate supply.

## Input range and output swing

The amplifier's devices were copied into a scratch testbench at ss, -40 C, 1.08 V with 10 uA into IBIAS. We connected the amplifier as a follower (RS tied to the output) and swept VREF from 0 to 1.08 V in 2 mV steps. The tail sink stays saturated for inputs from 0.361 V up, and at V_BL = 0.432 V the tail node sits at 0.165 V, 62 mV above the sink's saturation voltage. The follower error stays within 10 mV from below 0.2 V up to 0.774 V, so V_BL sits in the range with 71 mV to spare at its low end.

For the output swing, VREF was held at 0.432 V and RS swept from 0.30 to 0.55 V in 0.1 mV steps. The amplifier's gain peaks at 44.6 (33 dB) and falls to half of that at 0.952 V at the top and 0.260 V at the bottom. With the first, full-width replica VCLAMP settled at 0.902 V at this corner, 50 mV inside the top of the swing, where the gain is still 39. With the half-width replica it settles at 0.962 V, 10 mV above the point where the gain has halved, so the loop gain at ss is 23 dB instead of 30 dB and RS sits 11 mV below VREF. This sweep was not repeated with the new replica. The amplifier stage is unchanged, so its swing is the same.

## Decoupling and start-up

Each read resets and restores the clamps of all sixteen columns, which moves about 15 fC through each of the 32 clamp gates. The 15.2 pF on VCLAMP turns that 480 fC into a step of about 32 mV, while the 15 uA tail still slews it at about 1 V/us. The same capacitor sets the dominant pole. The unity-gain frequency stays between 1.2 and 1.6 MHz, and the other poles cost 8 to 15 degrees there.

Two of the five capacitors go to VDD and three to VSS, the ratio of the reference divider. A supply ramp or step then lifts VCLAMP by 0.4 of its own size, as much as it lifts VREF, and the amplifier only has to add the clamp's VGS. With all of it to VSS and a 10 uA tail, VCLAMP took 2.06 us to settle at tt, limited by slewing. No start-up path is needed. The bench current biases every branch, and while RS is below VREF the whole tail current pulls VCLAMP up. The input pair's gate charge couples the tail node into VREF during start-up, and a 40 um x 4 um pair gave a 15 mV overshoot on VREF and a 1.69 us settling at ss. The pair was shortened to L = 2 um for that reason. Compensating the divider with capacitors instead left VREF lagging and made the settling depend on the capacitor ratio.

The static loop gain is 27 to 31 dB, so RS sits within 9 mV of VREF (0.423 V against 0.432 V at ss, 0.530 V against 0.528 V at ff).

## Results

Schematic, from the clamp_loop and clamp_startup testbenches in the whole sign-off run of the README's results table (`signoff run signoff/datasensecolumn.toml`). The loop testbench loads VCLAMP with 32 clamps whose sources are held at V_BL through 100 Ohm with 2.4 pF, plus 20 fF of wire. The start-up testbench ramps the supply and the bench current together over 1 us.

| Corner | phase_margin_deg | unity_gain_mhz | dc_gain_db | settle_us | vclamp_v | vrs_v |
|---|---|---|---|---|---|---|
| tt_1v20_27C | 77.5 | 1.43 | 29.7 | 1.17 | 0.958 | 0.473 |
| ss_1v08_m40C | 77.6 | 1.35 | 23.2 | 1.50 | 0.962 | 0.421 |
| ff_1v32_125C | 81.3 | 1.37 | 27.9 | 1.04 | 0.953 | 0.527 |
| sf_1v08_m40C | 76.0 | 1.58 | 27.3 | 1.34 | 0.939 | 0.424 |
| fs_1v08_125C | 82.3 | 1.13 | 25.1 | 1.20 | 0.859 | 0.422 |

The specification's limits are a phase margin of at least 60 degrees and settling within 2 us. Both testbenches were also run outside signoff at every process with each of 1.08 V and 1.32 V and each of -40 C and 125 C, and at four crossings of passives against transistors. The phase margin stayed between 72.6 and 83.0 degrees and the settling time at or below 1.35 us.
