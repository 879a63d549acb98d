# Bitcell sizing sweep

Made on 2026-12-23 by `python3 scripts/bitcell_sweep.py` (one of the three scripts of `make tables`). Each candidate's bitline is held by a copy of the column's clamp, biased by the project's clamp_bias, so V_BL is the level at that cell's own current. SNM is the read butterfly with both bitlines at that V_BL. The DC write margin is the trip point of the unloaded inverter less the level the access pulls Q to with BL at VSS and QB at VSS.

The write spare is the time from the flip to the fall of the wordline, which circuits/row_decoder.sp opens for the window of two sg13g2_dlygate4sd3_1, with the other bitline restored to 0.45 V and floating on its clamp. A dash marks a write that failed. The write goes through circuits/write_driver.sp, the write driver with local decode. WRS comes from the sequencer's gates and sg13g2_buf_2 over the wordline window and D is low, so the driver's own decode turns on PDL alone, and the other fifteen columns load RST and WRS as one more write driver with m = 15 and 6 fF of wire on each strobe.

The sweep does not build the column from its blocks. Each bitline is a lumped 30 fF, which stands for the column's C_BL with its wire, each latch node a lumped 22 fF and the wordline a lumped 40 fF, and the write driver's own load on the bitlines comes on top of these. Each storage node carries 0.3 fF of wire.

Sizes are W/L in um, pull-down L 0.13 um.

| Candidate | Pull-down W | Pull-up | Access | Corner | V_BL (V) | I_cell (uA) | SNM (mV) | DC write margin (mV) | Window (ns) | Write spare (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| first cut | 0.6 | 0.3/0.13 | 0.3/0.16 | tt_1v20_27C | 0.281 | 53.1 | 0 | 334 | 0.64 | 0.49 |
| first cut | 0.6 | 0.3/0.13 | 0.3/0.16 | ss_1v08_m40C | 0.310 | 36.6 | 61 | 364 | 0.77 | 0.51 |
| first cut | 0.6 | 0.3/0.13 | 0.3/0.16 | ff_1v32_125C | 0.275 | 54.5 | 0 | 185 | 0.61 | 0.49 |
| first cut | 0.6 | 0.3/0.13 | 0.3/0.16 | sf_1v08_m40C | 0.301 | 40.5 | 93 | 289 | 0.69 | 0.46 |
| first cut | 0.6 | 0.3/0.13 | 0.3/0.16 | fs_1v08_125C | 0.253 | 36.0 | 0 | 274 | 0.86 | 0.68 |
| short access | 1.6 | 0.2/0.13 | 0.15/0.13 | tt_1v20_27C | 0.282 | 52.7 | 27 | 298 | 0.64 | 0.39 |
| short access | 1.6 | 0.2/0.13 | 0.15/0.13 | ss_1v08_m40C | 0.318 | 34.6 | 152 | 349 | 0.77 | 0.36 |
| short access | 1.6 | 0.2/0.13 | 0.15/0.13 | ff_1v32_125C | 0.268 | 56.2 | 31 | 130 | 0.61 | 0.38 |
| short access | 1.6 | 0.2/0.13 | 0.15/0.13 | sf_1v08_m40C | 0.305 | 39.1 | 178 | 249 | 0.69 | 0.28 |
| short access | 1.6 | 0.2/0.13 | 0.15/0.13 | fs_1v08_125C | 0.244 | 37.6 | 0 | 245 | 0.86 | 0.58 |
| long access, strong pull-down | 2.0 | 0.15/0.36 | 0.15/0.8 | tt_1v20_27C | 0.430 | 18.5 | 213 | 147 | 0.64 | - |
| long access, strong pull-down | 2.0 | 0.15/0.36 | 0.15/0.8 | ss_1v08_m40C | 0.405 | 14.8 | 239 | 266 | 0.77 | - |
| long access, strong pull-down | 2.0 | 0.15/0.36 | 0.15/0.8 | ff_1v32_125C | 0.480 | 17.7 | 224 | -73 | 0.61 | - |
| long access, strong pull-down | 2.0 | 0.15/0.36 | 0.15/0.8 | sf_1v08_m40C | 0.397 | 16.7 | 254 | 212 | 0.69 | - |
| long access, strong pull-down | 2.0 | 0.15/0.36 | 0.15/0.8 | fs_1v08_125C | 0.419 | 12.1 | 164 | 85 | 0.86 | - |
| long access, long pull-up | 1.5 | 0.15/0.35 | 0.15/0.6 | tt_1v20_27C | 0.406 | 22.7 | 123 | 235 | 0.64 | 0.19 |
| long access, long pull-up | 1.5 | 0.15/0.35 | 0.15/0.6 | ss_1v08_m40C | 0.389 | 17.6 | 187 | 325 | 0.77 | 0.18 |
| long access, long pull-up | 1.5 | 0.15/0.35 | 0.15/0.6 | ff_1v32_125C | 0.448 | 22.0 | 175 | 58 | 0.61 | 0.06 |
| long access, long pull-up | 1.5 | 0.15/0.35 | 0.15/0.6 | sf_1v08_m40C | 0.380 | 20.0 | 193 | 292 | 0.69 | 0.15 |
| long access, long pull-up | 1.5 | 0.15/0.35 | 0.15/0.6 | fs_1v08_125C | 0.392 | 15.0 | 99 | 161 | 0.86 | 0.28 |
| chosen | 0.7 | 0.15/0.27 | 0.15/0.7 | tt_1v20_27C | 0.423 | 19.8 | 182 | 146 | 0.64 | 0.26 |
| chosen | 0.7 | 0.15/0.27 | 0.15/0.7 | ss_1v08_m40C | 0.401 | 15.5 | 191 | 255 | 0.77 | 0.28 |
| chosen | 0.7 | 0.15/0.27 | 0.15/0.7 | ff_1v32_125C | 0.469 | 19.1 | 218 | -75 | 0.61 | 0.09 |
| chosen | 0.7 | 0.15/0.27 | 0.15/0.7 | sf_1v08_m40C | 0.393 | 17.5 | 205 | 191 | 0.69 | 0.24 |
| chosen | 0.7 | 0.15/0.27 | 0.15/0.7 | fs_1v08_125C | 0.411 | 13.0 | 138 | 103 | 0.86 | 0.39 |
| chosen, shorter pull-up | 0.7 | 0.15/0.25 | 0.15/0.7 | tt_1v20_27C | 0.423 | 19.8 | 197 | 108 | 0.64 | 0.24 |
| chosen, shorter pull-up | 0.7 | 0.15/0.25 | 0.15/0.7 | ss_1v08_m40C | 0.401 | 15.5 | 196 | 227 | 0.77 | 0.27 |
| chosen, shorter pull-up | 0.7 | 0.15/0.25 | 0.15/0.7 | ff_1v32_125C | 0.469 | 19.1 | 229 | -125 | 0.61 | - |
| chosen, shorter pull-up | 0.7 | 0.15/0.25 | 0.15/0.7 | sf_1v08_m40C | 0.393 | 17.5 | 213 | 144 | 0.69 | 0.22 |
| chosen, shorter pull-up | 0.7 | 0.15/0.25 | 0.15/0.7 | fs_1v08_125C | 0.411 | 13.0 | 150 | 77 | 0.86 | 0.37 |
| chosen, longer pull-up | 0.7 | 0.15/0.3 | 0.15/0.7 | tt_1v20_27C | 0.423 | 19.8 | 162 | 187 | 0.64 | 0.28 |
| chosen, longer pull-up | 0.7 | 0.15/0.3 | 0.15/0.7 | ss_1v08_m40C | 0.401 | 15.5 | 183 | 286 | 0.77 | 0.30 |
| chosen, longer pull-up | 0.7 | 0.15/0.3 | 0.15/0.7 | ff_1v32_125C | 0.469 | 19.1 | 201 | -17 | 0.61 | 0.15 |
| chosen, longer pull-up | 0.7 | 0.15/0.3 | 0.15/0.7 | sf_1v08_m40C | 0.393 | 17.5 | 194 | 237 | 0.69 | 0.26 |
| chosen, longer pull-up | 0.7 | 0.15/0.3 | 0.15/0.7 | fs_1v08_125C | 0.411 | 13.0 | 122 | 133 | 0.86 | 0.41 |
| chosen, shorter access | 0.8 | 0.15/0.25 | 0.15/0.65 | tt_1v20_27C | 0.416 | 21.0 | 185 | 136 | 0.64 | 0.25 |
| chosen, shorter access | 0.8 | 0.15/0.25 | 0.15/0.65 | ss_1v08_m40C | 0.396 | 16.3 | 195 | 248 | 0.77 | 0.27 |
| chosen, shorter access | 0.8 | 0.15/0.25 | 0.15/0.65 | ff_1v32_125C | 0.460 | 20.3 | 219 | -88 | 0.61 | 0.05 |
| chosen, shorter access | 0.8 | 0.15/0.25 | 0.15/0.65 | sf_1v08_m40C | 0.388 | 18.4 | 210 | 180 | 0.69 | 0.22 |
| chosen, shorter access | 0.8 | 0.15/0.25 | 0.15/0.65 | fs_1v08_125C | 0.403 | 13.8 | 139 | 97 | 0.86 | 0.38 |

## Chosen sizes with the bitlines held at a fixed level

SNM in mV with both bitlines held at a fraction of VDD, in place of the clamp level.

| Bitlines | tt_1v20_27C | ss_1v08_m40C | ff_1v32_125C | sf_1v08_m40C | fs_1v08_125C |
|---|---|---|---|---|---|
| 0.32 VDD | 148 | 143 | 199 | 166 | 92 |
| 0.36 VDD | 191 | 180 | 220 | 202 | 123 |
| 0.40 VDD | 232 | 217 | 238 | 237 | 153 |
