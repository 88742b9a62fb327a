# if12t__aoi211_1

Y = !((A1&A2)|B1|C1)

- Function: `Y = !((A1&A2)|B1|C1)`
- Size: 6.44 x 4.08 um (14 sites), area 26.28 um^2
- Kit cell: `sky130_fd_sc_hd__a211oi_1`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A1 | input | 5.92 | 5.84 | 2.42 |
| A2 | input | 5.82 | 5.74 | 2.38 |
| B1 | input | 5.59 | 5.53 | 2.41 |
| C1 | input | 5.57 | 5.51 | 2.36 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 130.6 | 132.4 | 118.2 | 119.6 | 338.9 | 97.6 | 0.39 | pass |
| A2 -> Y | combinational | 142.9 | 139.2 | 128.6 | 119.6 | 370.2 | 101.7 | 0.39 | pass |
| B1 -> Y | combinational | 100.2 | 121.1 | 94.9 | 101.0 | 351.1 | 68.1 | 0.35 | pass |
| C1 -> Y | combinational | 80.5 | 94.7 | 93.3 | 80.5 | 312.7 | 64.9 | 0.30 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 172.8 | 217.2 | 159.6 | 202.0 | 577.9 | 202.6 | 0.38 | pass |
| A2 -> Y | combinational | 189.5 | 230.7 | 173.4 | 201.9 | 622.9 | 212.1 | 0.37 | pass |
| B1 -> Y | combinational | 130.6 | 187.7 | 127.9 | 165.1 | 593.8 | 112.7 | 0.32 | pass |
| C1 -> Y | combinational | 103.7 | 143.8 | 126.4 | 130.7 | 529.9 | 107.8 | 0.27 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A1 -> Y (combinational) | 48.70 | 17.41 | 41.29 | 14.63 |
| A2 -> Y (combinational) | 53.60 | 20.74 | 45.38 | 17.20 |
| B1 -> Y (combinational) | 33.20 | 16.26 | 28.19 | 13.37 |
| C1 -> Y (combinational) | 20.14 | 11.72 | 17.19 | 9.79 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.4939 | 3.418 |
| ours, largest state | 1.568 | 9.128 |
| kit, mean | 0.0009782 | 1.349 |

## Bound

Worst ratio over arcs and corners: 0.39 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
