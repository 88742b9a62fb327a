# if12t__nor2_1

Y = !(A|B)

- Function: `Y = !(A|B)`
- Size: 2.76 x 4.08 um (6 sites), area 11.26 um^2
- Kit cell: `sky130_fd_sc_hd__nor2_1`, 1.38 x 2.72 um, area 3.75 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 4.33 | 4.29 | 2.37 |
| B | input | 4.18 | 4.13 | 2.35 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 96.6 | 95.3 | 91.9 | 79.4 | 182.5 | 65.7 | 0.53 | pass |
| B -> Y | combinational | 84.1 | 79.8 | 91.6 | 66.0 | 167.3 | 61.4 | 0.50 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 123.6 | 144.5 | 121.3 | 128.1 | 299.4 | 111.9 | 0.48 | pass |
| B -> Y | combinational | 106.7 | 118.6 | 121.0 | 105.7 | 274.7 | 103.2 | 0.43 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (combinational) | 18.36 | 10.61 | 15.52 | 8.97 |
| B -> Y (combinational) | 10.22 | 6.39 | 8.65 | 5.69 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.3718 | 2.377 |
| ours, largest state | 1.036 | 5.65 |
| kit, mean | 0.00197 | 2.117 |

## Bound

Worst ratio over arcs and corners: 0.53 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
