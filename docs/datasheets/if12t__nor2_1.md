# if12t__nor2_1

Y = !(A|B)

- Function: `Y = !(A|B)`
- Size: 2.76 x 4.08 um (6 sites), area 11.26 um^2
- Layout: [picture](../../build/png/if12t__nor2_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nor2_1`, 1.38 x 2.72 um, area 3.75 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 4.33 | 4.29 | 4.36 | 2.37 |
| B | input | 4.18 | 4.13 | 4.21 | 2.35 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 96.7 | 95.5 | 91.7 | 79.4 | 182.5 | 65.7 | 0.53 | pass |
| B -> Y | combinational | 84.2 | 80.0 | 91.7 | 66.1 | 167.3 | 61.4 | 0.50 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 123.6 | 144.7 | 121.4 | 128.0 | 299.4 | 111.9 | 0.48 | pass |
| B -> Y | combinational | 106.7 | 118.7 | 121.0 | 105.7 | 274.7 | 103.2 | 0.43 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 83.4 | 68.2 | 77.2 | 55.3 | 130.7 | 46.4 | 0.64 | pass |
| B -> Y | combinational | 72.3 | 58.1 | 77.0 | 47.1 | 120.9 | 43.6 | 0.60 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 18.37 | 10.61 | 15.54 | 8.97 | 20.42 | 11.55 |
| B -> Y (combinational) | 10.27 | 6.39 | 8.70 | 5.69 | 11.32 | 6.93 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -5.55 / 5.63 | -3.88 / 4.03 | -4.34 / 4.54 | -3.13 / 3.34 | -6.54 / 6.59 | -4.34 / 4.46 |
| B | -0.17 / 0.17 | -1.69 / 2.48 | -0.13 / 0.14 | -1.46 / 2.05 | -0.21 / 0.21 | -1.83 / 2.76 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.3718 | 2.377 | 0.07258 |
| ours, largest state | 1.036 | 5.65 | 0.2275 |
| kit, mean | 0.00197 | 2.117 | 0.003254 |

## Bound

Worst ratio over arcs and corners: 0.64 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
