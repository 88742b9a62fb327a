# if12t__buf_8

buffer, X = A; two inverter stages, output stage 8x drive (multi-finger)

- Function: `X = A`
- Size: 6.44 x 4.08 um (14 sites), area 26.28 um^2
- Layout: [picture](../../build/png/if12t__buf_8.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__buf_8`, 5.52 x 2.72 um, area 15.01 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 10.04 | 9.91 | 10.45 | 7.01 |
| X | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 70.8 | 77.7 | 19.1 | 17.8 | 89.9 | 119.3 | 0.65 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 97.5 | 102.5 | 26.6 | 25.9 | 150.9 | 200.1 | 0.51 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 55.4 | 64.1 | 16.0 | 14.1 | 62.4 | 84.8 | 0.76 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> X (combinational) | 118.39 | 103.40 | 96.15 | 86.41 | 135.99 | 116.67 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 3.266 | 17.09 | 0.7779 |
| ours, largest state | 4.345 | 22.77 | 1.027 |
| kit, mean | 0.00742 | 12.21 | 0.03429 |

## Bound

Worst ratio over arcs and corners: 0.76 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
