# if12t__nand2_1

Y = !(A&B)

- Function: `Y = !(A&B)`
- Size: 1.84 x 4.08 um (4 sites), area 7.51 um^2
- Layout: [picture](../../build/png/if12t__nand2_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nand2_1`, 1.38 x 2.72 um, area 3.75 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 3.12 | 3.06 | 3.17 | 2.31 |
| B | input | 3.02 | 2.97 | 3.05 | 2.32 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 76.8 | 79.5 | 74.8 | 72.6 | 99.5 | 81.8 | 0.80 | pass |
| B -> Y | combinational | 82.6 | 82.3 | 80.3 | 72.9 | 106.6 | 85.4 | 0.78 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 94.5 | 122.0 | 96.3 | 121.4 | 149.3 | 168.6 | 0.72 | pass |
| B -> Y | combinational | 101.7 | 128.7 | 103.3 | 121.2 | 159.3 | 177.7 | 0.72 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 68.3 | 56.8 | 66.2 | 49.4 | 77.7 | 52.0 | 0.88 | pass |
| B -> Y | combinational | 73.5 | 58.2 | 71.3 | 48.7 | 83.2 | 55.1 | 0.88 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 9.13 | 6.09 | 7.77 | 5.39 | 9.96 | 6.12 |
| B -> Y (combinational) | 12.04 | 9.33 | 10.06 | 7.70 | 13.38 | 10.27 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -3.55 / 4.65 | -3.89 / 4.83 | -2.78 / 3.73 | -3.27 / 3.93 | -4.15 / 5.37 | -4.30 / 5.47 |
| B | -3.95 / 3.95 | -4.13 / 4.13 | -3.18 / 3.18 | -3.42 / 3.42 | -4.53 / 4.53 | -4.58 / 4.58 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.275 | 1.43 | 0.06804 |
| ours, largest state | 1.085 | 5.689 | 0.2549 |
| kit, mean | 0.002118 | 2.268 | 0.003121 |

## Bound

Worst ratio over arcs and corners: 0.88 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
