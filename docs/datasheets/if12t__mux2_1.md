# if12t__mux2_1

2:1 multiplexer, X = S ? A1 : A0; an inverter makes SB, two transmission gates pass A0 (S=0) or A1 (S=1) to node M, two inverters drive X. A0 and A1 touch only diffusion: they are inputs because no rail reaches them.

- Function: `X = (A0&!S)|(A1&S)`
- Size: 5.06 x 4.08 um (11 sites), area 20.64 um^2
- Layout: [picture](../../build/png/if12t__mux2_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A0 | input | 7.25 | 7.44 | 7.06 | - |
| A1 | input | 7.53 | 7.72 | 7.35 | - |
| S | input | 5.16 | 5.09 | 5.23 | - |
| X | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X | combinational | 150.1 | 146.1 | 87.9 | 66.7 | - | - | - | - |
| A1 -> X | combinational | 153.4 | 144.9 | 88.1 | 66.7 | - | - | - | - |
| S -> X | combinational | 187.3 | 190.0 | 88.0 | 66.8 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X | combinational | 209.3 | 215.0 | 114.1 | 105.6 | - | - | - | - |
| A1 -> X | combinational | 214.7 | 212.6 | 114.1 | 105.6 | - | - | - | - |
| S -> X | combinational | 270.2 | 274.6 | 114.3 | 105.6 | - | - | - | - |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X | combinational | 120.3 | 110.5 | 78.0 | 47.4 | - | - | - | - |
| A1 -> X | combinational | 122.9 | 109.9 | 78.0 | 47.4 | - | - | - | - |
| S -> X | combinational | 145.8 | 146.8 | 78.0 | 47.4 | - | - | - | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A0 -> X (combinational) | 22.99 | - | 18.80 | - | 26.21 | - |
| A1 -> X (combinational) | 22.78 | - | 18.63 | - | 25.99 | - |
| S -> X (combinational) | 54.94 | - | 44.67 | - | 62.94 | - |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A0 | -0.07 / 0.08 | - | -0.06 / 0.06 | - | -0.09 / 0.09 | - |
| A1 | -0.82 / 0.82 | - | -0.65 / 0.65 | - | -0.96 / 0.96 | - |
| S | -2.20 / 15.48 | - | -1.71 / 12.53 | - | -2.56 / 17.87 | - |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.7704 | 4.242 | 0.1696 |
| ours, largest state | 1.024 | 5.651 | 0.2223 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
