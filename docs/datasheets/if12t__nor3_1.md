# if12t__nor3_1

Y = !(A|B|C)

- Function: `Y = !(A|B|C)`
- Size: 3.68 x 4.08 um (8 sites), area 15.01 um^2
- Layout: [picture](../../build/png/if12t__nor3_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nor3_1`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 4.80 | 4.76 | 4.84 | 2.44 |
| B | input | 5.17 | 5.15 | 5.22 | 2.38 |
| C | input | 5.00 | 4.96 | 5.06 | 2.32 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 125.9 | 125.7 | 116.7 | 108.9 | 312.5 | 72.1 | 0.40 | pass |
| B -> Y | combinational | 116.3 | 110.6 | 116.6 | 89.5 | 299.8 | 68.5 | 0.39 | pass |
| C -> Y | combinational | 89.7 | 86.8 | 113.7 | 71.4 | 263.2 | 65.2 | 0.34 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 165.0 | 196.2 | 155.8 | 175.9 | 536.4 | 123.1 | 0.37 | pass |
| B -> Y | combinational | 151.7 | 169.5 | 155.7 | 144.8 | 512.0 | 114.7 | 0.33 | pass |
| C -> Y | combinational | 115.5 | 130.0 | 153.1 | 114.7 | 452.1 | 108.7 | 0.29 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 104.8 | 87.4 | 94.4 | 74.7 | 215.6 | 51.6 | 0.49 | pass |
| B -> Y | combinational | 96.7 | 78.1 | 94.5 | 61.6 | 206.0 | 49.1 | 0.47 | pass |
| C -> Y | combinational | 74.6 | 62.5 | 91.9 | 50.0 | 182.0 | 46.4 | 0.41 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 36.97 | 16.23 | 31.17 | 13.70 | 41.38 | 17.98 |
| B -> Y (combinational) | 26.34 | 13.26 | 22.19 | 11.11 | 29.37 | 14.67 |
| C -> Y (combinational) | 14.44 | 8.85 | 12.20 | 7.61 | 15.95 | 9.49 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -6.43 / 6.44 | -3.63 / 4.07 | -4.98 / 5.02 | -2.96 / 3.36 | -7.64 / 7.64 | -4.09 / 4.48 |
| B | -7.10 / 7.28 | -3.62 / 3.80 | -5.47 / 5.88 | -2.89 / 3.15 | -8.43 / 8.61 | -4.05 / 4.19 |
| C | -0.30 / 0.30 | -1.71 / 2.56 | -0.23 / 0.23 | -1.47 / 2.12 | -0.36 / 0.36 | -1.84 / 2.85 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.2622 | 1.746 | 0.05389 |
| ours, largest state | 1.159 | 5.813 | 0.2945 |
| kit, mean | 0.0009252 | 1.174 | 0.003283 |

## Bound

Worst ratio over arcs and corners: 0.49 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
