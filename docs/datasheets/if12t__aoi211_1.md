# if12t__aoi211_1

Y = !((A1&A2)|B1|C1)

- Function: `Y = !((A1&A2)|B1|C1)`
- Size: 6.44 x 4.08 um (14 sites), area 26.28 um^2
- Layout: [picture](../../build/png/if12t__aoi211_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__a211oi_1`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A1 | input | 5.91 | 5.85 | 5.98 | 2.42 |
| A2 | input | 5.81 | 5.75 | 5.87 | 2.38 |
| B1 | input | 5.58 | 5.54 | 5.63 | 2.41 |
| C1 | input | 5.57 | 5.52 | 5.62 | 2.36 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 130.5 | 132.4 | 118.0 | 119.6 | 338.9 | 97.6 | 0.39 | pass |
| A2 -> Y | combinational | 142.8 | 139.1 | 128.6 | 119.6 | 370.2 | 101.7 | 0.39 | pass |
| B1 -> Y | combinational | 129.8 | 122.7 | 128.3 | 114.5 | 351.1 | 68.1 | 0.37 | pass |
| C1 -> Y | combinational | 102.7 | 95.4 | 126.1 | 93.5 | 312.7 | 64.9 | 0.33 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 172.7 | 217.3 | 159.4 | 201.9 | 577.9 | 202.6 | 0.38 | pass |
| A2 -> Y | combinational | 189.4 | 230.6 | 173.5 | 202.2 | 622.9 | 212.1 | 0.37 | pass |
| B1 -> Y | combinational | 171.4 | 189.8 | 173.0 | 189.1 | 593.8 | 112.7 | 0.32 | pass |
| C1 -> Y | combinational | 134.3 | 144.6 | 171.2 | 153.8 | 529.9 | 107.8 | 0.27 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 108.8 | 89.5 | 95.7 | 77.8 | 232.6 | 62.5 | 0.47 | pass |
| A2 -> Y | combinational | 118.6 | 93.1 | 104.1 | 78.0 | 256.9 | 66.2 | 0.46 | pass |
| B1 -> Y | combinational | 107.5 | 86.0 | 104.0 | 77.4 | 184.6 | 48.4 | 0.58 | pass |
| C1 -> Y | combinational | 84.8 | 68.1 | 101.1 | 63.5 | 166.5 | 46.1 | 0.51 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 -> Y (combinational) | 48.65 | 17.41 | 41.25 | 14.63 | 54.14 | 19.01 |
| A2 -> Y (combinational) | 53.56 | 20.74 | 45.35 | 17.20 | 59.68 | 23.13 |
| B1 -> Y (combinational) | 38.87 | 16.26 | 32.91 | 13.37 | 43.04 | 14.45 |
| C1 -> Y (combinational) | 25.62 | 11.72 | 21.73 | 9.79 | 28.08 | 9.46 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 | -8.38 / 11.28 | -3.60 / 4.52 | -6.44 / 9.06 | -3.03 / 3.68 | -9.89 / 12.96 | -3.96 / 5.07 |
| A2 | -10.55 / 10.57 | -4.02 / 4.02 | -8.52 / 8.52 | -3.34 / 3.32 | -12.10 / 12.12 | -4.46 / 4.46 |
| B1 | -8.28 / 8.44 | -3.74 / 3.90 | -6.41 / 6.80 | -3.00 / 3.22 | -9.80 / 9.93 | -4.19 / 4.30 |
| C1 | -0.29 / 0.29 | -1.71 / 2.61 | -0.22 / 0.23 | -1.47 / 2.16 | -0.36 / 0.36 | -1.85 / 2.90 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.4939 | 3.418 | 0.09162 |
| ours, largest state | 1.568 | 9.128 | 0.3491 |
| kit, mean | 0.0009782 | 1.349 | 0.003276 |

## Bound

Worst ratio over arcs and corners: 0.58 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
