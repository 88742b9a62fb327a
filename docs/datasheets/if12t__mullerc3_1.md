# if12t__mullerc3_1

clocked three-input Muller C-element, inverting (Jiang et al., Electronics 2018): pfets CLK,A,B,C in series VPWR->Y, nfets CLKB,A,B,C in series VGND->Y. With complementary clocks it drives Y = !A while CLK=0, CLKB=1 and A=B=C and is high impedance otherwise (the full switch-level table is in idealfold.views).

- Function: `Y = !A`
- High impedance when: `!((!A&!B&!C&!CLK)|(A&B&C&CLKB))`
- Size: 5.52 x 4.08 um (12 sites), area 22.52 um^2
- Layout: [picture](../../build/png/if12t__mullerc3_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 7.39 | 7.28 | 7.57 | - |
| B | input | 7.34 | 7.26 | 7.49 | - |
| C | input | 7.08 | 7.02 | 7.22 | - |
| CLK | input | 4.30 | 4.30 | 4.34 | - |
| CLKB | input | 2.01 | 2.06 | 2.08 | - |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 142.8 | 144.4 | 184.8 | 141.6 | - | - | - | - |
| B -> Y | combinational | 135.7 | 149.1 | 185.1 | 142.6 | - | - | - | - |
| C -> Y | combinational | 112.5 | 150.0 | 181.2 | 136.1 | - | - | - | - |
| CLK -> Y | three_state_enable | 145.3 | - | 183.0 | - | - | - | - | - |
| CLKB -> Y | three_state_enable | - | 150.9 | - | 134.8 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 179.7 | 246.9 | 245.2 | 238.0 | - | - | - | - |
| B -> Y | combinational | 167.3 | 252.2 | 245.5 | 239.5 | - | - | - | - |
| C -> Y | combinational | 140.6 | 252.9 | 242.4 | 233.1 | - | - | - | - |
| CLK -> Y | three_state_enable | 180.4 | - | 245.1 | - | - | - | - | - |
| CLKB -> Y | three_state_enable | - | 255.0 | - | 230.6 | - | - | - | - |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 119.5 | 94.9 | 146.7 | 93.5 | - | - | - | - |
| B -> Y | combinational | 115.5 | 99.4 | 146.4 | 95.3 | - | - | - | - |
| C -> Y | combinational | 95.2 | 99.5 | 144.2 | 88.5 | - | - | - | - |
| CLK -> Y | three_state_enable | 121.9 | - | 145.7 | - | - | - | - | - |
| CLKB -> Y | three_state_enable | - | 99.7 | - | 88.2 | - | - | - | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 35.90 | - | 28.79 | - | 41.02 | - |
| B -> Y (combinational) | 31.42 | - | 24.16 | - | 37.02 | - |
| C -> Y (combinational) | 24.75 | - | 19.34 | - | 29.64 | - |
| CLK -> Y (three_state_enable, one edge) | 69.54 | - | 55.34 | - | 80.22 | - |
| CLKB -> Y (three_state_enable, one edge) | -15.14 | - | -12.21 | - | -17.63 | - |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.005333 | 0.02656 | 0.000961 |
| ours, largest state | 0.01448 | 0.208 | 0.007607 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
