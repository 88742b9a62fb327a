# if12t__nand4_1

Y = !(A&B&C&D)

- Function: `Y = !(A&B&C&D)`
- Size: 4.60 x 4.08 um (10 sites), area 18.77 um^2
- Layout: [picture](../../build/png/if12t__nand4_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nand4_1`, 2.30 x 2.72 um, area 6.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 4.26 | 4.19 | 4.34 | 2.31 |
| B | input | 4.46 | 4.39 | 4.54 | 2.39 |
| C | input | 4.38 | 4.31 | 4.46 | 2.35 |
| D | input | 4.04 | 3.96 | 4.12 | 2.30 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 86.5 | 103.6 | 86.3 | 117.1 | 113.9 | 127.8 | 0.81 | pass |
| B -> Y | combinational | 97.6 | 118.8 | 95.6 | 117.6 | 131.4 | 138.5 | 0.86 | pass |
| C -> Y | combinational | 107.0 | 130.1 | 105.8 | 117.8 | 138.2 | 144.2 | 0.90 | pass |
| D -> Y | combinational | 112.8 | 133.2 | 113.9 | 117.7 | 130.6 | 148.1 | 0.90 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 111.2 | 173.3 | 116.4 | 206.6 | 172.6 | 308.5 | 0.56 | pass |
| B -> Y | combinational | 125.8 | 202.7 | 128.3 | 206.9 | 202.1 | 337.7 | 0.60 | pass |
| C -> Y | combinational | 137.6 | 223.5 | 141.3 | 207.1 | 211.5 | 352.9 | 0.63 | pass |
| D -> Y | combinational | 144.2 | 230.3 | 151.8 | 206.8 | 196.4 | 360.4 | 0.64 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 70.3 | 67.9 | 67.7 | 72.6 | 88.2 | 72.1 | 0.80 | pass |
| B -> Y | combinational | 78.7 | 76.8 | 74.8 | 73.2 | 100.5 | 78.6 | 0.78 | pass |
| C -> Y | combinational | 86.2 | 82.3 | 82.8 | 73.1 | 106.1 | 80.6 | 0.81 | pass |
| D -> Y | combinational | 91.3 | 83.4 | 89.7 | 73.0 | 101.0 | 82.6 | 0.90 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 16.28 | 9.50 | 13.59 | 8.29 | 18.08 | 10.18 |
| B -> Y (combinational) | 21.75 | 12.81 | 17.93 | 11.00 | 24.46 | 13.65 |
| C -> Y (combinational) | 27.02 | 15.43 | 22.10 | 12.64 | 30.68 | 17.49 |
| D -> Y (combinational) | 30.93 | 17.63 | 25.08 | 14.11 | 35.42 | 20.20 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -3.00 / 5.33 | -3.89 / 4.91 | -2.34 / 4.21 | -3.25 / 4.00 | -3.58 / 6.25 | -4.32 / 5.51 |
| B | -4.48 / 4.49 | -4.18 / 4.59 | -3.55 / 3.55 | -3.46 / 3.50 | -5.24 / 5.25 | -4.66 / 5.56 |
| C | -4.18 / 4.19 | -3.93 / 3.94 | -3.31 / 3.32 | -3.26 / 3.26 | -4.89 / 4.89 | -4.36 / 4.36 |
| D | -4.07 / 4.08 | -3.99 / 3.99 | -3.23 / 3.24 | -3.30 / 3.30 | -4.74 / 4.75 | -4.41 / 4.42 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.1042 | 0.6982 | 0.02825 |
| ours, largest state | 1.459 | 10.88 | 0.2129 |
| kit, mean | 0.0005259 | 0.7249 | 0.001567 |

## Bound

Worst ratio over arcs and corners: 0.90 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
