# if12t__aoi21_1

Y = !((A1&A2)|B1)

- Function: `Y = !((A1&A2)|B1)`
- Size: 2.30 x 4.08 um (5 sites), area 9.38 um^2
- Layout: [picture](../../build/png/if12t__aoi21_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__a21oi_1`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A1 | input | 2.63 | 2.58 | 2.66 | 2.35 |
| A2 | input | 2.66 | 2.63 | 2.69 | 2.32 |
| B1 | input | 2.72 | 2.68 | 2.75 | 2.32 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 144.2 | 157.2 | 152.8 | 157.4 | 215.7 | 92.1 | 0.73 | pass |
| A2 -> Y | combinational | 151.4 | 160.5 | 159.3 | 157.5 | 234.2 | 96.4 | 0.69 | pass |
| B1 -> Y | combinational | 134.7 | 88.0 | 159.0 | 83.7 | 208.7 | 62.5 | 0.65 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 186.5 | 278.5 | 201.7 | 288.7 | 350.9 | 190.4 | 0.79 | pass |
| A2 -> Y | combinational | 195.6 | 287.4 | 209.3 | 289.3 | 374.7 | 200.1 | 0.77 | pass |
| B1 -> Y | combinational | 173.4 | 137.3 | 208.9 | 142.6 | 335.9 | 103.3 | 0.52 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 122.8 | 104.1 | 127.5 | 101.3 | 155.1 | 59.0 | 0.79 | pass |
| A2 -> Y | combinational | 128.7 | 105.5 | 133.1 | 101.3 | 169.8 | 62.8 | 0.76 | pass |
| B1 -> Y | combinational | 113.9 | 63.4 | 132.7 | 57.6 | 109.3 | 44.1 | 1.04 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 -> Y (combinational) | 15.64 | 11.59 | 13.23 | 9.94 | 17.44 | 12.57 |
| A2 -> Y (combinational) | 17.26 | 15.05 | 14.50 | 12.47 | 19.37 | 16.81 |
| B1 -> Y (combinational) | 11.11 | 9.95 | 9.27 | 7.72 | 12.40 | 6.41 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 | -3.73 / 4.37 | -3.68 / 4.63 | -2.96 / 3.51 | -3.11 / 3.77 | -4.32 / 5.04 | -4.06 / 5.20 |
| A2 | -4.08 / 4.08 | -4.04 / 4.03 | -3.29 / 3.29 | -3.36 / 3.32 | -4.68 / 4.69 | -4.47 / 4.48 |
| B1 | -0.12 / 0.12 | -1.73 / 1.89 | -0.09 / 0.09 | -1.50 / 2.19 | -0.14 / 0.14 | -1.87 / 3.09 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.262 | 1.528 | 0.05943 |
| ours, largest state | 0.5468 | 3.253 | 0.1299 |
| kit, mean | 0.001652 | 2.055 | 0.003241 |

## Bound

Worst ratio over arcs and corners: 1.04 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
