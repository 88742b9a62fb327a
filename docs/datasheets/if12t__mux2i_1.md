# if12t__mux2i_1

inverting 2:1 multiplexer, Y = !(S ? A1 : A0); an inverter makes SB, two transmission gates pass A0 (S=0) or A1 (S=1) to node M, an inverter drives Y. A0 and A1 touch only diffusion: they are inputs because no rail reaches them.

- Function: `Y = (!A0&!S)|(!A1&S)`
- Size: 3.68 x 4.08 um (8 sites), area 15.01 um^2
- Layout: [picture](../../build/png/if12t__mux2i_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__mux2i_1`, 3.68 x 2.72 um, area 10.01 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A0 | input | 8.13 | 8.34 | 7.93 | 2.21 |
| A1 | input | 8.33 | 8.54 | 8.12 | 2.26 |
| S | input | 6.32 | 6.22 | 6.35 | 4.65 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> Y | combinational | 103.7 | 106.5 | 73.7 | 66.8 | 218.0 | 99.7 | 0.49 | pass |
| A1 -> Y | combinational | 102.0 | 109.6 | 73.5 | 67.0 | 229.6 | 104.4 | 0.48 | pass |
| S -> Y | combinational | 142.5 | 143.4 | 73.8 | 66.8 | 235.8 | 107.0 | 0.61 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> Y | combinational | 140.4 | 156.1 | 96.5 | 105.1 | 352.3 | 203.2 | 0.44 | pass |
| A1 -> Y | combinational | 137.2 | 161.6 | 96.2 | 105.4 | 381.5 | 212.6 | 0.42 | pass |
| S -> Y | combinational | 192.8 | 217.1 | 97.0 | 105.5 | 379.6 | 219.0 | 0.57 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> Y | combinational | 85.8 | 78.6 | 64.1 | 48.4 | 139.2 | 59.4 | 0.62 | pass |
| A1 -> Y | combinational | 84.8 | 80.7 | 64.1 | 48.4 | 144.7 | 60.5 | 0.59 | pass |
| S -> Y | combinational | 117.6 | 103.0 | 64.1 | 47.5 | 170.2 | 68.7 | 0.69 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A0 -> Y (combinational) | 7.11 | 11.14 | 6.08 | 9.44 | 7.83 | 8.40 |
| A1 -> Y (combinational) | 7.08 | 12.54 | 6.05 | 10.44 | 7.80 | 9.45 |
| S -> Y (combinational) | 40.82 | 15.26 | 33.34 | 12.57 | 46.66 | 17.15 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A0 | -0.12 / 0.12 | -2.52 / 4.63 | -0.10 / 0.10 | -2.21 / 3.71 | -0.14 / 0.14 | -2.76 / 5.21 |
| A1 | -0.93 / 0.93 | -3.16 / 4.91 | -0.74 / 0.74 | -2.66 / 3.98 | -1.10 / 1.10 | -3.49 / 5.56 |
| S | -2.79 / 16.07 | -1.31 / 15.14 | -2.18 / 12.99 | -0.86 / 12.63 | -3.23 / 18.60 | -1.49 / 17.11 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.5456 | 2.85 | 0.1312 |
| ours, largest state | 1.085 | 5.689 | 0.2549 |
| kit, mean | 0.005891 | 5.482 | 0.007911 |

## Bound

Worst ratio over arcs and corners: 0.69 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
