# if12t__inv_2

inverter, Y = !A, 2x drive

- Function: `Y = !A`
- Size: 1.84 x 4.08 um (4 sites), area 7.51 um^2
- Kit cell: `sky130_fd_sc_hd__inv_2`, 1.38 x 2.72 um, area 3.75 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 5.21 | 5.15 | 4.46 |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 50.0 | 49.9 | 41.3 | 35.5 | 65.5 | 42.3 | 0.76 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 60.0 | 70.8 | 50.1 | 53.2 | 93.5 | 68.3 | 0.76 | pass |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (combinational) | 9.71 | 8.26 | 8.35 | 7.54 |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.5456 | 2.849 |
| ours, largest state | 1.085 | 5.689 |
| kit, mean | 0.004248 | 4.574 |

## Bound

Worst ratio over arcs and corners: 0.76 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
