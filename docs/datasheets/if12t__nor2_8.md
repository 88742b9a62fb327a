# if12t__nor2_8

Y = !(A|B)

- Function: `Y = !(A|B)`
- Size: 12.88 x 4.08 um (28 sites), area 52.55 um^2
- Layout: [picture](../../build/png/if12t__nor2_8.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__nor2_8`, 7.36 x 2.72 um, area 20.02 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 28.82 | 28.64 | 29.12 | 16.98 |
| B | input | 29.27 | 29.04 | 29.57 | 16.86 |
| Y | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 52.5 | 54.6 | 32.1 | 30.4 | 108.9 | 40.1 | 0.50 | pass |
| B -> Y | combinational | 40.4 | 40.3 | 34.1 | 21.7 | 83.6 | 32.7 | 0.48 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 66.4 | 77.8 | 42.2 | 47.9 | 168.8 | 60.3 | 0.46 | pass |
| B -> Y | combinational | 49.9 | 55.1 | 42.3 | 29.8 | 131.3 | 50.9 | 0.42 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 44.6 | 41.3 | 27.2 | 23.6 | 81.0 | 27.1 | 0.55 | pass |
| B -> Y | combinational | 33.6 | 29.4 | 30.7 | 19.1 | 63.9 | 20.1 | 0.53 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> Y (combinational) | 144.92 | 74.94 | 124.22 | 64.70 | 158.80 | 82.15 |
| B -> Y (combinational) | 75.08 | 43.72 | 65.45 | 34.21 | 81.69 | 49.69 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A | -43.80 / 44.30 | -29.62 / 32.77 | -34.16 / 35.55 | -23.87 / 25.59 | -51.45 / 51.88 | -33.11 / 36.96 |
| B | -1.26 / 1.27 | -13.57 / 15.43 | -0.96 / 0.98 | -11.58 / 17.79 | -1.54 / 1.54 | -14.57 / 15.63 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 2.583 | 15.59 | 0.5557 |
| ours, largest state | 7.247 | 37.25 | 1.764 |
| kit, mean | 0.01198 | 7.641 | 0.03424 |

## Bound

Worst ratio over arcs and corners: 0.55 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
