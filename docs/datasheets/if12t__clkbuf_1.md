# if12t__clkbuf_1

clock buffer, X = A; two inverter stages, output stage 1x drive, pull-up/pull-down balanced by the sizer for equal rise and fall (low edge skew)

- Function: `X = A`
- Size: 1.84 x 4.08 um (4 sites), area 7.51 um^2
- Layout: [picture](../../build/png/if12t__clkbuf_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__clkbuf_1`, 1.38 x 2.72 um, area 3.75 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 2.80 | 2.72 | 2.79 | 2.10 |
| X | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 115.5 | 117.4 | 84.8 | 65.7 | 137.0 | 121.8 | 0.86 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 158.0 | 166.9 | 109.4 | 103.7 | 230.6 | 209.8 | 0.72 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 94.3 | 91.0 | 75.0 | 46.6 | 95.8 | 87.0 | 0.98 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> X (combinational) | 22.59 | 16.17 | 18.58 | 13.79 | 25.61 | 17.87 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.5183 | 2.83 | 0.1158 |
| ours, largest state | 0.5183 | 2.83 | 0.1158 |
| kit, mean | 0.001181 | 4.394 | 0.0001051 |

## Bound

Worst ratio over arcs and corners: 0.98 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
