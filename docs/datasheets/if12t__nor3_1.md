# if12t__nor3_1

Y = !(A|B|C)

- Function: `Y = !(A|B|C)`
- Size: 5.06 x 4.08 um (11 sites), area 20.64 um^2
- Kit cell: `sky130_fd_sc_hd__nor3_1`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 5.06 | 5.03 | 2.44 |
| B | input | 5.08 | 5.05 | 2.38 |
| C | input | 5.27 | 5.23 | 2.32 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 132.3 | 129.1 | 126.7 | 113.6 | 312.5 | 72.1 | 0.42 | pass |
| B -> Y | combinational | 123.4 | 114.8 | 126.6 | 95.2 | 299.8 | 68.5 | 0.41 | pass |
| C -> Y | combinational | 96.2 | 91.0 | 124.1 | 76.6 | 263.2 | 65.2 | 0.37 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 175.2 | 202.3 | 171.3 | 184.9 | 536.4 | 123.1 | 0.38 | pass |
| B -> Y | combinational | 162.8 | 177.2 | 170.9 | 155.1 | 512.0 | 114.7 | 0.35 | pass |
| C -> Y | combinational | 125.4 | 137.7 | 168.6 | 124.2 | 452.1 | 108.7 | 0.30 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (combinational) | 39.51 | 16.23 | 33.50 | 13.70 |
| B -> Y (combinational) | 29.47 | 13.26 | 25.05 | 11.11 |
| C -> Y (combinational) | 17.62 | 8.85 | 15.06 | 7.61 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.3464 | 2.596 |
| ours, largest state | 1.506 | 8.457 |
| kit, mean | 0.0009252 | 1.174 |

## Bound

Worst ratio over arcs and corners: 0.42 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
