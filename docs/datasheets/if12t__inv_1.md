# if12t__inv_1

inverter, Y = !A, 1x drive

- Function: `Y = !A`
- Size: 1.38 x 4.08 um (3 sites), area 5.63 um^2
- Layout: [picture](../../build/png/if12t__inv_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__inv_1`, 1.38 x 2.72 um, area 3.75 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 2.75 | 2.69 | 2.79 | 2.30 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 73.5 | 73.6 | 71.9 | 63.1 | 90.3 | 61.6 | 0.81 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 90.0 | 108.1 | 92.3 | 100.7 | 127.8 | 102.5 | 0.85 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 65.7 | 53.9 | 63.9 | 45.8 | 71.7 | 43.0 | 0.92 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 7.03 | 5.79 | 6.00 | 5.29 | 7.68 | 6.20 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.2728 | 1.425 | 0.06562 |
| ours, largest state | 0.5423 | 2.844 | 0.1274 |
| kit, mean | 0.005327 | 4.026 | 0.003146 |

## Bound

Worst ratio over arcs and corners: 0.92 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
