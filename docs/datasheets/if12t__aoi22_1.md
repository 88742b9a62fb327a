# if12t__aoi22_1

Y = !((A1&A2)|(B1&B2))

- Function: `Y = !((A1&A2)|(B1&B2))`
- Size: 4.60 x 4.08 um (10 sites), area 18.77 um^2
- Layout: [picture](../../build/png/if12t__aoi22_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__a22oi_1`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A1 | input | 4.72 | 4.67 | 4.77 | 2.36 |
| A2 | input | 5.39 | 5.34 | 5.43 | 2.38 |
| B1 | input | 4.80 | 4.74 | 4.85 | 2.34 |
| B2 | input | 5.07 | 5.02 | 5.12 | 2.32 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 116.2 | 119.5 | 106.6 | 101.4 | 262.7 | 109.7 | 0.45 | pass |
| A2 -> Y | combinational | 126.8 | 125.5 | 114.8 | 101.5 | 272.7 | 113.7 | 0.46 | pass |
| B1 -> Y | combinational | 99.4 | 85.2 | 107.6 | 84.9 | 231.5 | 93.2 | 0.43 | pass |
| B2 -> Y | combinational | 107.4 | 88.6 | 114.5 | 85.0 | 247.0 | 97.2 | 0.43 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 150.3 | 191.7 | 141.6 | 171.7 | 416.8 | 233.8 | 0.46 | pass |
| A2 -> Y | combinational | 164.4 | 203.9 | 151.8 | 171.9 | 435.6 | 243.2 | 0.47 | pass |
| B1 -> Y | combinational | 127.6 | 131.9 | 143.2 | 143.8 | 369.6 | 193.3 | 0.36 | pass |
| B2 -> Y | combinational | 138.1 | 139.6 | 151.4 | 143.8 | 393.9 | 202.5 | 0.35 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 98.8 | 82.5 | 88.7 | 66.2 | 151.5 | 64.5 | 0.65 | pass |
| A2 -> Y | combinational | 107.5 | 85.9 | 95.5 | 66.3 | 155.9 | 68.0 | 0.69 | pass |
| B1 -> Y | combinational | 84.0 | 60.8 | 89.0 | 56.2 | 129.6 | 59.2 | 0.65 | pass |
| B2 -> Y | combinational | 90.7 | 62.7 | 94.9 | 55.9 | 138.0 | 62.5 | 0.66 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 -> Y (combinational) | 36.76 | 19.81 | 31.12 | 16.73 | 40.74 | 19.65 |
| A2 -> Y (combinational) | 41.34 | 23.11 | 34.87 | 19.11 | 45.95 | 23.69 |
| B1 -> Y (combinational) | 23.19 | 14.16 | 19.48 | 11.90 | 25.60 | 12.25 |
| B2 -> Y (combinational) | 26.61 | 17.48 | 22.23 | 14.29 | 29.58 | 16.31 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 | -6.26 / 8.35 | -3.89 / 4.70 | -4.82 / 6.71 | -3.29 / 3.83 | -7.36 / 9.63 | -4.28 / 5.30 |
| A2 | -8.18 / 8.19 | -4.26 / 4.27 | -6.59 / 6.60 | -3.54 / 3.51 | -9.41 / 9.43 | -4.74 / 4.75 |
| B1 | -6.87 / 8.11 | -3.89 / 4.73 | -5.44 / 6.52 | -3.29 / 3.86 | -7.97 / 9.34 | -4.29 / 5.33 |
| B2 | -7.61 / 7.61 | -4.08 / 4.08 | -6.14 / 6.13 | -3.39 / 3.36 | -8.74 / 8.73 | -4.53 / 4.52 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.5661 | 3.429 | 0.1191 |
| ours, largest state | 2.133 | 11.34 | 0.4895 |
| kit, mean | 0.002576 | 2.845 | 0.00485 |

## Bound

Worst ratio over arcs and corners: 0.69 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
