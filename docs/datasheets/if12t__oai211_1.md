# if12t__oai211_1

Y = !((A1|A2)&B1&C1)

- Function: `Y = !((A1|A2)&B1&C1)`
- Size: 5.06 x 4.08 um (11 sites), area 20.64 um^2
- Kit cell: `sky130_fd_sc_hd__o211ai_1`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A1 | input | 5.40 | 5.33 | 2.34 |
| A2 | input | 5.24 | 5.16 | 2.33 |
| B1 | input | 4.32 | 4.25 | 2.34 |
| C1 | input | 4.16 | 4.08 | 2.36 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 120.5 | 135.8 | 112.7 | 111.0 | 263.1 | 139.3 | 0.52 | pass |
| A2 -> Y | combinational | 108.5 | 114.9 | 112.6 | 93.5 | 247.9 | 122.1 | 0.46 | pass |
| B1 -> Y | combinational | 95.3 | 101.1 | 94.0 | 93.7 | 143.1 | 131.9 | 0.71 | pass |
| C1 -> Y | combinational | 85.3 | 91.0 | 85.4 | 93.2 | 132.2 | 125.4 | 0.69 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 153.5 | 231.0 | 147.8 | 193.1 | 438.8 | 314.0 | 0.53 | pass |
| A2 -> Y | combinational | 137.4 | 192.8 | 147.5 | 161.3 | 414.5 | 274.3 | 0.47 | pass |
| B1 -> Y | combinational | 122.7 | 167.8 | 125.8 | 161.1 | 219.9 | 298.9 | 0.56 | pass |
| C1 -> Y | combinational | 109.6 | 148.3 | 115.2 | 161.3 | 202.4 | 283.2 | 0.52 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A1 -> Y (combinational) | 37.48 | 21.66 | 30.95 | 17.84 |
| A2 -> Y (combinational) | 28.66 | 18.30 | 23.52 | 15.02 |
| B1 -> Y (combinational) | 20.48 | 17.81 | 16.89 | 15.04 |
| C1 -> Y (combinational) | 15.49 | 14.79 | 12.96 | 12.77 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.2427 | 1.627 |
| ours, largest state | 1.814 | 11.13 |
| kit, mean | 0.0007029 | 1.121 |

## Bound

Worst ratio over arcs and corners: 0.71 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
