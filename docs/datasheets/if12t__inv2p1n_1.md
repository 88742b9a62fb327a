# if12t__inv2p1n_1

2P1N inverter (Jiang et al., Electronics 2018): pull-up = pfets A,B in series, pull-down = nfet C.  Y=1 if A=B=0 and C=0; Y=0 if C=1 and not (A=B=0); z if neither; x (contention) if A=B=0 and C=1.

- Function: `Y = !C`
- High impedance when: `!((!A&!B)|C)`
- Size: 3.22 x 4.08 um (7 sites), area 13.14 um^2
- Layout: [picture](../../build/png/if12t__inv2p1n_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 3.40 | 3.42 | 3.41 | - |
| B | input | 3.11 | 3.13 | 3.12 | - |
| C | input | 1.29 | 1.26 | 1.31 | - |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | three_state_enable | 98.5 | - | 107.1 | - | - | - | - | - |
| B -> Y | three_state_enable | 84.5 | - | 107.1 | - | - | - | - | - |
| C -> Y | combinational | - | 96.4 | - | 76.4 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | three_state_enable | 125.3 | - | 141.6 | - | - | - | - | - |
| B -> Y | three_state_enable | 106.5 | - | 141.5 | - | - | - | - | - |
| C -> Y | combinational | - | 145.9 | - | 123.7 | - | - | - | - |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | three_state_enable | 84.7 | - | 89.3 | - | - | - | - | - |
| B -> Y | three_state_enable | 72.8 | - | 89.2 | - | - | - | - | - |
| C -> Y | combinational | - | 68.8 | - | 53.1 | - | - | - | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (three_state_enable, one edge) | 38.51 | - | 31.19 | - | 43.99 | - |
| B -> Y (three_state_enable, one edge) | 28.59 | - | 22.97 | - | 32.98 | - |
| C -> Y (combinational, one edge) | -14.50 | - | -11.46 | - | -17.02 | - |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.2133 | 1.36 | 0.04102 |
| ours, largest state | 1.036 | 5.65 | 0.2275 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
