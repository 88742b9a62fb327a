# if12t__nand2_2

Y = !(A&B)

- Function: `Y = !(A&B)`
- Size: 2.76 x 4.08 um (6 sites), area 11.26 um^2
- Kit cell: `sky130_fd_sc_hd__nand2_2`, 2.30 x 2.72 um, area 6.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 5.82 | 5.73 | 4.43 |
| B | input | 5.93 | 5.83 | 4.42 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 53.9 | 60.3 | 44.5 | 48.3 | 74.8 | 59.3 | 0.81 | pass |
| B -> Y | combinational | 59.6 | 64.2 | 48.5 | 47.9 | 84.1 | 64.9 | 0.76 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 65.0 | 90.7 | 55.3 | 79.7 | 109.0 | 111.6 | 0.81 | pass |
| B -> Y | combinational | 71.9 | 99.4 | 60.9 | 79.7 | 122.7 | 124.1 | 0.80 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (combinational) | 15.02 | 9.37 | 12.86 | 8.68 |
| B -> Y (combinational) | 20.75 | 18.27 | 17.38 | 15.22 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.5499 | 2.857 |
| ours, largest state | 2.169 | 11.38 |
| kit, mean | 0.00246 | 3 |

## Bound

Worst ratio over arcs and corners: 0.81 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
