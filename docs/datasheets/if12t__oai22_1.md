# if12t__oai22_1

Y = !((A1|A2)&(B1|B2))

- Function: `Y = !((A1|A2)&(B1|B2))`
- Size: 4.60 x 4.08 um (10 sites), area 18.77 um^2
- Kit cell: `sky130_fd_sc_hd__o22ai_1`, 2.30 x 2.72 um, area 6.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A1 | input | 5.01 | 4.93 | 2.33 |
| A2 | input | 5.41 | 5.32 | 2.34 |
| B1 | input | 4.55 | 4.48 | 2.43 |
| B2 | input | 4.56 | 4.48 | 2.36 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 109.1 | 100.7 | 106.8 | 89.4 | 250.3 | 117.9 | 0.44 | pass |
| A2 -> Y | combinational | 96.4 | 85.6 | 106.2 | 75.5 | 234.7 | 106.5 | 0.41 | pass |
| B1 -> Y | combinational | 122.4 | 109.0 | 118.4 | 88.7 | 219.1 | 108.5 | 0.56 | pass |
| B2 -> Y | combinational | 110.0 | 94.3 | 118.4 | 75.6 | 201.9 | 95.2 | 0.54 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 141.0 | 158.9 | 141.7 | 150.6 | 416.1 | 242.6 | 0.38 | pass |
| A2 -> Y | combinational | 123.8 | 132.6 | 141.6 | 126.7 | 390.9 | 215.8 | 0.34 | pass |
| B1 -> Y | combinational | 158.4 | 174.3 | 157.5 | 149.6 | 358.6 | 222.0 | 0.49 | pass |
| B2 -> Y | combinational | 141.7 | 148.7 | 156.9 | 126.7 | 332.5 | 192.1 | 0.45 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A1 -> Y (combinational) | 28.14 | 20.31 | 23.69 | 16.65 |
| A2 -> Y (combinational) | 19.38 | 16.91 | 16.33 | 13.83 |
| B1 -> Y (combinational) | 33.49 | 12.82 | 28.08 | 9.44 |
| B2 -> Y (combinational) | 25.24 | 9.20 | 21.14 | 8.16 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.5662 | 3.571 |
| ours, largest state | 2.097 | 11.31 |
| kit, mean | 0.001308 | 1.875 |

## Bound

Worst ratio over arcs and corners: 0.56 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
