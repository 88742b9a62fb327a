# if12t__mullerc3_1

clocked three-input Muller C-element, inverting (Jiang et al., Electronics 2018): pfets CLK,A,B,C in series VPWR->Y, nfets CLKB,A,B,C in series VGND->Y. With complementary clocks it drives Y = !A while CLK=0, CLKB=1 and A=B=C and is high impedance otherwise (the full switch-level table is in idealfold.views).

- Function: `Y = !A`
- High impedance when: `!((!A&!B&!C&!CLK)|(A&B&C&CLKB))`
- Size: 9.66 x 4.08 um (21 sites), area 39.41 um^2
- Layout: [picture](../../build/png/if12t__mullerc3_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 9.55 | 9.40 | 9.69 | - |
| B | input | 9.94 | 9.82 | 10.08 | - |
| C | input | 10.20 | 10.06 | 10.36 | - |
| CLK | input | 6.63 | 6.61 | 6.65 | - |
| CLKB | input | 2.56 | 2.46 | 2.64 | - |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 120.7 | 118.7 | 156.1 | 111.1 | - | - | - | - |
| B -> Y | combinational | 111.4 | 128.5 | 155.7 | 111.7 | - | - | - | - |
| C -> Y | combinational | 89.6 | 130.1 | 149.6 | 105.5 | - | - | - | - |
| CLK -> Y | three_state_enable | 126.9 | - | 153.8 | - | - | - | - | - |
| CLKB -> Y | three_state_enable | - | 124.1 | - | 103.1 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 152.2 | 204.0 | 206.7 | 186.9 | - | - | - | - |
| B -> Y | combinational | 136.5 | 218.1 | 207.6 | 186.6 | - | - | - | - |
| C -> Y | combinational | 110.8 | 218.7 | 201.8 | 181.0 | - | - | - | - |
| CLK -> Y | three_state_enable | 157.8 | - | 207.0 | - | - | - | - | - |
| CLKB -> Y | three_state_enable | - | 209.2 | - | 177.7 | - | - | - | - |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 102.7 | 77.4 | 124.0 | 73.0 | - | - | - | - |
| B -> Y | combinational | 96.8 | 85.1 | 123.6 | 74.1 | - | - | - | - |
| C -> Y | combinational | 77.5 | 86.8 | 119.2 | 67.5 | - | - | - | - |
| CLK -> Y | three_state_enable | 107.9 | - | 122.4 | - | - | - | - | - |
| CLKB -> Y | three_state_enable | - | 81.7 | - | 66.4 | - | - | - | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 52.18 | - | 41.68 | - | 59.57 | - |
| B -> Y (combinational) | 44.99 | - | 34.44 | - | 52.99 | - |
| C -> Y (combinational) | 35.45 | - | 27.48 | - | 42.48 | - |
| CLK -> Y (three_state_enable, one edge) | 94.96 | - | 75.72 | - | 109.30 | - |
| CLKB -> Y (three_state_enable, one edge) | -15.58 | - | -12.75 | - | -18.00 | - |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.009128 | 0.04797 | 0.001373 |
| ours, largest state | 0.02221 | 0.427 | 0.01141 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
