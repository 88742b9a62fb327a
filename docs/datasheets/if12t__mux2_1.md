# if12t__mux2_1

2:1 multiplexer, X = S ? A1 : A0; an inverter makes SB, two transmission gates pass A0 (S=0) or A1 (S=1) to node M, two inverters drive X. A0 and A1 touch only diffusion: they are inputs because no rail reaches them.

- Function: `X = (A0&!S)|(A1&S)`
- Size: 5.06 x 4.08 um (11 sites), area 20.64 um^2
- Layout: [picture](../../build/png/if12t__mux2_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__mux2_1`, 4.14 x 2.72 um, area 11.26 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A0 | input | 7.25 | 7.44 | 7.09 | 1.56 |
| A1 | input | 7.54 | 7.73 | 7.38 | 1.88 |
| S | input | 5.79 | 5.71 | 5.84 | 3.40 |
| X | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X | combinational | 150.1 | 146.1 | 87.9 | 66.7 | 162.8 | 324.9 | 0.46 | pass |
| A1 -> X | combinational | 153.4 | 144.9 | 88.1 | 66.7 | 165.2 | 336.1 | 0.46 | pass |
| S -> X | combinational | 187.3 | 190.0 | 88.0 | 66.8 | 169.0 | 352.5 | 0.54 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X | combinational | 209.3 | 215.0 | 114.1 | 105.6 | 292.7 | 709.9 | 0.30 | pass |
| A1 -> X | combinational | 214.7 | 212.6 | 114.1 | 105.6 | 298.9 | 732.8 | 0.29 | pass |
| S -> X | combinational | 270.2 | 274.6 | 114.3 | 105.6 | 308.5 | 766.6 | 0.36 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X | combinational | 120.3 | 110.5 | 78.0 | 47.4 | 109.5 | 179.5 | 0.67 | pass |
| A1 -> X | combinational | 122.9 | 109.9 | 78.0 | 47.4 | 110.4 | 185.2 | 0.66 | pass |
| S -> X | combinational | 145.8 | 146.8 | 78.0 | 47.4 | 113.9 | 216.1 | 0.68 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A0 -> X (combinational) | 22.99 | 20.69 | 18.80 | 17.17 | 26.21 | 22.27 |
| A1 -> X (combinational) | 22.78 | 20.86 | 18.63 | 17.38 | 25.99 | 22.14 |
| S -> X (combinational) | 54.94 | 23.03 | 44.67 | 18.59 | 62.94 | 26.21 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A0 | -0.07 / 0.08 | -1.54 / 2.25 | -0.06 / 0.06 | -1.22 / 1.59 | -0.09 / 0.09 | -1.87 / 2.71 |
| A1 | -0.82 / 0.82 | -2.33 / 3.02 | -0.65 / 0.65 | -1.82 / 2.19 | -0.96 / 0.96 | -2.79 / 3.61 |
| S | -2.20 / 15.48 | -2.64 / 11.05 | -1.71 / 12.53 | -1.89 / 8.80 | -2.56 / 17.87 | -3.27 / 12.99 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.7704 | 4.242 | 0.1696 |
| ours, largest state | 1.024 | 5.651 | 0.2223 |
| kit, mean | 0.004028 | 6.128 | 0.003309 |

## Bound

Worst ratio over arcs and corners: 0.68 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
