# if12t__oai211_1

Y = !((A1|A2)&B1&C1)

- Function: `Y = !((A1|A2)&B1&C1)`
- Size: 5.06 x 4.08 um (11 sites), area 20.64 um^2
- Layout: [picture](../../build/png/if12t__oai211_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__o211ai_1`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A1 | input | 5.40 | 5.34 | 5.47 | 2.34 |
| A2 | input | 5.23 | 5.16 | 5.31 | 2.33 |
| B1 | input | 4.32 | 4.25 | 4.39 | 2.34 |
| C1 | input | 4.15 | 4.08 | 4.22 | 2.36 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 120.6 | 135.9 | 112.8 | 111.1 | 263.1 | 139.3 | 0.52 | pass |
| A2 -> Y | combinational | 108.7 | 115.1 | 112.7 | 93.6 | 247.9 | 122.1 | 0.46 | pass |
| B1 -> Y | combinational | 96.0 | 124.8 | 115.5 | 111.1 | 143.1 | 131.9 | 0.87 | pass |
| C1 -> Y | combinational | 85.9 | 114.7 | 106.4 | 111.0 | 132.2 | 125.4 | 0.87 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 153.7 | 231.2 | 147.4 | 193.2 | 438.8 | 314.0 | 0.53 | pass |
| A2 -> Y | combinational | 137.6 | 193.1 | 147.7 | 161.2 | 414.5 | 274.3 | 0.47 | pass |
| B1 -> Y | combinational | 124.1 | 211.1 | 156.8 | 193.2 | 219.9 | 298.9 | 0.71 | pass |
| C1 -> Y | combinational | 110.8 | 191.7 | 145.5 | 192.9 | 202.4 | 283.2 | 0.68 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 103.1 | 88.5 | 94.0 | 71.9 | 185.1 | 82.7 | 0.56 | pass |
| A2 -> Y | combinational | 92.5 | 75.8 | 93.9 | 61.0 | 175.3 | 73.0 | 0.53 | pass |
| B1 -> Y | combinational | 77.4 | 83.2 | 89.7 | 71.8 | 108.5 | 63.9 | 0.77 | pass |
| C1 -> Y | combinational | 69.6 | 76.9 | 82.9 | 71.6 | 100.6 | 60.2 | 0.76 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 -> Y (combinational) | 37.51 | 21.66 | 30.98 | 17.84 | 42.33 | 24.28 |
| A2 -> Y (combinational) | 28.72 | 18.30 | 23.58 | 15.02 | 32.37 | 20.50 |
| B1 -> Y (combinational) | 30.33 | 17.81 | 25.21 | 15.04 | 34.10 | 14.95 |
| C1 -> Y (combinational) | 25.39 | 14.79 | 21.32 | 12.77 | 28.29 | 11.40 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 | -7.75 / 7.79 | -3.96 / 3.97 | -6.25 / 6.28 | -3.28 / 3.28 | -8.89 / 8.93 | -4.38 / 4.39 |
| A2 | -7.72 / 7.74 | -3.85 / 3.85 | -6.23 / 6.24 | -3.19 / 3.18 | -8.85 / 8.88 | -4.26 / 4.26 |
| B1 | -4.49 / 4.49 | -3.94 / 4.07 | -3.56 / 3.56 | -3.26 / 3.27 | -5.25 / 5.25 | -4.38 / 4.79 |
| C1 | -3.06 / 5.27 | -3.97 / 4.80 | -2.36 / 4.16 | -3.32 / 3.91 | -3.67 / 6.17 | -4.39 / 5.41 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.2427 | 1.627 | 0.0505 |
| ours, largest state | 1.814 | 11.13 | 0.3613 |
| kit, mean | 0.0007029 | 1.121 | 0.00362 |

## Bound

Worst ratio over arcs and corners: 0.87 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
