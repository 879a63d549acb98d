# clamp_bias

clamp_bias makes VCLAMP, the gate voltage of every bitline clamp. A replica of the read path sets it: one finger of the column's clamp (sg13_lv_nmos W = 1 um, L = 1 um, drain at VDD, bulk at VSS) in series with half of a cell's read path, two of the cell's access devices in series with its pull-down, all gates at VDD. The column's clamp is two such fingers carrying the whole cell current, so the replica finger runs at the clamp's own current density at every process corner, supply and temperature. A single-stage amplifier drives the replica's gate and holds its source RS at VREF = 5/13 VDD from a divider of kit resistors. The gate voltage that does this is VCLAMP, so the clamp on the read side holds its bitline at V_BL, within a few mV of VREF, whatever the cell current. The loop is closed inside the block by `clamp_bias`, which ties the replica gate (VGATE of the private `clamp_bias_core`) to VCLAMP. The loop testbench opens it at that gate.

| Port | Direction | Meaning |
|---|---|---|
| IBIAS | in | 10 uA sourced into the pin, taken by an NMOS diode |
| VCLAMP | out | clamp gate voltage, decoupled on chip |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Sizes

| Devices | Size | Reason |
|---|---|---|
| XMB1, XMB2 (diode), XMT1 to XMT3 | NMOS W = 10 um, L = 2 um, 5 uA a unit | near weak inversion, so the tail sink is saturated at 0.16 V |
| XMR (replica) | NMOS W = 1 um, L = 1 um | one finger of the drawn clamp, at the same current density |
| XMRA1, XMRA2, XMRD (replica cell) | NMOS 0.15 um x 0.7 um twice, 0.7 um x 0.13 um | the cell's access device and pull-down, with two access devices in series for half the cell current (8.9 uA at ss, 11.1 uA at tt) |
| XMA1, XMA2 (input pair) | NMOS W = 40 um, L = 2 um | low VGS at V_BL; its gate area also loads RS and VREF, so it is not made longer |
| XML1, XML2 (load) | PMOS W = 40 um, L = 2 um | low saturation voltage, so the output reaches 0.99 V at ss, 1.08 V, -40 C with 20 dB of loop gain |
| XRD1 to XRD13 | rhigh W = 0.5 um, L = 20 um, about 65 kOhm each | equal units give exactly 5/13, 1.4 uA at 1.2 V, and VREF sees about 200 kOhm |
| XCD1 to XCD5 | cap_cmim 45 um x 45 um, 3.0 pF each | decoupling and dominant pole |

A replica at a fixed current would leave the read side's bitline below VREF by an amount that grows with the cell current, which runs from 10 uA at ss, 125 C to 35 uA at ff, 1.32 V, -40 C. With the replica cell the bitline sits at 405 to 413 mV at 1.08 V and 503 to 513 mV at 1.32 V at every corner and temperature of the snm testbench (doc/bitcell.md).

The replica finger must match the drawn clamp, which the core draws as two fingers of W = 1 um. A narrower replica at a proportionally smaller current has a higher threshold, and one of W = 0.5 um needed about 38 mV more VGS at ss, -40 C than a full copy of the clamp.

VREF is set by the amplifier's swing. At ss, 1.08 V, -40 C the clamp needs 0.99 V on its gate to carry 15.5 uA into a bitline at 411 mV. A VREF of 2/5 VDD would ask for about 1.02 V there, 60 mV under VDD, where the load's PMOS is no longer saturated and the loop gain falls to 7 to 11 dB. At 5/13 VDD, VCLAMP settles at 0.988 V, 8 mV above the VDD - 0.1 V that the plan allows the amplifier, and the wider loads keep 19.6 dB of loop gain there.

The clamp length comes from the sweep in doc/device_tables.md. At ss, -40 C and 1.08 V with V_SB = V_BL, L = 1 um is the shortest length that keeps VCLAMP below VDD - 0.1 V at both 5 uA and 12 uA, and the only swept length at W/L = 2 that also stays within 4 um2 of gate.

The tail carries 15 uA. The block draws 27.7 uA from VDD at tt, 1.2 V, 27 C apart from IBIAS (22.9 uA at ss, 30.3 uA at ff), against its 25 uA share of the column's supply current. The replica cell takes 11.1 uA of that at tt, where the current sink it replaces took 5 uA. These currents are from an operating point of clamp_bias alone with IBIAS fed from a separate supply.

## Input range and output swing

The amplifier's devices were copied into a scratch testbench at ss, -40 C, 1.08 V with 10 uA into IBIAS. We connected the amplifier as a follower (RS tied to the output) and swept VREF from 0 to 1.08 V in 2 mV steps. The tail sink stays saturated for inputs from 0.361 V up, and the follower error stays within 10 mV from below 0.2 V up to 0.774 V, so VREF = 0.415 V sits in the range with 54 mV to spare at its low end. That sweep ran with the first loads of W = 20 um. The input side is unchanged since.

The output's top is set by the load's saturation voltage. With the 20 um loads the gain halved at 0.952 V at ss, -40 C, 1.08 V. The replica that follows the cell current asks for VCLAMP of 0.988 V there, and the loads are now twice as wide, so the loop gain at ss is 19.6 dB against 15.4 dB with the narrower loads (loop testbench, scratch runs), and RS sits 14 mV below VREF.

## Decoupling and start-up

Each read resets and restores the clamps of all sixteen columns, which moves about 15 fC through each of the 32 clamp gates. The 15.2 pF on VCLAMP turns that 480 fC into a step of about 32 mV, while the 15 uA tail still slews it at about 1 V/us. The same capacitor sets the dominant pole. The unity-gain frequency stays between 1.2 and 1.6 MHz, and the other poles cost 8 to 15 degrees there.

Two of the five capacitors go to VDD and three to VSS, near the ratio of the reference divider. A supply ramp or step then lifts VCLAMP by 0.4 of its own size, about as much as it lifts VREF (0.385), and the amplifier only has to add the clamp's VGS. With all of it to VSS and a 10 uA tail, VCLAMP took 2.06 us to settle at tt, limited by slewing. No start-up path is needed. The bench current biases the amplifier, the replica cell conducts as soon as VDD passes its threshold, and while RS is below VREF the whole tail current pulls VCLAMP up. The input pair's gate charge couples the tail node into VREF during start-up, and a 40 um x 4 um pair gave a 15 mV overshoot on VREF and a 1.69 us settling at ss. The pair was shortened to L = 2 um for that reason. Compensating the divider with capacitors instead left VREF lagging and made the settling depend on the capacitor ratio.

The static loop gain is 20 to 28 dB, so RS sits within 14 mV of VREF (0.402 V against 0.415 V at ss, 0.503 V against 0.508 V at ff).

## Results

Schematic, from the clamp_loop and clamp_startup testbenches in the whole sign-off run of the README's results table (`signoff run signoff/datasensecolumn.toml`). The loop testbench loads VCLAMP with 32 clamps whose sources are held at the generator's own VREF through 100 Ohm with 2.4 pF, plus 20 fF of wire. The start-up testbench ramps the supply and the bench current together over 1 us.

| Corner | phase_margin_deg | unity_gain_mhz | dc_gain_db | settle_us | vclamp_v | vrs_v |
|---|---|---|---|---|---|---|
| tt_1v20_27C | 79.0 | 1.29 | 28.3 | 1.29 | 1.014 | 0.452 |
| ss_1v08_m40C | 80.4 | 1.27 | 19.6 | 1.60 | 0.988 | 0.402 |
| ff_1v32_125C | 82.9 | 1.18 | 27.1 | 1.21 | 1.010 | 0.503 |
| sf_1v08_m40C | 78.7 | 1.46 | 22.6 | 1.44 | 0.977 | 0.404 |
| fs_1v08_125C | 83.2 | 0.99 | 25.3 | 1.34 | 0.860 | 0.404 |

The specification's limits are a phase margin of at least 60 degrees and settling within 2 us. Both testbenches were also run outside signoff at every process with each of 1.08 V and 1.32 V and each of -40 C and 125 C, and at four crossings of passives against transistors. The phase margin stayed between 72.6 and 83.0 degrees and the settling time at or below 1.35 us. Those runs were made with the replica at a fixed 5 uA and have not been repeated with the replica cell.
