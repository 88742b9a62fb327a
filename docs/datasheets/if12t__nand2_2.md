# if12t__nand2_2

Y = !(A&B)

- Function: `Y = !(A&B)`
- Size: 2.76 x 4.08 um (6 sites), area 11.26 um^2
- Layout: [picture](../../build/png/if12t__nand2_2.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nand2_2`, 2.30 x 2.72 um, area 6.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 5.82 | 5.73 | 5.90 | 4.43 |
| B | input | 5.93 | 5.83 | 6.00 | 4.42 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 54.0 | 60.3 | 44.1 | 48.0 | 74.8 | 59.3 | 0.81 | pass |
| B -> Y | combinational | 59.6 | 64.3 | 48.2 | 47.7 | 84.1 | 64.9 | 0.76 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 65.1 | 90.8 | 55.0 | 79.7 | 109.0 | 111.6 | 0.81 | pass |
| B -> Y | combinational | 72.0 | 99.5 | 60.7 | 79.8 | 122.7 | 124.1 | 0.80 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 48.2 | 43.5 | 40.3 | 34.4 | 59.6 | 38.7 | 0.81 | pass |
| B -> Y | combinational | 53.3 | 45.4 | 43.9 | 32.8 | 66.4 | 42.9 | 0.80 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 15.09 | 9.37 | 12.91 | 8.68 | 16.56 | 9.69 |
| B -> Y (combinational) | 20.81 | 18.27 | 17.43 | 15.22 | 23.21 | 20.40 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -6.63 / 9.16 | -6.52 / 9.27 | -5.27 / 7.34 | -5.53 / 7.59 | -7.69 / 10.58 | -7.08 / 10.50 |
| B | -7.96 / 8.03 | -7.87 / 7.89 | -6.42 / 6.46 | -6.52 / 6.53 | -9.14 / 9.21 | -8.71 / 8.74 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.5499 | 2.857 | 0.1361 |
| ours, largest state | 2.169 | 11.38 | 0.5097 |
| kit, mean | 0.00246 | 3 | 0.00909 |

## Bound

Worst ratio over arcs and corners: 0.81 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
