# if12t__nand4_1

Y = !(A&B&C&D)

- Function: `Y = !(A&B&C&D)`
- Size: 2.76 x 4.08 um (6 sites), area 11.26 um^2
- Layout: [picture](../../build/png/if12t__nand4_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nand4_1`, 2.30 x 2.72 um, area 6.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 3.65 | 3.60 | 3.74 | 2.31 |
| B | input | 3.60 | 3.56 | 3.67 | 2.39 |
| C | input | 3.54 | 3.50 | 3.61 | 2.35 |
| D | input | 3.49 | 3.45 | 3.55 | 2.30 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 84.5 | 88.9 | 83.7 | 95.3 | 113.9 | 127.8 | 0.70 | pass |
| B -> Y | combinational | 94.6 | 100.2 | 92.0 | 95.8 | 131.4 | 138.5 | 0.72 | pass |
| C -> Y | combinational | 102.8 | 106.9 | 100.3 | 96.0 | 138.2 | 144.2 | 0.74 | pass |
| D -> Y | combinational | 109.5 | 110.1 | 108.4 | 96.0 | 130.6 | 148.1 | 0.74 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 104.9 | 144.3 | 108.5 | 164.6 | 172.6 | 308.5 | 0.47 | pass |
| B -> Y | combinational | 117.6 | 165.8 | 118.7 | 165.0 | 202.1 | 337.7 | 0.49 | pass |
| C -> Y | combinational | 127.5 | 178.8 | 128.7 | 165.0 | 211.5 | 352.9 | 0.51 | pass |
| D -> Y | combinational | 135.0 | 184.9 | 139.0 | 165.0 | 196.4 | 360.4 | 0.51 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 74.8 | 61.3 | 73.4 | 61.3 | 88.2 | 72.1 | 0.85 | pass |
| B -> Y | combinational | 83.6 | 67.9 | 80.8 | 61.7 | 100.5 | 78.6 | 0.83 | pass |
| C -> Y | combinational | 91.2 | 70.8 | 88.3 | 61.4 | 106.1 | 80.6 | 0.86 | pass |
| D -> Y | combinational | 97.9 | 72.2 | 95.9 | 61.2 | 101.0 | 82.6 | 0.97 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 14.52 | 9.50 | 12.29 | 8.29 | 15.92 | 10.18 |
| B -> Y (combinational) | 19.41 | 12.81 | 16.19 | 11.00 | 21.58 | 13.65 |
| C -> Y (combinational) | 23.76 | 15.43 | 19.63 | 12.64 | 26.72 | 17.49 |
| D -> Y (combinational) | 27.78 | 17.63 | 22.76 | 14.11 | 31.57 | 20.20 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -3.35 / 4.99 | -3.89 / 4.91 | -2.54 / 3.98 | -3.25 / 4.00 | -3.95 / 5.78 | -4.32 / 5.51 |
| B | -4.02 / 4.02 | -4.18 / 4.59 | -3.24 / 3.24 | -3.46 / 3.50 | -4.62 / 4.62 | -4.66 / 5.56 |
| C | -3.90 / 3.91 | -3.93 / 3.94 | -3.14 / 3.15 | -3.26 / 3.26 | -4.48 / 4.48 | -4.36 / 4.36 |
| D | -3.87 / 3.87 | -3.99 / 3.99 | -3.12 / 3.12 | -3.30 / 3.30 | -4.44 / 4.44 | -4.41 / 4.42 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.1423 | 0.7232 | 0.03945 |
| ours, largest state | 2.169 | 11.38 | 0.5097 |
| kit, mean | 0.0005259 | 0.7249 | 0.001567 |

## Bound

Worst ratio over arcs and corners: 0.97 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
