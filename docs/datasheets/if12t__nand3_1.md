# if12t__nand3_1

Y = !(A&B&C)

- Function: `Y = !(A&B&C)`
- Size: 2.30 x 4.08 um (5 sites), area 9.38 um^2
- Layout: [picture](../../build/png/if12t__nand3_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nand3_1`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 3.39 | 3.33 | 3.46 | 2.30 |
| B | input | 3.35 | 3.29 | 3.39 | 2.40 |
| C | input | 3.27 | 3.21 | 3.32 | 2.35 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 82.1 | 86.5 | 81.1 | 85.7 | 110.9 | 108.8 | 0.78 | pass |
| B -> Y | combinational | 90.0 | 93.9 | 88.1 | 85.8 | 126.0 | 117.0 | 0.74 | pass |
| C -> Y | combinational | 96.4 | 96.6 | 95.1 | 85.7 | 122.8 | 120.1 | 0.79 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 101.5 | 138.2 | 105.0 | 146.9 | 167.0 | 246.5 | 0.56 | pass |
| B -> Y | combinational | 111.6 | 152.6 | 113.7 | 147.5 | 193.5 | 267.5 | 0.57 | pass |
| C -> Y | combinational | 119.2 | 158.8 | 121.6 | 147.2 | 184.5 | 275.4 | 0.58 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 72.6 | 60.3 | 71.4 | 55.8 | 85.7 | 64.7 | 0.85 | pass |
| B -> Y | combinational | 79.7 | 64.5 | 77.5 | 55.6 | 97.1 | 70.0 | 0.82 | pass |
| C -> Y | combinational | 85.8 | 64.9 | 83.7 | 55.3 | 94.5 | 71.2 | 0.91 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 12.85 | 8.90 | 10.91 | 7.75 | 14.03 | 9.48 |
| B -> Y (combinational) | 16.78 | 12.32 | 14.04 | 10.54 | 18.60 | 13.15 |
| C -> Y (combinational) | 20.26 | 14.91 | 16.77 | 12.08 | 22.75 | 16.85 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -3.44 / 4.81 | -3.71 / 4.71 | -2.65 / 3.85 | -3.12 / 3.86 | -4.05 / 5.57 | -4.12 / 5.30 |
| B | -4.00 / 4.01 | -4.27 / 4.67 | -3.22 / 3.22 | -3.53 / 3.57 | -4.60 / 4.60 | -4.76 / 5.64 |
| C | -3.88 / 3.89 | -4.23 / 4.24 | -3.13 / 3.13 | -3.49 / 3.49 | -4.45 / 4.46 | -4.70 / 4.71 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.2089 | 1.076 | 0.05405 |
| ours, largest state | 1.627 | 8.533 | 0.3823 |
| kit, mean | 0.001027 | 1.286 | 0.002343 |

## Bound

Worst ratio over arcs and corners: 0.91 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
