# if12t__nand2_8

Y = !(A&B)

- Function: `Y = !(A&B)`
- Size: 7.36 x 4.08 um (16 sites), area 30.03 um^2
- Layout: [picture](../../build/png/if12t__nand2_8.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nand2_8`, 7.36 x 2.72 um, area 20.02 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 20.48 | 19.87 | 20.45 | 16.93 |
| B | input | 19.80 | 19.39 | 19.89 | 17.21 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 35.4 | 41.6 | 25.6 | 26.6 | 55.8 | 43.6 | 0.75 | pass |
| B -> Y | combinational | 41.6 | 46.0 | 27.3 | 24.7 | 67.8 | 48.0 | 0.68 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 42.8 | 59.8 | 28.5 | 39.7 | 78.4 | 73.1 | 0.76 | pass |
| B -> Y | combinational | 49.0 | 69.2 | 31.7 | 39.6 | 96.1 | 85.8 | 0.72 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 30.2 | 29.7 | 24.4 | 21.7 | 45.6 | 28.6 | 0.66 | pass |
| B -> Y | combinational | 36.4 | 32.7 | 26.2 | 18.9 | 54.7 | 30.3 | 0.67 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 50.83 | 34.72 | 43.58 | 33.21 | 56.58 | 36.98 |
| B -> Y (combinational) | 71.95 | 69.60 | 60.80 | 58.61 | 80.25 | 77.86 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -25.14 / 34.97 | -26.50 / 36.38 | -19.58 / 28.05 | -22.45 / 29.63 | -29.29 / 40.33 | -28.83 / 40.92 |
| B | -30.69 / 30.90 | -31.22 / 31.31 | -24.74 / 24.91 | -25.78 / 25.84 | -35.23 / 35.43 | -34.58 / 34.71 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 2.014 | 10.14 | 0.5198 |
| ours, largest state | 7.978 | 40.43 | 1.992 |
| kit, mean | 0.004553 | 7.892 | 0.03356 |

## Bound

Worst ratio over arcs and corners: 0.76 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
