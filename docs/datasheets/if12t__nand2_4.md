# if12t__nand2_4

Y = !(A&B)

- Function: `Y = !(A&B)`
- Size: 4.60 x 4.08 um (10 sites), area 18.77 um^2
- Kit cell: `sky130_fd_sc_hd__nand2_4`, 4.14 x 2.72 um, area 11.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 10.70 | 10.53 | 8.54 |
| B | input | 10.39 | 10.22 | 8.83 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 42.2 | 47.8 | 31.6 | 33.6 | 61.8 | 46.9 | 0.77 | pass |
| B -> Y | combinational | 48.2 | 52.1 | 34.4 | 32.3 | 71.9 | 51.5 | 0.72 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 50.9 | 69.8 | 37.5 | 52.7 | 87.8 | 82.6 | 0.80 | pass |
| B -> Y | combinational | 57.4 | 79.1 | 41.8 | 52.8 | 103.4 | 94.7 | 0.76 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (combinational) | 27.75 | 17.12 | 23.82 | 16.38 |
| B -> Y (combinational) | 39.13 | 34.98 | 33.00 | 29.39 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 1.096 | 5.71 |
| ours, largest state | 4.338 | 22.75 |
| kit, mean | 0.007123 | 4.652 |

## Bound

Worst ratio over arcs and corners: 0.80 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
