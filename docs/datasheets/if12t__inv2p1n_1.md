# if12t__inv2p1n_1

2P1N inverter (Jiang et al., Electronics 2018): pull-up = pfets A,B in series, pull-down = nfet C.  Y=1 if A=B=0 and C=0; Y=0 if C=1 and not (A=B=0); z if neither; x (contention) if A=B=0 and C=1.

- Function: `Y = !C`
- High impedance when: `!((!A&!B)|C)`
- Size: 3.22 x 4.08 um (7 sites), area 13.14 um^2
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | kit C tt (fF) |
|---|---|---|---|---|
| A | input | 3.39 | 3.40 | - |
| B | input | 3.10 | 3.11 | - |
| C | input | 1.29 | 1.26 | - |
| Y | output | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | three_state_enable | 98.6 | - | 90.3 | - | - | - | - | - |
| B -> Y | three_state_enable | 84.5 | - | 90.0 | - | - | - | - | - |
| C -> Y | combinational | - | 80.9 | - | 65.1 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | three_state_enable | 125.3 | - | 119.5 | - | - | - | - | - |
| B -> Y | three_state_enable | 106.5 | - | 119.1 | - | - | - | - | - |
| C -> Y | combinational | - | 119.6 | - | 104.3 | - | - | - | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss).

| arc | tt | kit tt | ss | kit ss |
|---|---|---|---|---|
| A -> Y (three_state_enable, one edge) | 38.51 | - | 31.20 | - |
| B -> Y (three_state_enable, one edge) | 28.59 | - | 22.97 | - |
| C -> Y (combinational, one edge) | -14.50 | - | -11.46 | - |

| leakage (nW) | tt | ss |
|---|---|---|
| ours, mean over input states | 0.2133 | 1.36 |
| ours, largest state | 1.036 | 5.65 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
