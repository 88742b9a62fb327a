# if12t__clkbuf_4

clock buffer, X = A; two inverter stages, output stage 4x drive, pull-up/pull-down balanced by the sizer for equal rise and fall (low edge skew)

- Function: `X = A`
- Size: 3.68 x 4.08 um (8 sites), area 15.01 um^2
- Layout: [picture](../../build/png/if12t__clkbuf_4.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__clkbuf_4`, 2.76 x 2.72 um, area 7.51 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 5.35 | 5.23 | 5.32 | 2.11 |
| X | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 81.4 | 79.3 | 30.6 | 22.7 | 133.7 | 144.7 | 0.56 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 114.4 | 105.2 | 41.8 | 33.4 | 231.8 | 244.5 | 0.47 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 62.8 | 65.6 | 25.6 | 17.6 | 92.6 | 102.7 | 0.64 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> X (combinational) | 54.66 | 44.96 | 44.59 | 37.15 | 62.33 | 50.61 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 1.378 | 7.143 | 0.3349 |
| ours, largest state | 1.665 | 8.584 | 0.4074 |
| kit, mean | 0.004601 | 6.464 | 0.01583 |

## Bound

Worst ratio over arcs and corners: 0.64 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
