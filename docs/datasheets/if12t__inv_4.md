# if12t__inv_4

inverter, Y = !A, 4x drive

- Function: `Y = !A`
- Size: 2.76 x 4.08 um (6 sites), area 11.26 um^2
- Layout: [picture](../../build/png/if12t__inv_4.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__inv_4`, 2.30 x 2.72 um, area 6.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 10.07 | 9.91 | 10.19 | 9.00 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 38.5 | 36.7 | 28.2 | 22.3 | 55.5 | 33.6 | 0.69 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 45.7 | 49.7 | 32.3 | 28.2 | 77.4 | 53.9 | 0.64 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 33.7 | 27.2 | 27.1 | 20.2 | 45.2 | 20.5 | 0.74 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 17.10 | 16.49 | 14.73 | 15.28 | 19.19 | 18.53 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 1.088 | 5.695 | 0.2587 |
| ours, largest state | 2.169 | 11.38 | 0.5097 |
| kit, mean | 0.004463 | 6.1 | 0.01246 |

## Bound

Worst ratio over arcs and corners: 0.74 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
