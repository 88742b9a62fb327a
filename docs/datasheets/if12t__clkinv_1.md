# if12t__clkinv_1

clock inverter, Y = !A, 1x drive, pull-up/pull-down balanced by the sizer for equal rise and fall (low edge skew)

- Function: `Y = !A`
- Size: 1.38 x 4.08 um (3 sites), area 5.63 um^2
- Layout: [picture](../../build/png/if12t__clkinv_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__clkinv_1`, 1.38 x 2.72 um, area 3.75 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 2.75 | 2.69 | 2.79 | 3.08 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 73.5 | 73.6 | 71.9 | 63.1 | 71.3 | 93.1 | 0.79 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 90.0 | 108.1 | 92.3 | 100.7 | 101.6 | 161.2 | 0.67 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 65.7 | 53.9 | 63.9 | 45.8 | 57.1 | 64.8 | 1.01 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 7.03 | 6.72 | 6.00 | 5.85 | 7.68 | 7.08 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.2728 | 1.425 | 0.06562 |
| ours, largest state | 0.5423 | 2.844 | 0.1274 |
| kit, mean | 0.001568 | 4.28 | 0.002307 |

## Bound

Worst ratio over arcs and corners: 1.01 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
