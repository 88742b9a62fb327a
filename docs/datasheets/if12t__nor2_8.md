# if12t__nor2_8

Y = !(A|B)

- Function: `Y = !(A|B)`
- Size: 6.90 x 4.08 um (15 sites), area 28.15 um^2
- Layout: [picture](../../build/png/if12t__nor2_8.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nor2_8`, 7.36 x 2.72 um, area 20.02 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 18.39 | 18.15 | 18.56 | 16.98 |
| B | input | 18.32 | 18.05 | 18.58 | 16.86 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 55.4 | 60.0 | 35.2 | 35.2 | 108.9 | 40.1 | 0.55 | pass |
| B -> Y | combinational | 43.6 | 44.8 | 37.0 | 25.1 | 83.6 | 32.7 | 0.54 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 69.4 | 86.6 | 45.7 | 56.0 | 168.8 | 60.3 | 0.51 | pass |
| B -> Y | combinational | 53.1 | 61.6 | 45.7 | 36.1 | 131.3 | 50.9 | 0.47 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 47.4 | 43.8 | 30.0 | 26.3 | 81.0 | 27.1 | 0.59 | pass |
| B -> Y | combinational | 36.8 | 32.3 | 33.1 | 21.6 | 63.9 | 20.1 | 0.58 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 79.50 | 74.94 | 67.48 | 64.70 | 88.14 | 82.15 |
| B -> Y (combinational) | 39.54 | 43.72 | 33.89 | 34.21 | 43.95 | 49.69 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -25.37 / 25.64 | -29.62 / 32.77 | -19.80 / 20.56 | -23.87 / 25.59 | -29.81 / 30.05 | -33.11 / 36.96 |
| B | -0.64 / 0.64 | -13.57 / 15.43 | -0.48 / 0.50 | -11.58 / 17.79 | -0.78 / 0.78 | -14.57 / 15.63 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 1.312 | 7.482 | 0.3131 |
| ours, largest state | 3.694 | 17.97 | 0.9913 |
| kit, mean | 0.01198 | 7.641 | 0.03424 |

## Bound

Worst ratio over arcs and corners: 0.59 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
