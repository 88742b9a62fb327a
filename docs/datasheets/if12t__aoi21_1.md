# if12t__aoi21_1

Y = !((A1&A2)|B1)

- Function: `Y = !((A1&A2)|B1)`
- Size: 4.14 x 4.08 um (9 sites), area 16.89 um^2
- Layout: [picture](../../build/png/if12t__aoi21_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__a21oi_1`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A1 | input | 4.83 | 4.78 | 4.88 | 2.35 |
| A2 | input | 5.19 | 5.14 | 5.23 | 2.32 |
| B1 | input | 4.43 | 4.39 | 4.46 | 2.32 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 97.7 | 100.3 | 87.1 | 86.1 | 215.7 | 92.1 | 0.46 | pass |
| A2 -> Y | combinational | 107.5 | 106.0 | 94.9 | 86.0 | 234.2 | 96.4 | 0.46 | pass |
| B1 -> Y | combinational | 88.9 | 84.9 | 94.1 | 82.0 | 208.7 | 62.5 | 0.43 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 125.5 | 159.1 | 115.1 | 144.9 | 350.9 | 190.4 | 0.45 | pass |
| A2 -> Y | combinational | 138.4 | 170.8 | 125.2 | 144.8 | 374.7 | 200.1 | 0.46 | pass |
| B1 -> Y | combinational | 113.1 | 126.7 | 125.0 | 133.4 | 335.9 | 103.3 | 0.38 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 83.3 | 70.0 | 72.5 | 56.7 | 155.1 | 59.0 | 0.54 | pass |
| A2 -> Y | combinational | 91.4 | 73.2 | 78.9 | 56.5 | 169.8 | 62.8 | 0.54 | pass |
| B1 -> Y | combinational | 75.4 | 61.4 | 78.2 | 57.1 | 109.3 | 44.1 | 0.69 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 -> Y (combinational) | 26.49 | 11.59 | 22.53 | 9.94 | 29.26 | 12.57 |
| A2 -> Y (combinational) | 30.98 | 15.05 | 26.22 | 12.47 | 34.37 | 16.81 |
| B1 -> Y (combinational) | 18.11 | 9.95 | 15.21 | 7.72 | 20.05 | 6.41 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 | -6.60 / 8.68 | -3.68 / 4.63 | -5.13 / 6.99 | -3.11 / 3.77 | -7.76 / 10.01 | -4.06 / 5.20 |
| A2 | -8.39 / 8.40 | -4.04 / 4.03 | -6.76 / 6.78 | -3.36 / 3.32 | -9.65 / 9.67 | -4.47 / 4.48 |
| B1 | -0.19 / 0.19 | -1.73 / 1.89 | -0.14 / 0.15 | -1.50 / 2.19 | -0.23 / 0.23 | -1.87 / 3.09 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.5171 | 3.049 | 0.1132 |
| ours, largest state | 1.085 | 6.501 | 0.2549 |
| kit, mean | 0.001652 | 2.055 | 0.003241 |

## Bound

Worst ratio over arcs and corners: 0.69 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
