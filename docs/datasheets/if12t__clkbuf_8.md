# if12t__clkbuf_8

clock buffer, X = A; two inverter stages, output stage 8x drive, pull-up/pull-down balanced by the sizer for equal rise and fall (low edge skew)

- Function: `X = A`
- Size: 5.98 x 4.08 um (13 sites), area 24.40 um^2
- Layout: [picture](../../build/png/if12t__clkbuf_8.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__clkbuf_8`, 5.06 x 2.72 um, area 13.76 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 10.17 | 10.18 | 10.15 | 3.92 |
| X | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 69.9 | 69.9 | 21.6 | 16.2 | 119.3 | 136.2 | 0.51 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 95.7 | 91.6 | 29.7 | 23.6 | 204.1 | 229.6 | 0.42 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 55.5 | 58.0 | 18.0 | 12.7 | 83.3 | 97.4 | 0.59 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> X (combinational) | 100.04 | 85.06 | 81.57 | 70.08 | 114.41 | 96.89 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 2.692 | 14.22 | 0.6328 |
| ours, largest state | 3.198 | 17.02 | 0.7368 |
| kit, mean | 0.00719 | 10.75 | 0.03179 |

## Bound

Worst ratio over arcs and corners: 0.59 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
