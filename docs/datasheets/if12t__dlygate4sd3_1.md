# if12t__dlygate4sd3_1

hold-fix delay buffer, X = A, four inverting stages: unit inverter, two weak stages (each a 3-high nfet stack and a 3-high pfet stack, all at the 0.42 um minimum width, l=0.15: the delay comes from the stacks' series resistance driving the next weak stage's 6 gates), unit output inverter. The kit's cell gets its delay from long-channel devices, which this library does not draw. (Deeper stacks, 4 or 5 high, give more delay but take the generator 95 to 140 s to place and route; 3-high takes a few seconds.)

- Function: `X = !(!A&!A&!A)&!(!A&!A&!A)&!(!A&!A&!A)`
- Size: 5.52 x 4.08 um (12 sites), area 22.52 um^2
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 2.94 | 2.88 | - |
| X | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 704.4 | 619.3 | 93.7 | 120.0 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 1100.5 | 978.4 | 134.0 | 182.4 | - | - | - | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> X (combinational) | 69.40 | - | 55.08 | - |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.5503 | 2.885 |
| ours, largest state | 0.5503 | 2.885 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
