# if12t__nand2_2

Y = !(A&B)

- Function: `Y = !(A&B)`
- Size: 1.84 x 4.08 um (4 sites), area 7.51 um^2
- Layout: [picture](../../build/png/if12t__nand2_2.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nand2_2`, 2.30 x 2.72 um, area 6.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 3.54 | 3.47 | 3.60 | 4.43 |
| B | input | 3.43 | 3.37 | 3.46 | 4.42 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 67.7 | 74.5 | 62.0 | 65.7 | 74.8 | 59.3 | 1.00 | pass |
| B -> Y | combinational | 72.8 | 77.3 | 66.8 | 65.8 | 84.1 | 64.9 | 0.92 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 82.6 | 113.6 | 79.3 | 109.4 | 109.0 | 111.6 | 1.02 | pass |
| B -> Y | combinational | 89.1 | 120.3 | 85.3 | 109.4 | 122.7 | 124.1 | 0.97 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 59.6 | 53.8 | 54.8 | 45.3 | 59.6 | 38.7 | 1.00 | pass |
| B -> Y | combinational | 64.2 | 55.2 | 58.9 | 44.4 | 66.4 | 42.9 | 0.97 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 10.28 | 9.37 | 8.78 | 8.68 | 11.19 | 9.69 |
| B -> Y (combinational) | 13.53 | 18.27 | 11.35 | 15.22 | 15.01 | 20.40 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -4.37 / 5.58 | -6.52 / 9.27 | -3.42 / 4.47 | -5.53 / 7.59 | -5.10 / 6.44 | -7.08 / 10.50 |
| B | -4.80 / 4.81 | -7.87 / 7.89 | -3.86 / 3.87 | -6.52 / 6.53 | -5.51 / 5.52 | -8.71 / 8.74 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.2984 | 1.472 | 0.0804 |
| ours, largest state | 1.178 | 5.857 | 0.3043 |
| kit, mean | 0.00246 | 3 | 0.00909 |

## Bound

Worst ratio over arcs and corners: 1.02 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
