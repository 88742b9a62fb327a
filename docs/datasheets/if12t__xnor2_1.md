# if12t__xnor2_1

Y = !(A^B); two stages: M = !(A&B) (NAND2), Y = !((A|B)&M) (OAI21). The OAI21 pull-down has M next to VGND and A||B next to Y: every diffusion net then has an even number of devices in the p row and two odd ones in the n row, so one gate order walks both rows without a diffusion break (A||B next to VGND: 9 sites, a break).

- Function: `Y = !(!(A&B)&(A|B))`
- Size: 4.14 x 4.08 um (9 sites), area 16.89 um^2
- Layout: [picture](../../build/png/if12t__xnor2_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__xnor2_1`, 3.22 x 2.72 um, area 8.76 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 7.68 | 7.59 | 7.78 | 4.51 |
| B | input | 8.04 | 7.94 | 8.10 | 4.56 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 142.3 | 137.2 | 99.2 | 99.1 | 249.1 | 103.7 | 0.57 | pass |
| B -> Y | combinational | 146.9 | 144.8 | 99.3 | 100.9 | 231.0 | 94.0 | 0.64 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 200.8 | 203.4 | 129.4 | 166.9 | 400.2 | 206.6 | 0.51 | pass |
| B -> Y | combinational | 210.9 | 213.0 | 129.0 | 168.5 | 373.6 | 186.0 | 0.57 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 112.8 | 103.7 | 86.6 | 64.7 | 176.4 | 66.3 | 0.64 | pass |
| B -> Y | combinational | 115.1 | 110.8 | 86.6 | 66.7 | 163.7 | 60.8 | 0.70 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 62.91 | 26.15 | 51.76 | 21.31 | 71.49 | 29.18 |
| B -> Y (combinational) | 53.57 | 25.61 | 43.78 | 20.56 | 60.97 | 28.20 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.9352 | 5.137 | 0.2168 |
| ours, largest state | 1.63 | 8.541 | 0.3861 |
| kit, mean | 0.002065 | 3.128 | 0.007874 |

## Bound

Worst ratio over arcs and corners: 0.70 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
