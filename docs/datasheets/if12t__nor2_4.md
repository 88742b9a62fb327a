# if12t__nor2_4

Y = !(A|B)

- Function: `Y = !(A|B)`
- Size: 7.36 x 4.08 um (16 sites), area 30.03 um^2
- Layout: [picture](../../build/png/if12t__nor2_4.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nor2_4`, 4.14 x 2.72 um, area 11.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 14.49 | 14.40 | 14.65 | 8.73 |
| B | input | 14.63 | 14.50 | 14.79 | 8.69 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 56.9 | 57.6 | 38.0 | 33.7 | 118.8 | 41.7 | 0.48 | pass |
| B -> Y | combinational | 44.8 | 43.9 | 39.5 | 24.5 | 95.8 | 36.6 | 0.47 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 71.4 | 81.8 | 49.6 | 52.5 | 187.9 | 64.7 | 0.44 | pass |
| B -> Y | combinational | 54.6 | 59.8 | 49.5 | 34.4 | 151.9 | 56.8 | 0.39 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 49.1 | 44.4 | 32.4 | 26.4 | 87.5 | 28.2 | 0.56 | pass |
| B -> Y | combinational | 38.4 | 33.4 | 35.2 | 21.4 | 71.5 | 23.2 | 0.54 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 67.37 | 38.54 | 57.28 | 33.27 | 74.56 | 41.82 |
| B -> Y (combinational) | 33.09 | 22.72 | 28.42 | 17.64 | 36.62 | 26.01 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -21.72 / 22.01 | -15.02 / 16.60 | -16.95 / 17.67 | -12.10 / 13.00 | -25.52 / 25.78 | -16.73 / 19.08 |
| B | -0.62 / 0.62 | -6.79 / 8.07 | -0.47 / 0.49 | -5.84 / 9.23 | -0.76 / 0.76 | -7.34 / 7.50 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 1.351 | 8.338 | 0.2786 |
| ours, largest state | 3.785 | 19.9 | 0.8861 |
| kit, mean | 0.002703 | 4.279 | 0.01287 |

## Bound

Worst ratio over arcs and corners: 0.56 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
