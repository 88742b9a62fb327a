# if12t__oai21_1

Y = !((A1|A2)&B1)

- Function: `Y = !((A1|A2)&B1)`
- Size: 3.22 x 4.08 um (7 sites), area 13.14 um^2
- Layout: [picture](../../build/png/if12t__oai21_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__o21ai_1`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A1 | input | 5.01 | 4.95 | 5.08 | 2.33 |
| A2 | input | 4.80 | 4.72 | 4.84 | 2.46 |
| B1 | input | 3.25 | 3.20 | 3.31 | 2.00 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 107.9 | 105.9 | 98.9 | 81.9 | 214.9 | 103.5 | 0.50 | pass |
| A2 -> Y | combinational | 95.5 | 89.4 | 98.5 | 67.9 | 202.0 | 89.5 | 0.47 | pass |
| B1 -> Y | combinational | 81.6 | 92.9 | 102.1 | 81.8 | 133.1 | 96.8 | 0.70 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 138.9 | 169.2 | 130.6 | 137.8 | 353.3 | 211.6 | 0.48 | pass |
| A2 -> Y | combinational | 122.1 | 140.6 | 130.6 | 113.6 | 333.2 | 181.8 | 0.42 | pass |
| B1 -> Y | combinational | 101.5 | 145.4 | 133.8 | 137.6 | 220.0 | 194.6 | 0.66 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 91.7 | 73.2 | 82.0 | 53.9 | 153.0 | 66.7 | 0.60 | pass |
| A2 -> Y | combinational | 80.7 | 62.8 | 81.8 | 45.1 | 144.3 | 58.4 | 0.56 | pass |
| B1 -> Y | combinational | 72.3 | 65.7 | 89.2 | 54.0 | 98.3 | 48.8 | 0.74 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 -> Y (combinational) | 30.29 | 14.45 | 25.55 | 11.92 | 33.57 | 16.17 |
| A2 -> Y (combinational) | 21.17 | 11.19 | 17.89 | 9.29 | 23.26 | 12.46 |
| B1 -> Y (combinational) | 22.25 | 8.36 | 18.84 | 7.45 | 24.58 | 4.33 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 | -7.81 / 7.84 | -3.97 / 3.99 | -6.29 / 6.32 | -3.31 / 3.30 | -8.96 / 8.99 | -4.39 / 4.40 |
| A2 | -7.72 / 7.73 | -4.24 / 4.24 | -6.23 / 6.24 | -3.51 / 3.49 | -8.86 / 8.87 | -4.71 / 4.72 |
| B1 | 0.04 / 4.78 | -1.66 / 3.84 | 0.37 / 3.83 | -1.49 / 3.05 | -0.19 / 5.52 | -1.77 / 4.47 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.3995 | 2.265 | 0.09077 |
| ours, largest state | 1.627 | 8.532 | 0.3823 |
| kit, mean | 0.001047 | 2.221 | 0.002581 |

## Bound

Worst ratio over arcs and corners: 0.74 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
