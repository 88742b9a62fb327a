# if12t__nor2_2

Y = !(A|B)

- Function: `Y = !(A|B)`
- Size: 4.60 x 4.08 um (10 sites), area 18.77 um^2
- Layout: [picture](../../build/png/if12t__nor2_2.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nor2_2`, 2.30 x 2.72 um, area 6.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 8.48 | 8.41 | 8.52 | 4.40 |
| B | input | 7.90 | 7.81 | 7.94 | 4.44 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 71.2 | 74.2 | 55.9 | 52.0 | 146.0 | 49.5 | 0.51 | pass |
| B -> Y | combinational | 58.1 | 58.0 | 56.2 | 39.4 | 122.8 | 45.4 | 0.47 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 90.4 | 111.3 | 74.0 | 84.4 | 232.8 | 79.3 | 0.48 | pass |
| B -> Y | combinational | 72.4 | 84.1 | 73.2 | 62.6 | 197.7 | 71.5 | 0.43 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 61.6 | 53.4 | 47.2 | 37.2 | 107.0 | 34.8 | 0.58 | pass |
| B -> Y | combinational | 50.4 | 42.8 | 48.5 | 30.4 | 90.7 | 31.2 | 0.56 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 36.30 | 19.94 | 30.78 | 17.22 | 40.28 | 22.29 |
| B -> Y (combinational) | 19.13 | 11.59 | 16.30 | 8.83 | 21.18 | 11.73 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -11.15 / 11.30 | -7.58 / 8.36 | -8.71 / 9.09 | -6.15 / 6.54 | -13.12 / 13.23 | -8.44 / 9.07 |
| B | -0.34 / 0.34 | -3.43 / 4.23 | -0.26 / 0.27 | -2.94 / 4.99 | -0.42 / 0.42 | -3.72 / 5.56 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.7457 | 4.754 | 0.1462 |
| ours, largest state | 2.079 | 11.3 | 0.4584 |
| kit, mean | 0.001923 | 2.693 | 0.006459 |

## Bound

Worst ratio over arcs and corners: 0.58 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
