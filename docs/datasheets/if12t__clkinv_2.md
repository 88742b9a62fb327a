# if12t__clkinv_2

clock inverter, Y = !A, 2x drive, pull-up/pull-down balanced by the sizer for equal rise and fall (low edge skew)

- Function: `Y = !A`
- Size: 1.84 x 4.08 um (4 sites), area 7.51 um^2
- Layout: [picture](../../build/png/if12t__clkinv_2.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__clkinv_2`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 5.18 | 5.09 | 5.24 | 5.17 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 50.2 | 52.1 | 40.5 | 36.9 | 58.3 | 60.8 | 0.86 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 59.8 | 75.4 | 49.8 | 57.7 | 80.4 | 101.0 | 0.75 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 45.1 | 38.8 | 37.4 | 29.4 | 47.3 | 42.9 | 0.95 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 9.62 | 10.75 | 8.30 | 9.62 | 10.60 | 11.45 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.5456 | 2.848 | 0.1312 |
| ours, largest state | 1.085 | 5.689 | 0.2549 |
| kit, mean | 0.00391 | 4.747 | 0.009394 |

## Bound

Worst ratio over arcs and corners: 0.95 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
