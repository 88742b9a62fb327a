# if12t__inv_2

inverter, Y = !A, 2x drive

- Function: `Y = !A`
- Size: 1.84 x 4.08 um (4 sites), area 7.51 um^2
- Layout: [picture](../../build/png/if12t__inv_2.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__inv_2`, 1.38 x 2.72 um, area 3.75 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 5.28 | 5.19 | 5.34 | 4.46 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 50.3 | 50.2 | 40.7 | 35.0 | 65.5 | 42.3 | 0.77 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 60.0 | 70.9 | 49.8 | 52.8 | 93.5 | 68.3 | 0.76 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 45.1 | 37.2 | 37.7 | 28.6 | 52.8 | 27.9 | 0.85 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 9.78 | 8.26 | 8.43 | 7.54 | 10.77 | 8.85 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.5456 | 2.849 | 0.1312 |
| ours, largest state | 1.085 | 5.689 | 0.2549 |
| kit, mean | 0.004248 | 4.574 | 0.006236 |

## Bound

Worst ratio over arcs and corners: 0.85 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
