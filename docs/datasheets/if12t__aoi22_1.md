# if12t__aoi22_1

Y = !((A1&A2)|(B1&B2))

- Function: `Y = !((A1&A2)|(B1&B2))`
- Size: 4.60 x 4.08 um (10 sites), area 18.77 um^2
- Kit cell: `sky130_fd_sc_hd__a22oi_1`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A1 | input | 4.74 | 4.68 | 4.77 | 2.36 |
| A2 | input | 5.40 | 5.34 | 5.44 | 2.38 |
| B1 | input | 4.81 | 4.75 | 4.85 | 2.34 |
| B2 | input | 5.09 | 5.03 | 5.13 | 2.32 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 116.4 | 119.6 | 106.9 | 101.6 | 262.7 | 109.7 | 0.46 | pass |
| A2 -> Y | combinational | 127.1 | 125.8 | 115.1 | 101.6 | 272.7 | 113.7 | 0.47 | pass |
| B1 -> Y | combinational | 99.6 | 85.2 | 107.8 | 85.1 | 231.5 | 93.2 | 0.43 | pass |
| B2 -> Y | combinational | 107.8 | 88.9 | 114.7 | 85.1 | 247.0 | 97.2 | 0.44 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 150.5 | 191.8 | 141.9 | 172.1 | 416.8 | 233.8 | 0.46 | pass |
| A2 -> Y | combinational | 164.8 | 204.2 | 152.1 | 172.1 | 435.6 | 243.2 | 0.47 | pass |
| B1 -> Y | combinational | 127.9 | 132.0 | 143.5 | 144.0 | 369.6 | 193.3 | 0.36 | pass |
| B2 -> Y | combinational | 138.5 | 140.0 | 151.9 | 144.1 | 393.9 | 202.5 | 0.36 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 99.0 | 82.6 | 88.9 | 66.3 | 151.5 | 64.5 | 0.65 | pass |
| A2 -> Y | combinational | 107.7 | 86.1 | 95.7 | 66.3 | 155.9 | 68.0 | 0.69 | pass |
| B1 -> Y | combinational | 84.2 | 60.9 | 89.2 | 56.3 | 129.6 | 59.2 | 0.65 | pass |
| B2 -> Y | combinational | 91.0 | 62.9 | 95.1 | 55.9 | 138.0 | 62.5 | 0.66 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 -> Y (combinational) | 36.87 | 19.81 | 31.20 | 16.73 | 40.87 | 19.65 |
| A2 -> Y (combinational) | 41.45 | 23.11 | 34.96 | 19.11 | 46.08 | 23.69 |
| B1 -> Y (combinational) | 23.30 | 14.16 | 19.57 | 11.90 | 25.74 | 12.25 |
| B2 -> Y (combinational) | 26.73 | 17.48 | 22.32 | 14.29 | 29.73 | 16.31 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 | -6.20 / 8.37 | -3.89 / 4.70 | -4.78 / 6.72 | -3.29 / 3.83 | -7.29 / 9.65 | -4.28 / 5.30 |
| A2 | -8.18 / 8.20 | -4.26 / 4.27 | -6.58 / 6.60 | -3.54 / 3.51 | -9.40 / 9.43 | -4.74 / 4.75 |
| B1 | -6.77 / 8.14 | -3.89 / 4.73 | -5.37 / 6.54 | -3.29 / 3.86 | -7.84 / 9.39 | -4.29 / 5.33 |
| B2 | -7.60 / 7.61 | -4.08 / 4.08 | -6.13 / 6.14 | -3.39 / 3.36 | -8.72 / 8.75 | -4.53 / 4.52 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.5661 | 3.429 | 0.1191 |
| ours, largest state | 2.133 | 11.34 | 0.4895 |
| kit, mean | 0.002576 | 2.845 | 0.00485 |

## Bound

Worst ratio over arcs and corners: 0.69 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
