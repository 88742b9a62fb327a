# if12t__oai21_1

Y = !((A1|A2)&B1)

- Function: `Y = !((A1|A2)&B1)`
- Size: 3.22 x 4.08 um (7 sites), area 13.14 um^2
- Kit cell: `sky130_fd_sc_hd__o21ai_1`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A1 | input | 4.99 | 4.91 | 2.33 |
| A2 | input | 4.77 | 4.69 | 2.46 |
| B1 | input | 3.25 | 3.18 | 2.00 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 107.8 | 105.8 | 98.9 | 81.8 | 214.9 | 103.5 | 0.50 | pass |
| A2 -> Y | combinational | 95.4 | 89.3 | 98.6 | 67.9 | 202.0 | 89.5 | 0.47 | pass |
| B1 -> Y | combinational | 81.0 | 74.5 | 81.1 | 68.1 | 133.1 | 96.8 | 0.61 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 138.8 | 169.1 | 131.0 | 137.5 | 353.3 | 211.6 | 0.48 | pass |
| A2 -> Y | combinational | 122.0 | 140.4 | 130.9 | 113.5 | 333.2 | 181.8 | 0.42 | pass |
| B1 -> Y | combinational | 100.2 | 113.4 | 104.5 | 113.5 | 220.0 | 194.6 | 0.52 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A1 -> Y (combinational) | 30.26 | 14.45 | 25.53 | 11.92 |
| A2 -> Y (combinational) | 21.10 | 11.19 | 17.84 | 9.29 |
| B1 -> Y (combinational) | 12.37 | 8.36 | 10.50 | 7.45 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.3995 | 2.265 |
| ours, largest state | 1.627 | 8.532 |
| kit, mean | 0.001047 | 2.221 |

## Bound

Worst ratio over arcs and corners: 0.61 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
