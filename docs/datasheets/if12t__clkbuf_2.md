# if12t__clkbuf_2

clock buffer, X = A; two inverter stages, output stage 2x drive, pull-up/pull-down balanced by the sizer for equal rise and fall (low edge skew)

- Function: `X = A`
- Size: 2.76 x 4.08 um (6 sites), area 11.26 um^2
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 2.84 | 2.80 | - |
| X | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 101.6 | 104.0 | 45.4 | 39.0 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 144.0 | 143.5 | 61.4 | 60.1 | - | - | - | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> X (combinational) | 33.69 | - | 27.47 | - |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.8004 | 4.258 |
| ours, largest state | 1.052 | 5.662 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
