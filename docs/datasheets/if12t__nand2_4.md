# if12t__nand2_4

Y = !(A&B)

- Function: `Y = !(A&B)`
- Size: 4.60 x 4.08 um (10 sites), area 18.77 um^2
- Layout: [picture](../../build/png/if12t__nand2_4.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nand2_4`, 4.14 x 2.72 um, area 11.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 10.70 | 10.53 | 10.83 | 8.54 |
| B | input | 10.39 | 10.22 | 10.52 | 8.83 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 42.7 | 47.9 | 31.1 | 33.4 | 61.8 | 46.9 | 0.77 | pass |
| B -> Y | combinational | 48.3 | 52.1 | 34.3 | 32.2 | 71.9 | 51.5 | 0.73 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 50.9 | 69.9 | 36.9 | 52.6 | 87.8 | 82.6 | 0.80 | pass |
| B -> Y | combinational | 57.4 | 79.1 | 41.7 | 52.8 | 103.4 | 94.7 | 0.77 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 37.5 | 34.9 | 29.6 | 26.0 | 49.9 | 30.4 | 0.75 | pass |
| B -> Y | combinational | 43.1 | 37.3 | 32.1 | 23.5 | 57.3 | 33.1 | 0.75 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 27.84 | 17.12 | 23.94 | 16.38 | 30.67 | 17.92 |
| B -> Y (combinational) | 39.21 | 34.98 | 33.09 | 29.39 | 43.61 | 38.98 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -12.61 / 17.92 | -13.02 / 18.23 | -9.84 / 14.36 | -11.03 / 14.79 | -14.69 / 20.70 | -14.09 / 20.48 |
| B | -15.50 / 15.60 | -15.77 / 15.82 | -12.50 / 12.58 | -13.05 / 13.06 | -17.78 / 17.91 | -17.51 / 17.52 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 1.096 | 5.71 | 0.2678 |
| ours, largest state | 4.338 | 22.75 | 1.019 |
| kit, mean | 0.007123 | 4.652 | 0.01247 |

## Bound

Worst ratio over arcs and corners: 0.80 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
