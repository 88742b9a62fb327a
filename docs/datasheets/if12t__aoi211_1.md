# if12t__aoi211_1

Y = !((A1&A2)|B1|C1)

- Function: `Y = !((A1&A2)|B1|C1)`
- Size: 6.44 x 4.08 um (14 sites), area 26.28 um^2
- Kit cell: `sky130_fd_sc_hd__a211oi_1`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A1 | input | 5.92 | 5.85 | 2.42 |
| A2 | input | 5.81 | 5.75 | 2.38 |
| B1 | input | 5.58 | 5.54 | 2.41 |
| C1 | input | 5.57 | 5.52 | 2.36 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 130.6 | 132.4 | 118.2 | 119.6 | 338.9 | 97.6 | 0.39 | pass |
| A2 -> Y | combinational | 142.9 | 139.1 | 128.7 | 119.8 | 370.2 | 101.7 | 0.39 | pass |
| B1 -> Y | combinational | 100.3 | 121.1 | 95.0 | 101.2 | 351.1 | 68.1 | 0.35 | pass |
| C1 -> Y | combinational | 80.5 | 94.6 | 93.4 | 80.6 | 312.7 | 64.9 | 0.30 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 172.8 | 217.1 | 159.4 | 202.1 | 577.9 | 202.6 | 0.38 | pass |
| A2 -> Y | combinational | 189.5 | 230.6 | 173.4 | 202.4 | 622.9 | 212.1 | 0.37 | pass |
| B1 -> Y | combinational | 130.6 | 187.7 | 128.1 | 165.2 | 593.8 | 112.7 | 0.32 | pass |
| C1 -> Y | combinational | 103.7 | 143.8 | 126.5 | 131.0 | 529.9 | 107.8 | 0.27 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A1 -> Y (combinational) | 48.69 | 17.41 | 41.28 | 14.63 |
| A2 -> Y (combinational) | 53.58 | 20.74 | 45.37 | 17.20 |
| B1 -> Y (combinational) | 33.19 | 16.26 | 28.18 | 13.37 |
| C1 -> Y (combinational) | 20.15 | 11.72 | 17.19 | 9.79 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.4939 | 3.418 |
| ours, largest state | 1.568 | 9.128 |
| kit, mean | 0.0009782 | 1.349 |

## Bound

Worst ratio over arcs and corners: 0.39 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
