# if12t__dlygate4sd3_1

hold-fix delay buffer, X = A, four inverting stages: unit inverter, two weak stages (each a 3-high nfet stack and a 3-high pfet stack, all at the 0.42 um minimum width, l=0.15: the delay comes from the stacks' series resistance driving the next weak stage's 6 gates), unit output inverter. The kit's cell gets its delay from long-channel devices, which this library does not draw. (Deeper stacks, 4 or 5 high, give more delay but take the generator 95 to 140 s to place and route; 3-high takes a few seconds.)

- Function: `X = !(!A&!A&!A)&!(!A&!A&!A)&!(!A&!A&!A)`
- Size: 5.52 x 4.08 um (12 sites), area 22.52 um^2
- Layout: [picture](../../build/png/if12t__dlygate4sd3_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__dlygate4sd3_1`, 3.68 x 2.72 um, area 10.01 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| A | input | 2.95 | 2.92 | 3.00 | 1.64 |
| X | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 703.0 | 618.5 | 93.9 | 120.0 | 589.7 | 595.4 | 1.18 | FAIL |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 1098.0 | 976.7 | 134.1 | 182.5 | 1119.5 | 1201.3 | 0.91 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 497.9 | 432.8 | 76.3 | 87.7 | 413.1 | 399.2 | 1.21 | FAIL |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| A -> X (combinational) | 69.34 | 52.49 | 54.98 | 41.14 | 80.81 | 61.84 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0.5503 | 2.885 | 0.135 |
| ours, largest state | 0.5503 | 2.885 | 0.135 |
| kit, mean | 0.004177 | 5.7 | 0.02392 |

## Bound

Worst ratio over arcs and corners: 1.21 (bound 1.10): **fail**.

Bound and method: see [README.md](README.md).
