# if12t__nor2_4

Y = !(A|B)

- Function: `Y = !(A|B)`
- Size: 7.36 x 4.08 um (16 sites), area 30.03 um^2
- Kit cell: `sky130_fd_sc_hd__nor2_4`, 4.14 x 2.72 um, area 11.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 14.49 | 14.40 | 8.73 |
| B | input | 14.63 | 14.50 | 8.69 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 56.8 | 57.5 | 38.1 | 33.7 | 118.8 | 41.7 | 0.48 | pass |
| B -> Y | combinational | 44.6 | 43.8 | 39.6 | 24.6 | 95.8 | 36.6 | 0.47 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 71.4 | 81.8 | 49.6 | 52.5 | 187.9 | 64.7 | 0.44 | pass |
| B -> Y | combinational | 54.6 | 59.8 | 49.6 | 34.5 | 151.9 | 56.8 | 0.39 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (combinational) | 67.35 | 38.54 | 57.26 | 33.27 |
| B -> Y (combinational) | 33.07 | 22.72 | 28.39 | 17.64 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 1.351 | 8.338 |
| ours, largest state | 3.785 | 19.9 |
| kit, mean | 0.002703 | 4.279 |

## Bound

Worst ratio over arcs and corners: 0.48 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
