# if12t__nor2_1

Y = !(A|B)

- Function: `Y = !(A|B)`
- Size: 1.84 x 4.08 um (4 sites), area 7.51 um^2
- Layout: [picture](../../build/png/if12t__nor2_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nor2_1`, 1.38 x 2.72 um, area 3.75 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 3.08 | 3.04 | 3.11 | 2.37 |
| B | input | 3.16 | 3.12 | 3.21 | 2.35 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 111.3 | 102.2 | 113.5 | 89.7 | 182.5 | 65.7 | 0.61 | pass |
| B -> Y | combinational | 100.3 | 88.9 | 113.2 | 77.9 | 167.3 | 61.4 | 0.60 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 142.7 | 162.7 | 149.4 | 153.0 | 299.4 | 111.9 | 0.54 | pass |
| B -> Y | combinational | 128.0 | 139.2 | 149.2 | 132.3 | 274.7 | 103.2 | 0.51 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 94.2 | 72.4 | 93.6 | 61.1 | 130.7 | 46.4 | 0.72 | pass |
| B -> Y | combinational | 84.5 | 63.8 | 93.8 | 53.7 | 120.9 | 43.6 | 0.70 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 15.16 | 10.61 | 12.80 | 8.97 | 16.78 | 11.55 |
| B -> Y (combinational) | 9.36 | 6.39 | 7.93 | 5.69 | 10.29 | 6.93 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -4.19 / 4.25 | -3.88 / 4.03 | -3.28 / 3.42 | -3.13 / 3.34 | -4.92 / 4.98 | -4.34 / 4.46 |
| B | -0.10 / 0.10 | -1.69 / 2.48 | -0.08 / 0.08 | -1.46 / 2.05 | -0.12 / 0.12 | -1.83 / 2.76 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.2191 | 1.246 | 0.05282 |
| ours, largest state | 0.6156 | 2.995 | 0.1652 |
| kit, mean | 0.00197 | 2.117 | 0.003254 |

## Bound

Worst ratio over arcs and corners: 0.72 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
