# if12t__inv_8

inverter, Y = !A, 8x drive (multi-finger)

- Function: `Y = !A`
- Size: 4.14 x 4.08 um (9 sites), area 16.89 um^2
- Layout: [picture](../../build/png/if12t__inv_8.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__inv_8`, 4.14 x 2.72 um, area 11.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 19.82 | 19.48 | 20.07 | 17.65 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 31.6 | 30.4 | 23.2 | 18.3 | 49.4 | 28.0 | 0.64 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 38.4 | 42.3 | 25.5 | 21.5 | 67.3 | 45.9 | 0.63 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 26.9 | 21.2 | 22.1 | 16.3 | 40.1 | 15.7 | 0.67 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 34.48 | 32.15 | 29.44 | 29.50 | 39.21 | 36.00 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 2.003 | 10.13 | 0.5076 |
| ours, largest state | 3.989 | 20.21 | 0.9962 |
| kit, mean | 0.00605 | 9.547 | 0.02493 |

## Bound

Worst ratio over arcs and corners: 0.67 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
