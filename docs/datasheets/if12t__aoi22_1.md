# if12t__aoi22_1

Y = !((A1&A2)|(B1&B2))

- Function: `Y = !((A1&A2)|(B1&B2))`
- Size: 2.76 x 4.08 um (6 sites), area 11.26 um^2
- Layout: [picture](../../build/png/if12t__aoi22_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__a22oi_1`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A1 | input | 3.42 | 3.39 | 3.51 | 2.36 |
| A2 | input | 3.32 | 3.28 | 3.36 | 2.38 |
| B1 | input | 3.46 | 3.41 | 3.48 | 2.34 |
| B2 | input | 3.36 | 3.31 | 3.43 | 2.32 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 131.4 | 142.5 | 127.6 | 129.4 | 262.7 | 109.7 | 0.54 | pass |
| A2 -> Y | combinational | 142.0 | 150.4 | 137.1 | 129.7 | 272.7 | 113.7 | 0.55 | pass |
| B1 -> Y | combinational | 117.6 | 105.6 | 130.1 | 116.8 | 231.5 | 93.2 | 0.51 | pass |
| B2 -> Y | combinational | 124.5 | 108.7 | 137.0 | 116.2 | 247.0 | 97.2 | 0.50 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 169.4 | 232.2 | 168.2 | 220.8 | 416.8 | 233.8 | 0.56 | pass |
| A2 -> Y | combinational | 183.0 | 246.4 | 179.4 | 220.8 | 435.6 | 243.2 | 0.57 | pass |
| B1 -> Y | combinational | 150.5 | 167.3 | 171.3 | 198.8 | 369.6 | 193.3 | 0.45 | pass |
| B2 -> Y | combinational | 159.4 | 174.7 | 179.1 | 197.9 | 393.9 | 202.5 | 0.44 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 110.6 | 94.9 | 105.6 | 82.9 | 151.5 | 64.5 | 0.73 | pass |
| A2 -> Y | combinational | 119.6 | 99.5 | 113.4 | 83.0 | 155.9 | 68.0 | 0.77 | pass |
| B1 -> Y | combinational | 98.6 | 72.3 | 107.5 | 75.0 | 129.6 | 59.2 | 0.76 | pass |
| B2 -> Y | combinational | 104.4 | 74.0 | 113.2 | 74.5 | 138.0 | 62.5 | 0.76 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 -> Y (combinational) | 25.15 | 19.81 | 21.17 | 16.73 | 28.02 | 19.65 |
| A2 -> Y (combinational) | 28.40 | 23.11 | 23.73 | 19.11 | 31.88 | 23.69 |
| B1 -> Y (combinational) | 16.44 | 14.16 | 13.61 | 11.90 | 18.43 | 12.25 |
| B2 -> Y (combinational) | 18.61 | 17.48 | 15.34 | 14.29 | 20.98 | 16.31 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 | -3.74 / 6.03 | -3.89 / 4.70 | -2.98 / 4.83 | -3.29 / 3.83 | -4.26 / 6.95 | -4.28 / 5.30 |
| A2 | -5.13 / 5.24 | -4.26 / 4.27 | -4.13 / 4.23 | -3.54 / 3.51 | -5.90 / 6.00 | -4.74 / 4.75 |
| B1 | -4.84 / 5.73 | -3.89 / 4.73 | -3.85 / 4.60 | -3.29 / 3.86 | -5.62 / 6.61 | -4.29 / 5.33 |
| B2 | -5.18 / 5.17 | -4.08 / 4.08 | -4.17 / 4.17 | -3.39 / 3.36 | -5.94 / 5.94 | -4.53 / 4.52 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.3264 | 1.803 | 0.08196 |
| ours, largest state | 1.231 | 5.99 | 0.3304 |
| kit, mean | 0.002576 | 2.845 | 0.00485 |

## Bound

Worst ratio over arcs and corners: 0.77 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
