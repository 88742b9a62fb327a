# if12t__nand4_1

Y = !(A&B&C&D)

- Function: `Y = !(A&B&C&D)`
- Size: 4.60 x 4.08 um (10 sites), area 18.77 um^2
- Kit cell: `sky130_fd_sc_hd__nand4_1`, 2.30 x 2.72 um, area 6.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 4.26 | 4.19 | 2.31 |
| B | input | 4.46 | 4.39 | 2.39 |
| C | input | 4.38 | 4.31 | 2.35 |
| D | input | 4.04 | 3.96 | 2.30 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 86.5 | 103.5 | 86.3 | 117.1 | 113.9 | 127.8 | 0.81 | pass |
| B -> Y | combinational | 97.6 | 118.8 | 95.6 | 117.6 | 131.4 | 138.5 | 0.86 | pass |
| C -> Y | combinational | 106.9 | 130.1 | 105.7 | 117.9 | 138.2 | 144.2 | 0.90 | pass |
| D -> Y | combinational | 112.8 | 133.2 | 113.9 | 117.7 | 130.6 | 148.1 | 0.90 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 111.3 | 173.2 | 116.4 | 206.5 | 172.6 | 308.5 | 0.56 | pass |
| B -> Y | combinational | 125.7 | 202.7 | 128.4 | 206.8 | 202.1 | 337.7 | 0.60 | pass |
| C -> Y | combinational | 137.5 | 223.5 | 141.2 | 207.2 | 211.5 | 352.9 | 0.63 | pass |
| D -> Y | combinational | 144.1 | 230.2 | 151.8 | 206.8 | 196.4 | 360.4 | 0.64 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (combinational) | 16.26 | 9.50 | 13.57 | 8.29 |
| B -> Y (combinational) | 21.74 | 12.81 | 17.92 | 11.00 |
| C -> Y (combinational) | 27.01 | 15.43 | 22.13 | 12.64 |
| D -> Y (combinational) | 30.92 | 17.63 | 25.04 | 14.11 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.1042 | 0.6982 |
| ours, largest state | 1.459 | 10.88 |
| kit, mean | 0.0005259 | 0.7249 |

## Bound

Worst ratio over arcs and corners: 0.90 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
