# if12t__aoi22_1

Y = !((A1&A2)|(B1&B2))

- Function: `Y = !((A1&A2)|(B1&B2))`
- Size: 4.60 x 4.08 um (10 sites), area 18.77 um^2
- Kit cell: `sky130_fd_sc_hd__a22oi_1`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A1 | input | 4.73 | 4.65 | 2.36 |
| A2 | input | 5.39 | 5.32 | 2.38 |
| B1 | input | 4.80 | 4.72 | 2.34 |
| B2 | input | 5.08 | 5.00 | 2.32 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 93.4 | 119.4 | 83.8 | 101.1 | 262.7 | 109.7 | 0.45 | pass |
| A2 -> Y | combinational | 101.6 | 125.6 | 90.0 | 101.0 | 272.7 | 113.7 | 0.46 | pass |
| B1 -> Y | combinational | 73.0 | 84.1 | 72.8 | 74.9 | 231.5 | 93.2 | 0.36 | pass |
| B2 -> Y | combinational | 78.8 | 87.8 | 77.4 | 74.8 | 247.0 | 97.2 | 0.36 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 119.6 | 191.6 | 111.3 | 171.2 | 416.8 | 233.8 | 0.46 | pass |
| A2 -> Y | combinational | 130.3 | 204.1 | 119.6 | 171.3 | 435.6 | 243.2 | 0.47 | pass |
| B1 -> Y | combinational | 91.6 | 130.5 | 96.1 | 125.4 | 369.6 | 193.3 | 0.35 | pass |
| B2 -> Y | combinational | 99.2 | 138.5 | 102.3 | 125.7 | 393.9 | 202.5 | 0.35 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A1 -> Y (combinational) | 36.84 | 19.81 | 31.18 | 16.73 |
| A2 -> Y (combinational) | 41.43 | 23.11 | 34.94 | 19.11 |
| B1 -> Y (combinational) | 18.36 | 14.16 | 15.57 | 11.90 |
| B2 -> Y (combinational) | 21.86 | 17.48 | 18.36 | 14.29 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.5661 | 3.429 |
| ours, largest state | 2.133 | 11.34 |
| kit, mean | 0.002576 | 2.845 |

## Bound

Worst ratio over arcs and corners: 0.47 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
