# if12t__nand3_1

Y = !(A&B&C)

- Function: `Y = !(A&B&C)`
- Size: 2.30 x 4.08 um (5 sites), area 9.38 um^2
- Kit cell: `sky130_fd_sc_hd__nand3_1`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 3.39 | 3.33 | 2.30 |
| B | input | 3.33 | 3.27 | 2.40 |
| C | input | 3.25 | 3.19 | 2.35 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 82.0 | 86.4 | 81.3 | 85.6 | 110.9 | 108.8 | 0.78 | pass |
| B -> Y | combinational | 90.1 | 94.0 | 88.3 | 85.8 | 126.0 | 117.0 | 0.75 | pass |
| C -> Y | combinational | 96.6 | 96.9 | 95.4 | 85.6 | 122.8 | 120.1 | 0.79 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 101.6 | 138.1 | 105.2 | 146.7 | 167.0 | 246.5 | 0.56 | pass |
| B -> Y | combinational | 111.8 | 152.9 | 113.7 | 147.2 | 193.5 | 267.5 | 0.57 | pass |
| C -> Y | combinational | 119.4 | 159.2 | 122.1 | 146.9 | 184.5 | 275.4 | 0.58 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (combinational) | 12.90 | 8.90 | 10.94 | 7.75 |
| B -> Y (combinational) | 16.83 | 12.32 | 14.08 | 10.54 |
| C -> Y (combinational) | 20.36 | 14.91 | 16.84 | 12.08 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.2089 | 1.076 |
| ours, largest state | 1.627 | 8.533 |
| kit, mean | 0.001027 | 1.286 |

## Bound

Worst ratio over arcs and corners: 0.79 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
