# if12t__nor2_8

Y = !(A|B)

- Function: `Y = !(A|B)`
- Size: 12.88 x 4.08 um (28 sites), area 52.55 um^2
- Kit cell: `sky130_fd_sc_hd__nor2_8`, 7.36 x 2.72 um, area 20.02 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 28.82 | 28.64 | 16.98 |
| B | input | 29.27 | 29.04 | 16.86 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 52.5 | 54.5 | 32.1 | 30.4 | 108.9 | 40.1 | 0.50 | pass |
| B -> Y | combinational | 40.3 | 40.1 | 34.2 | 21.8 | 83.6 | 32.7 | 0.48 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 66.3 | 77.8 | 42.2 | 47.9 | 168.8 | 60.3 | 0.46 | pass |
| B -> Y | combinational | 49.9 | 55.1 | 42.5 | 29.9 | 131.3 | 50.9 | 0.42 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (combinational) | 144.88 | 74.94 | 124.21 | 64.70 |
| B -> Y (combinational) | 75.08 | 43.72 | 65.41 | 34.21 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 2.583 | 15.59 |
| ours, largest state | 7.247 | 37.25 |
| kit, mean | 0.01198 | 7.641 |

## Bound

Worst ratio over arcs and corners: 0.50 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
