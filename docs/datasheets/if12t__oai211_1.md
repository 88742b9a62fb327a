# if12t__oai211_1

Y = !((A1|A2)&B1&C1)

- Function: `Y = !((A1|A2)&B1&C1)`
- Size: 3.22 x 4.08 um (7 sites), area 13.14 um^2
- Layout: [picture](../../build/png/if12t__oai211_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__o211ai_1`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A1 | input | 3.30 | 3.25 | 3.32 | 2.34 |
| A2 | input | 3.34 | 3.28 | 3.36 | 2.33 |
| B1 | input | 2.55 | 2.51 | 2.58 | 2.34 |
| C1 | input | 2.62 | 2.57 | 2.67 | 2.36 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 145.1 | 154.3 | 147.0 | 138.2 | 263.1 | 139.3 | 0.59 | pass |
| A2 -> Y | combinational | 133.9 | 135.5 | 147.4 | 121.9 | 247.9 | 122.1 | 0.55 | pass |
| B1 -> Y | combinational | 118.0 | 142.7 | 150.0 | 138.1 | 143.1 | 131.9 | 1.00 | pass |
| C1 -> Y | combinational | 109.2 | 135.1 | 141.9 | 138.1 | 132.2 | 125.4 | 1.02 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 187.2 | 260.7 | 194.1 | 239.4 | 438.8 | 314.0 | 0.59 | pass |
| A2 -> Y | combinational | 172.1 | 226.7 | 194.4 | 210.4 | 414.5 | 274.3 | 0.55 | pass |
| B1 -> Y | combinational | 150.7 | 240.0 | 198.7 | 239.7 | 219.9 | 298.9 | 0.80 | pass |
| C1 -> Y | combinational | 139.3 | 224.8 | 188.8 | 239.5 | 202.4 | 283.2 | 0.79 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 121.9 | 99.7 | 121.5 | 87.2 | 185.1 | 82.7 | 0.66 | pass |
| A2 -> Y | combinational | 111.9 | 88.3 | 121.2 | 77.1 | 175.3 | 73.0 | 0.64 | pass |
| B1 -> Y | combinational | 100.9 | 93.9 | 125.6 | 87.0 | 108.5 | 63.9 | 0.93 | pass |
| C1 -> Y | combinational | 93.5 | 89.5 | 119.0 | 87.1 | 100.6 | 60.2 | 0.93 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 -> Y (combinational) | 26.46 | 21.66 | 22.10 | 17.84 | 29.61 | 24.28 |
| A2 -> Y (combinational) | 20.82 | 18.30 | 17.36 | 15.02 | 23.23 | 20.50 |
| B1 -> Y (combinational) | 21.19 | 17.81 | 17.81 | 15.04 | 23.62 | 14.95 |
| C1 -> Y (combinational) | 18.41 | 14.79 | 15.58 | 12.77 | 20.35 | 11.40 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 | -5.00 / 5.02 | -3.96 / 3.97 | -4.03 / 4.05 | -3.28 / 3.28 | -5.73 / 5.75 | -4.38 / 4.39 |
| A2 | -5.00 / 5.01 | -3.85 / 3.85 | -4.03 / 4.04 | -3.19 / 3.18 | -5.73 / 5.74 | -4.26 / 4.26 |
| B1 | -2.78 / 2.77 | -3.94 / 4.07 | -2.22 / 2.22 | -3.26 / 3.27 | -3.21 / 3.20 | -4.38 / 4.79 |
| C1 | -2.36 / 3.39 | -3.97 / 4.80 | -1.81 / 2.70 | -3.32 / 3.91 | -2.80 / 3.94 | -4.39 / 5.41 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.2003 | 1.153 | 0.04442 |
| ours, largest state | 1.364 | 7.427 | 0.3032 |
| kit, mean | 0.0007029 | 1.121 | 0.00362 |

## Bound

Worst ratio over arcs and corners: 1.02 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
