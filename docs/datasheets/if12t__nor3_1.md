# if12t__nor3_1

Y = !(A|B|C)

- Function: `Y = !(A|B|C)`
- Size: 5.06 x 4.08 um (11 sites), area 20.64 um^2
- Layout: [picture](../../build/png/if12t__nor3_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nor3_1`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 5.06 | 5.03 | 5.10 | 2.44 |
| B | input | 5.08 | 5.05 | 5.12 | 2.38 |
| C | input | 5.27 | 5.23 | 5.31 | 2.32 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 132.3 | 129.3 | 126.7 | 113.7 | 312.5 | 72.1 | 0.42 | pass |
| B -> Y | combinational | 123.4 | 114.9 | 126.6 | 95.1 | 299.8 | 68.5 | 0.41 | pass |
| C -> Y | combinational | 96.2 | 91.1 | 124.1 | 76.6 | 263.2 | 65.2 | 0.37 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 175.2 | 202.4 | 171.2 | 185.0 | 536.4 | 123.1 | 0.38 | pass |
| B -> Y | combinational | 162.7 | 177.3 | 170.9 | 155.1 | 512.0 | 114.7 | 0.35 | pass |
| C -> Y | combinational | 125.5 | 137.8 | 168.7 | 124.1 | 452.1 | 108.7 | 0.30 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 110.9 | 89.6 | 103.2 | 77.7 | 215.6 | 51.6 | 0.51 | pass |
| B -> Y | combinational | 103.3 | 80.7 | 103.1 | 65.1 | 206.0 | 49.1 | 0.50 | pass |
| C -> Y | combinational | 80.3 | 65.2 | 100.4 | 52.9 | 182.0 | 46.4 | 0.44 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 39.53 | 16.23 | 33.51 | 13.70 | 44.01 | 17.98 |
| B -> Y (combinational) | 29.48 | 13.26 | 25.06 | 11.11 | 32.60 | 14.67 |
| C -> Y (combinational) | 17.65 | 8.85 | 15.09 | 7.61 | 19.26 | 9.49 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -6.67 / 6.69 | -3.63 / 4.07 | -5.18 / 5.24 | -2.96 / 3.36 | -7.90 / 7.91 | -4.09 / 4.48 |
| B | -7.15 / 7.38 | -3.62 / 3.80 | -5.50 / 6.01 | -2.89 / 3.15 | -8.50 / 8.71 | -4.05 / 4.19 |
| C | -0.26 / 0.26 | -1.71 / 2.56 | -0.20 / 0.21 | -1.47 / 2.12 | -0.32 / 0.32 | -1.84 / 2.85 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.3464 | 2.596 | 0.05805 |
| ours, largest state | 1.506 | 8.457 | 0.3139 |
| kit, mean | 0.0009252 | 1.174 | 0.003283 |

## Bound

Worst ratio over arcs and corners: 0.51 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
