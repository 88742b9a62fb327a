# if12t__oai22_1

Y = !((A1|A2)&(B1|B2))

- Function: `Y = !((A1|A2)&(B1|B2))`
- Size: 4.60 x 4.08 um (10 sites), area 18.77 um^2
- Layout: [picture](../../build/png/if12t__oai22_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__o22ai_1`, 2.30 x 2.72 um, area 6.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A1 | input | 5.05 | 4.99 | 5.10 | 2.33 |
| A2 | input | 5.47 | 5.41 | 5.51 | 2.34 |
| B1 | input | 4.59 | 4.53 | 4.62 | 2.43 |
| B2 | input | 4.60 | 4.53 | 4.63 | 2.36 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 109.7 | 118.0 | 127.5 | 101.4 | 250.3 | 117.9 | 0.47 | pass |
| A2 -> Y | combinational | 97.3 | 103.9 | 129.2 | 88.7 | 234.7 | 106.5 | 0.44 | pass |
| B1 -> Y | combinational | 127.7 | 127.0 | 141.4 | 101.5 | 219.1 | 108.5 | 0.58 | pass |
| B2 -> Y | combinational | 115.2 | 112.7 | 142.2 | 89.5 | 201.9 | 95.2 | 0.57 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 142.0 | 188.8 | 171.3 | 171.6 | 416.1 | 242.6 | 0.45 | pass |
| A2 -> Y | combinational | 125.5 | 164.2 | 173.8 | 149.2 | 390.9 | 215.8 | 0.42 | pass |
| B1 -> Y | combinational | 165.4 | 205.4 | 189.5 | 171.8 | 358.6 | 222.0 | 0.57 | pass |
| B2 -> Y | combinational | 148.6 | 180.4 | 190.7 | 150.6 | 332.5 | 192.1 | 0.54 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 93.5 | 81.7 | 105.6 | 66.4 | 169.2 | 61.0 | 0.55 | pass |
| A2 -> Y | combinational | 82.5 | 72.9 | 107.0 | 58.2 | 159.4 | 55.7 | 0.52 | pass |
| B1 -> Y | combinational | 108.5 | 87.0 | 117.3 | 66.4 | 155.2 | 57.4 | 0.70 | pass |
| B2 -> Y | combinational | 97.4 | 77.9 | 117.9 | 58.8 | 143.1 | 49.3 | 0.68 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 -> Y (combinational) | 37.23 | 20.31 | 31.41 | 16.65 | 41.49 | 19.31 |
| A2 -> Y (combinational) | 28.95 | 16.91 | 24.42 | 13.83 | 32.21 | 15.43 |
| B1 -> Y (combinational) | 42.57 | 12.82 | 35.82 | 9.44 | 47.65 | 9.25 |
| B2 -> Y (combinational) | 35.05 | 9.20 | 29.39 | 8.16 | 39.17 | 5.12 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A1 | -3.78 / 8.19 | -3.96 / 3.98 | -2.84 / 6.56 | -3.29 / 3.27 | -4.42 / 9.43 | -4.38 / 4.39 |
| A2 | -4.49 / 8.92 | -3.90 / 3.91 | -3.40 / 7.15 | -3.25 / 3.22 | -5.26 / 10.29 | -4.32 / 4.33 |
| B1 | -7.06 / 7.11 | -1.69 / 5.00 | -5.69 / 5.74 | -1.66 / 4.07 | -8.11 / 8.16 | -1.57 / 5.63 |
| B2 | -7.15 / 7.20 | -1.31 / 4.70 | -5.77 / 5.80 | -1.32 / 3.82 | -8.21 / 8.26 | -1.13 / 5.27 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.5662 | 3.571 | 0.1147 |
| ours, largest state | 2.097 | 11.31 | 0.4689 |
| kit, mean | 0.001308 | 1.875 | 0.005578 |

## Bound

Worst ratio over arcs and corners: 0.70 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
