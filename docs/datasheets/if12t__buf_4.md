# if12t__buf_4

buffer, X = A; two inverter stages, output stage 4x drive

- Function: `X = A`
- Size: 3.68 x 4.08 um (8 sites), area 15.01 um^2
- Layout: [picture](../../build/png/if12t__buf_4.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__buf_4`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 5.67 | 5.38 | 5.51 | 2.40 |
| X | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 82.6 | 88.0 | 27.2 | 25.5 | 110.1 | 140.7 | 0.63 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 117.1 | 119.2 | 38.0 | 38.7 | 191.9 | 242.6 | 0.49 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 63.5 | 71.2 | 22.5 | 19.4 | 76.6 | 98.0 | 0.73 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> X (combinational) | 62.44 | 48.76 | 50.77 | 41.03 | 71.50 | 54.50 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 1.637 | 8.546 | 0.3937 |
| ours, largest state | 2.176 | 11.39 | 0.5173 |
| kit, mean | 0.004805 | 6.94 | 0.01558 |

## Bound

Worst ratio over arcs and corners: 0.73 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
