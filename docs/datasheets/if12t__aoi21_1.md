# if12t__aoi21_1

Y = !((A1&A2)|B1)

- Function: `Y = !((A1&A2)|B1)`
- Size: 4.14 x 4.08 um (9 sites), area 16.89 um^2
- Kit cell: `sky130_fd_sc_hd__a21oi_1`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A1 | input | 4.84 | 4.77 | 2.35 |
| A2 | input | 5.20 | 5.13 | 2.32 |
| B1 | input | 4.43 | 4.36 | 2.32 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 97.7 | 100.1 | 87.3 | 86.1 | 215.7 | 92.1 | 0.46 | pass |
| A2 -> Y | combinational | 107.5 | 106.0 | 94.9 | 86.1 | 234.2 | 96.4 | 0.46 | pass |
| B1 -> Y | combinational | 65.4 | 83.6 | 63.6 | 71.3 | 208.7 | 62.5 | 0.40 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A1 -> Y | combinational | 125.6 | 158.9 | 115.5 | 144.8 | 350.9 | 190.4 | 0.45 | pass |
| A2 -> Y | combinational | 138.5 | 170.8 | 125.5 | 144.9 | 374.7 | 200.1 | 0.46 | pass |
| B1 -> Y | combinational | 81.2 | 125.2 | 83.0 | 114.7 | 335.9 | 103.3 | 0.37 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A1 -> Y (combinational) | 26.50 | 11.59 | 22.55 | 9.94 |
| A2 -> Y (combinational) | 31.00 | 15.05 | 26.25 | 12.47 |
| B1 -> Y (combinational) | 13.23 | 9.95 | 11.23 | 7.72 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.5171 | 3.049 |
| ours, largest state | 1.085 | 6.501 |
| kit, mean | 0.001652 | 2.055 |

## Bound

Worst ratio over arcs and corners: 0.46 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
