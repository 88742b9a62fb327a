# if12t__nand3_1

Y = !(A&B&C)

- Function: `Y = !(A&B&C)`
- Size: 2.30 x 4.08 um (5 sites), area 9.38 um^2
- Kit cell: `sky130_fd_sc_hd__nand3_1`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 3.39 | 3.33 | 3.44 | 2.30 |
| B | input | 3.33 | 3.27 | 3.38 | 2.40 |
| C | input | 3.25 | 3.19 | 3.30 | 2.35 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 82.0 | 86.5 | 81.3 | 85.6 | 110.9 | 108.8 | 0.78 | pass |
| B -> Y | combinational | 90.1 | 94.1 | 88.3 | 85.8 | 126.0 | 117.0 | 0.75 | pass |
| C -> Y | combinational | 96.6 | 96.9 | 95.4 | 85.6 | 122.8 | 120.1 | 0.79 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 101.7 | 138.1 | 105.1 | 146.8 | 167.0 | 246.5 | 0.56 | pass |
| B -> Y | combinational | 111.8 | 152.9 | 113.8 | 147.1 | 193.5 | 267.5 | 0.57 | pass |
| C -> Y | combinational | 119.5 | 159.3 | 122.0 | 146.9 | 184.5 | 275.4 | 0.58 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 72.7 | 60.3 | 71.5 | 55.7 | 85.7 | 64.7 | 0.85 | pass |
| B -> Y | combinational | 79.8 | 64.7 | 77.6 | 55.7 | 97.1 | 70.0 | 0.82 | pass |
| C -> Y | combinational | 86.0 | 65.1 | 83.9 | 55.4 | 94.5 | 71.2 | 0.91 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 12.91 | 8.90 | 10.95 | 7.75 | 14.10 | 9.48 |
| B -> Y (combinational) | 16.84 | 12.32 | 14.08 | 10.54 | 18.69 | 13.15 |
| C -> Y (combinational) | 20.37 | 14.91 | 16.85 | 12.08 | 22.89 | 16.85 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -3.35 / 4.84 | -3.71 / 4.71 | -2.58 / 3.87 | -3.12 / 3.86 | -3.92 / 5.61 | -4.12 / 5.30 |
| B | -4.03 / 4.03 | -4.27 / 4.67 | -3.24 / 3.25 | -3.53 / 3.57 | -4.63 / 4.64 | -4.76 / 5.64 |
| C | -3.88 / 3.88 | -4.23 / 4.24 | -3.13 / 3.13 | -3.49 / 3.49 | -4.45 / 4.45 | -4.70 / 4.71 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.2089 | 1.076 | 0.05405 |
| ours, largest state | 1.627 | 8.533 | 0.3823 |
| kit, mean | 0.001027 | 1.286 | 0.002343 |

## Bound

Worst ratio over arcs and corners: 0.91 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
