# if12t__inv2p1n_1

2P1N inverter (Jiang et al., Electronics 2018): pull-up = pfets A,B in series, pull-down = nfet C.  Y=1 if A=B=0 and C=0; Y=0 if C=1 and not (A=B=0); z if neither; x (contention) if A=B=0 and C=1.

- Function: `Y = !C`
- High impedance when: `!((!A&!B)|C)`
- Size: 2.30 x 4.08 um (5 sites), area 9.38 um^2
- Layout: [picture](../../build/png/if12t__inv2p1n_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 2.29 | 2.30 | 2.29 | - |
| B | input | 2.29 | 2.29 | 2.29 | - |
| C | input | 1.00 | 0.97 | 1.02 | - |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | three_state_enable | 112.1 | - | 130.3 | - | - | - | - | - |
| B -> Y | three_state_enable | 99.9 | - | 130.4 | - | - | - | - | - |
| C -> Y | combinational | - | 102.4 | - | 87.5 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | three_state_enable | 143.3 | - | 171.8 | - | - | - | - | - |
| B -> Y | three_state_enable | 126.8 | - | 171.6 | - | - | - | - | - |
| C -> Y | combinational | - | 163.0 | - | 150.1 | - | - | - | - |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | three_state_enable | 94.7 | - | 107.3 | - | - | - | - | - |
| B -> Y | three_state_enable | 84.3 | - | 107.3 | - | - | - | - | - |
| C -> Y | combinational | - | 72.5 | - | 59.4 | - | - | - | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (three_state_enable, one edge) | 33.97 | - | 27.49 | - | 38.81 | - |
| B -> Y (three_state_enable, one edge) | 26.76 | - | 21.50 | - | 30.84 | - |
| C -> Y (combinational, one edge) | -15.01 | - | -11.86 | - | -17.61 | - |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.1259 | 0.7135 | 0.02979 |
| ours, largest state | 0.6156 | 2.995 | 0.1652 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
