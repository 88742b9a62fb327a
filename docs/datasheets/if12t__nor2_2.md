# if12t__nor2_2

Y = !(A|B)

- Function: `Y = !(A|B)`
- Size: 4.60 x 4.08 um (10 sites), area 18.77 um^2
- Kit cell: `sky130_fd_sc_hd__nor2_2`, 2.30 x 2.72 um, area 6.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 8.48 | 8.41 | 4.40 |
| B | input | 7.90 | 7.81 | 4.44 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 71.2 | 74.1 | 55.9 | 52.0 | 146.0 | 49.5 | 0.51 | pass |
| B -> Y | combinational | 58.1 | 58.0 | 56.3 | 39.5 | 122.8 | 45.4 | 0.47 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 90.4 | 111.2 | 74.0 | 84.4 | 232.8 | 79.3 | 0.48 | pass |
| B -> Y | combinational | 72.4 | 84.1 | 73.2 | 62.6 | 197.7 | 71.5 | 0.43 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (combinational) | 36.29 | 19.94 | 30.77 | 17.22 |
| B -> Y (combinational) | 19.10 | 11.59 | 16.27 | 8.83 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.7457 | 4.754 |
| ours, largest state | 2.079 | 11.3 |
| kit, mean | 0.001923 | 2.693 |

## Bound

Worst ratio over arcs and corners: 0.51 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
