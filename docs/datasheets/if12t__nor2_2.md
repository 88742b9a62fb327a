# if12t__nor2_2

Y = !(A|B)

- Function: `Y = !(A|B)`
- Size: 3.68 x 4.08 um (8 sites), area 15.01 um^2
- Layout: [picture](../../build/png/if12t__nor2_2.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nor2_2`, 2.30 x 2.72 um, area 6.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 7.51 | 7.42 | 7.59 | 4.40 |
| B | input | 7.66 | 7.54 | 7.77 | 4.44 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 70.0 | 73.2 | 55.2 | 51.7 | 146.0 | 49.5 | 0.50 | pass |
| B -> Y | combinational | 58.0 | 58.0 | 55.5 | 39.4 | 122.8 | 45.4 | 0.47 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 88.6 | 109.6 | 72.8 | 83.9 | 232.8 | 79.3 | 0.47 | pass |
| B -> Y | combinational | 72.3 | 84.1 | 72.2 | 62.6 | 197.7 | 71.5 | 0.43 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 60.1 | 52.7 | 46.1 | 37.0 | 107.0 | 34.8 | 0.56 | pass |
| B -> Y | combinational | 49.7 | 42.7 | 47.5 | 30.3 | 90.7 | 31.2 | 0.55 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 35.55 | 19.94 | 30.14 | 17.22 | 39.37 | 22.29 |
| B -> Y (combinational) | 19.04 | 11.59 | 16.31 | 8.83 | 20.90 | 11.73 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -10.92 / 11.07 | -7.58 / 8.36 | -8.54 / 8.89 | -6.15 / 6.54 | -12.85 / 12.96 | -8.44 / 9.07 |
| B | -0.29 / 0.29 | -3.43 / 4.23 | -0.22 / 0.23 | -2.94 / 4.99 | -0.36 / 0.36 | -3.72 / 5.56 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.6161 | 3.631 | 0.1388 |
| ours, largest state | 1.728 | 8.7 | 0.4368 |
| kit, mean | 0.001923 | 2.693 | 0.006459 |

## Bound

Worst ratio over arcs and corners: 0.56 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
