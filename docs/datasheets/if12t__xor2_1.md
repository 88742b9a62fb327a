# if12t__xor2_1

X = A^B; two stages: N = !(A|B) (NOR2), X = !((A&B)|N) (AOI21). The AOI21 pull-up has N next to VPWR and A||B next to X: every diffusion net then has an even number of devices in the n row and two odd ones in the p row, so one gate order walks both rows without a diffusion break (A||B next to VPWR: 9 sites, a break).

- Function: `X = !((A&B)|!(A|B))`
- Size: 3.68 x 4.08 um (8 sites), area 15.01 um^2
- Layout: [picture](../../build/png/if12t__xor2_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__xor2_1`, 3.22 x 2.72 um, area 8.76 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 6.75 | 6.66 | 6.81 | 4.38 |
| B | input | 6.43 | 6.32 | 6.55 | 4.34 |
| X | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 200.7 | 201.6 | 134.8 | 110.1 | 221.5 | 186.0 | 0.91 | pass |
| B -> X | combinational | 177.0 | 188.5 | 133.9 | 110.3 | 228.2 | 167.5 | 0.83 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 289.4 | 307.3 | 179.2 | 184.7 | 368.6 | 338.1 | 0.83 | pass |
| B -> X | combinational | 251.3 | 289.1 | 177.2 | 184.9 | 383.5 | 310.5 | 0.75 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 154.5 | 148.8 | 111.3 | 75.9 | 154.6 | 125.5 | 1.00 | pass |
| B -> X | combinational | 137.9 | 137.9 | 110.2 | 76.1 | 156.7 | 112.7 | 0.88 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> X (combinational) | 54.64 | 16.91 | 45.26 | 14.20 | 61.14 | 18.72 |
| B -> X (combinational) | 45.23 | 15.15 | 37.53 | 12.97 | 50.51 | 16.47 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.592 | 3.198 | 0.1483 |
| ours, largest state | 1.222 | 6.16 | 0.3239 |
| kit, mean | 0.004278 | 4.695 | 0.005121 |

## Bound

Worst ratio over arcs and corners: 1.00 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
