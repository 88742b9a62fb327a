# if12t__nand2_8

Y = !(A&B)

- Function: `Y = !(A&B)`
- Size: 8.28 x 4.08 um (18 sites), area 33.78 um^2
- Kit cell: `sky130_fd_sc_hd__nand2_8`, 7.36 x 2.72 um, area 20.02 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 20.28 | 20.07 | 16.93 |
| B | input | 19.71 | 19.50 | 17.21 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 35.2 | 41.5 | 25.8 | 26.8 | 55.8 | 43.6 | 0.74 | pass |
| B -> Y | combinational | 41.6 | 46.4 | 27.6 | 24.7 | 67.8 | 48.0 | 0.68 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 42.7 | 59.8 | 28.9 | 39.8 | 78.4 | 73.1 | 0.76 | pass |
| B -> Y | combinational | 49.2 | 69.9 | 32.2 | 39.7 | 96.1 | 85.8 | 0.73 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (combinational) | 50.88 | 34.72 | 43.61 | 33.21 |
| B -> Y (combinational) | 72.99 | 69.60 | 61.76 | 58.61 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 2.188 | 11.41 |
| ours, largest state | 8.676 | 45.51 |
| kit, mean | 0.004553 | 7.892 |

## Bound

Worst ratio over arcs and corners: 0.76 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
