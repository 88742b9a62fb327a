# if12t__clkbuf_2

clock buffer, X = A; two inverter stages, output stage 2x drive, pull-up/pull-down balanced by the sizer for equal rise and fall (low edge skew)

- Function: `X = A`
- Size: 2.76 x 4.08 um (6 sites), area 11.26 um^2
- Layout: [picture](../../build/png/if12t__clkbuf_2.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__clkbuf_2`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 2.94 | 2.80 | 2.88 | 2.18 |
| X | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 101.6 | 104.0 | 45.4 | 39.0 | 119.8 | 123.0 | 0.85 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 144.0 | 143.5 | 61.4 | 60.1 | 202.3 | 205.6 | 0.70 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 78.9 | 82.8 | 38.9 | 29.0 | 84.7 | 88.9 | 0.93 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> X (combinational) | 33.69 | 26.70 | 27.47 | 22.37 | 38.43 | 29.63 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.8004 | 4.258 | 0.1866 |
| ours, largest state | 1.052 | 5.662 | 0.2383 |
| kit, mean | 0.004154 | 5.118 | 0.009466 |

## Bound

Worst ratio over arcs and corners: 0.93 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
