# if12t__nand2_4

Y = !(A&B)

- Function: `Y = !(A&B)`
- Size: 2.76 x 4.08 um (6 sites), area 11.26 um^2
- Layout: [picture](../../build/png/if12t__nand2_4.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nand2_4`, 4.14 x 2.72 um, area 11.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 7.16 | 7.01 | 7.29 | 8.54 |
| B | input | 6.81 | 6.70 | 6.86 | 8.83 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 49.5 | 57.0 | 38.4 | 43.6 | 61.8 | 46.9 | 0.92 | pass |
| B -> Y | combinational | 54.6 | 60.7 | 42.1 | 43.2 | 71.9 | 51.5 | 0.84 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 59.5 | 85.0 | 47.4 | 71.6 | 87.8 | 82.6 | 0.97 | pass |
| B -> Y | combinational | 65.7 | 93.3 | 52.4 | 71.9 | 103.4 | 94.7 | 0.90 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 43.6 | 41.6 | 35.2 | 32.0 | 49.9 | 30.4 | 0.87 | pass |
| B -> Y | combinational | 48.3 | 43.5 | 38.1 | 30.1 | 57.3 | 33.1 | 0.84 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 19.61 | 17.12 | 16.84 | 16.38 | 21.42 | 17.92 |
| B -> Y (combinational) | 26.38 | 34.98 | 22.18 | 29.39 | 29.30 | 38.98 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -8.71 / 11.50 | -13.02 / 18.23 | -6.86 / 9.19 | -11.03 / 14.79 | -10.07 / 13.27 | -14.09 / 20.48 |
| B | -9.97 / 10.02 | -15.77 / 15.82 | -8.01 / 8.05 | -13.05 / 13.06 | -11.44 / 11.49 | -17.51 / 17.52 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.6066 | 2.967 | 0.1657 |
| ours, largest state | 2.395 | 11.81 | 0.6282 |
| kit, mean | 0.007123 | 4.652 | 0.01247 |

## Bound

Worst ratio over arcs and corners: 0.97 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
