# if12t__buf_2

buffer, X = A; two inverter stages, output stage 2x drive

- Function: `X = A`
- Size: 2.30 x 4.08 um (5 sites), area 9.38 um^2
- Layout: [picture](../../build/png/if12t__buf_2.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__buf_2`, 1.84 x 2.72 um, area 5.00 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 3.02 | 2.89 | 2.97 | 1.73 |
| X | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 100.2 | 106.2 | 42.3 | 39.5 | 118.6 | 135.8 | 0.78 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 142.5 | 146.6 | 57.6 | 60.5 | 201.9 | 249.4 | 0.59 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 77.4 | 84.6 | 35.6 | 29.3 | 82.9 | 93.1 | 0.91 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> X (combinational) | 34.88 | 27.22 | 28.42 | 22.80 | 39.76 | 30.02 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.8184 | 4.274 | 0.1968 |
| ours, largest state | 1.088 | 5.694 | 0.2587 |
| kit, mean | 0.003934 | 5.622 | 0.01023 |

## Bound

Worst ratio over arcs and corners: 0.91 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
