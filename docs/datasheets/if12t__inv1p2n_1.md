# if12t__inv1p2n_1

1P2N inverter (Jiang et al., Electronics 2018): pull-up = pfet A, pull-down = nfets B,C in series.

- Function: `Y = !A`
- High impedance when: `!(!A|(B&C))`
- Size: 2.30 x 4.08 um (5 sites), area 9.38 um^2
- Layout: [picture](../../build/png/if12t__inv1p2n_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 2.01 | 2.00 | 2.03 | - |
| B | input | 1.55 | 1.51 | 1.59 | - |
| C | input | 1.34 | 1.30 | 1.36 | - |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 82.9 | - | 88.4 | - | - | - | - | - |
| B -> Y | three_state_enable | - | 81.0 | - | 79.9 | - | - | - | - |
| C -> Y | three_state_enable | - | 83.7 | - | 79.9 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 101.9 | - | 113.3 | - | - | - | - | - |
| B -> Y | three_state_enable | - | 124.3 | - | 133.6 | - | - | - | - |
| C -> Y | three_state_enable | - | 130.7 | - | 133.9 | - | - | - | - |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 73.9 | - | 77.1 | - | - | - | - | - |
| B -> Y | three_state_enable | - | 57.8 | - | 52.3 | - | - | - | - |
| C -> Y | three_state_enable | - | 59.1 | - | 52.2 | - | - | - | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational, one edge) | 29.20 | - | 23.49 | - | 33.65 | - |
| B -> Y (three_state_enable, one edge) | -15.03 | - | -11.87 | - | -17.64 | - |
| C -> Y (three_state_enable, one edge) | -15.03 | - | -11.87 | - | -17.64 | - |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.08162 | 0.4147 | 0.02139 |
| ours, largest state | 0.5423 | 2.844 | 0.1274 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
