# if12t__mullerc3_1

clocked three-input Muller C-element, inverting (Jiang et al., Electronics 2018): pfets CLK,A,B,C in series VPWR->Y, nfets CLKB,A,B,C in series VGND->Y. With complementary clocks it drives Y = !A while CLK=0, CLKB=1 and A=B=C and is high impedance otherwise (the full switch-level table is in idealfold.views).

- Function: `Y = !A`
- High impedance when: `!((!A&!B&!C&!CLK)|(A&B&C&CLKB))`
- Size: 9.66 x 4.08 um (21 sites), area 39.41 um^2
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 9.20 | 9.04 | - |
| B | input | 9.68 | 9.55 | - |
| C | input | 10.03 | 9.89 | - |
| CLK | input | 6.57 | 6.63 | - |
| CLKB | input | 2.54 | 2.48 | - |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 113.5 | 102.5 | 122.5 | 85.4 | - | - | - | - |
| B -> Y | combinational | 102.5 | 106.8 | 117.7 | 92.2 | - | - | - | - |
| C -> Y | combinational | 84.7 | 113.3 | 108.0 | 87.3 | - | - | - | - |
| CLK -> Y | three_state_enable | 116.0 | - | 127.6 | - | - | - | - | - |
| CLKB -> Y | three_state_enable | - | 101.7 | - | 85.3 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 143.1 | 172.6 | 171.2 | 148.4 | - | - | - | - |
| B -> Y | combinational | 129.0 | 180.6 | 158.0 | 158.8 | - | - | - | - |
| C -> Y | combinational | 105.9 | 190.5 | 146.2 | 152.9 | - | - | - | - |
| CLK -> Y | three_state_enable | 144.8 | - | 202.2 | - | - | - | - | - |
| CLKB -> Y | three_state_enable | - | 171.9 | - | 148.4 | - | - | - | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (combinational) | 48.98 | - | 40.27 | - |
| B -> Y (combinational) | 41.30 | - | 32.69 | - |
| C -> Y (combinational) | 33.45 | - | 26.43 | - |
| CLK -> Y (three_state_enable, one edge) | 91.59 | - | 74.26 | - |
| CLKB -> Y (three_state_enable, one edge) | -15.44 | - | -12.32 | - |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.009127 | 0.04796 |
| ours, largest state | 0.02221 | 0.427 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
