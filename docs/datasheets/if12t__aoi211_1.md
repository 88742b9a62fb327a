# if12t__aoi211_1

Y = !((A1&A2)|B1|C1)

- Function: `Y = !((A1&A2)|B1|C1)`
- Size: 2.76 x 4.08 um (6 sites), area 11.26 um^2
- Layout: [picture](../../build/png/if12t__aoi211_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__a211oi_1`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A1 | input | 3.05 | 3.01 | 3.07 | 2.42 |
| A2 | input | 3.03 | 2.99 | 3.06 | 2.38 |
| B1 | input | 3.13 | 3.08 | 3.15 | 2.41 |
| C1 | input | 3.17 | 3.11 | 3.18 | 2.36 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 183.0 | 191.6 | 188.2 | 189.4 | 338.9 | 97.6 | 0.57 | pass |
| A2 -> Y | combinational | 190.9 | 194.5 | 195.3 | 189.4 | 370.2 | 101.7 | 0.53 | pass |
| B1 -> Y | combinational | 177.2 | 107.1 | 195.3 | 98.7 | 351.1 | 68.1 | 0.50 | pass |
| C1 -> Y | combinational | 152.0 | 92.6 | 194.9 | 86.9 | 312.7 | 64.9 | 0.49 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 237.6 | 346.9 | 250.6 | 347.1 | 577.9 | 202.6 | 0.60 | pass |
| A2 -> Y | combinational | 247.7 | 355.0 | 259.4 | 347.4 | 622.9 | 212.1 | 0.57 | pass |
| B1 -> Y | combinational | 232.0 | 170.7 | 259.1 | 169.0 | 593.8 | 112.7 | 0.39 | pass |
| C1 -> Y | combinational | 198.6 | 145.3 | 259.1 | 148.0 | 529.9 | 107.8 | 0.37 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 149.4 | 124.6 | 152.0 | 121.6 | 232.6 | 62.5 | 0.64 | pass |
| A2 -> Y | combinational | 155.7 | 125.7 | 158.4 | 121.7 | 256.9 | 66.2 | 0.61 | pass |
| B1 -> Y | combinational | 145.0 | 75.8 | 158.2 | 66.8 | 184.6 | 48.4 | 0.79 | pass |
| C1 -> Y | combinational | 124.5 | 66.5 | 157.5 | 59.3 | 166.5 | 46.1 | 0.75 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 -> Y (combinational) | 25.85 | 17.41 | 21.12 | 14.63 | 28.18 | 19.01 |
| A2 -> Y (combinational) | 27.43 | 20.74 | 22.29 | 17.20 | 30.01 | 23.13 |
| B1 -> Y (combinational) | 19.65 | 16.26 | 16.18 | 13.37 | 21.63 | 14.45 |
| C1 -> Y (combinational) | 13.42 | 11.72 | 11.08 | 9.79 | 14.82 | 9.46 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 | -4.88 / 5.56 | -3.60 / 4.52 | -3.92 / 4.47 | -3.03 / 3.68 | -5.69 / 6.41 | -3.96 / 5.07 |
| A2 | -5.18 / 5.19 | -4.02 / 4.02 | -4.18 / 4.18 | -3.34 / 3.32 | -5.95 / 5.95 | -4.46 / 4.46 |
| B1 | -4.04 / 4.19 | -3.74 / 3.90 | -3.13 / 3.32 | -3.00 / 3.22 | -4.76 / 4.84 | -4.19 / 4.30 |
| C1 | -0.10 / 0.10 | -1.71 / 2.61 | -0.08 / 0.08 | -1.47 / 2.16 | -0.12 / 0.12 | -1.85 / 2.90 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.1913 | 1.185 | 0.04378 |
| ours, largest state | 0.6122 | 3.15 | 0.1636 |
| kit, mean | 0.0009782 | 1.349 | 0.003276 |

## Bound

Worst ratio over arcs and corners: 0.79 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
