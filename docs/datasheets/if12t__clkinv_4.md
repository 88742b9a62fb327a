# if12t__clkinv_4

clock inverter, Y = !A, 4x drive, pull-up/pull-down balanced by the sizer for equal rise and fall (low edge skew)

- Function: `Y = !A`
- Size: 2.76 x 4.08 um (6 sites), area 11.26 um^2
- Layout: [picture](../../build/png/if12t__clkinv_4.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__clkinv_4`, 3.22 x 2.72 um, area 8.76 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 9.65 | 9.51 | 9.76 | 10.22 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 38.3 | 40.2 | 28.1 | 24.5 | 49.2 | 46.5 | 0.82 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 45.5 | 54.0 | 32.0 | 32.4 | 66.4 | 73.8 | 0.73 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 33.5 | 30.1 | 27.2 | 21.9 | 39.7 | 32.1 | 0.84 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 16.46 | 19.70 | 14.18 | 18.06 | 18.34 | 21.69 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 1.088 | 5.696 | 0.2587 |
| ours, largest state | 2.169 | 11.38 | 0.5097 |
| kit, mean | 0.004118 | 6.125 | 0.01886 |

## Bound

Worst ratio over arcs and corners: 0.84 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
