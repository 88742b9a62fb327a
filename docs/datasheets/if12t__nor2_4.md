# if12t__nor2_4

Y = !(A|B)

- Function: `Y = !(A|B)`
- Size: 3.68 x 4.08 um (8 sites), area 15.01 um^2
- Layout: [picture](../../build/png/if12t__nor2_4.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nor2_4`, 4.14 x 2.72 um, area 11.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 8.56 | 8.45 | 8.65 | 8.73 |
| B | input | 8.71 | 8.57 | 8.85 | 8.69 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 66.1 | 68.4 | 49.8 | 46.1 | 118.8 | 41.7 | 0.58 | pass |
| B -> Y | combinational | 54.2 | 53.8 | 50.4 | 34.7 | 95.8 | 36.6 | 0.57 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 83.4 | 99.1 | 65.7 | 73.2 | 187.9 | 64.7 | 0.53 | pass |
| B -> Y | combinational | 67.3 | 75.4 | 65.1 | 53.3 | 151.9 | 56.8 | 0.50 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 56.6 | 49.7 | 41.6 | 33.3 | 87.5 | 28.2 | 0.65 | pass |
| B -> Y | combinational | 46.4 | 39.9 | 43.4 | 27.4 | 71.5 | 23.2 | 0.65 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 40.46 | 38.54 | 34.32 | 33.27 | 44.78 | 41.82 |
| B -> Y (combinational) | 21.33 | 22.72 | 18.32 | 17.64 | 23.40 | 26.01 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -12.62 / 12.77 | -15.02 / 16.60 | -9.85 / 10.22 | -12.10 / 13.00 | -14.83 / 14.95 | -16.73 / 19.08 |
| B | -0.32 / 0.32 | -6.79 / 8.07 | -0.24 / 0.25 | -5.84 / 9.23 | -0.39 / 0.39 | -7.34 / 7.50 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.6558 | 3.741 | 0.1566 |
| ours, largest state | 1.847 | 8.985 | 0.4957 |
| kit, mean | 0.002703 | 4.279 | 0.01287 |

## Bound

Worst ratio over arcs and corners: 0.65 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
