# if12t__dfstp_1

positive-edge D flip-flop with asynchronous active-low set: SET_B=0 forces Q=1 at once, in either clock phase, and wins over CLK and D. Composed cell (idealfold/compose). Master and slave are if12t_p__latchr stages whose NAND2 forces their output to 1 while SET_B=0; D enters directly (gate load only) and Q is the slave's output through two inverters, so Q = D in normal operation and Q = 1 when set. 32 transistors.

- Function: `Q = IQ`
- Size: 16.56 x 4.08 um (36 sites), area 67.56 um^2
- Layout: [picture](../../build/png/if12t__dfstp_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__dfstp_1`, 9.66 x 2.72 um, area 26.28 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| CLK | input | 2.94 | 2.89 | 2.96 | 1.78 |
| D | input | 3.24 | 3.16 | 3.26 | 2.36 |
| SET_B | input | 7.85 | 7.76 | 7.94 | 3.40 |
| Q | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 391.1 | 363.1 | 72.8 | 65.6 | 539.7 | 378.1 | 0.72 | pass |
| SET_B -> Q | preset | 182.5 | - | 72.8 | - | 389.7 | - | 0.47 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 578.5 | 550.3 | 94.8 | 104.1 | 1128.5 | 745.2 | 0.51 | pass |
| SET_B -> Q | preset | 249.5 | - | 94.8 | - | 749.8 | - | 0.33 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 295.6 | 262.4 | 63.5 | 46.2 | 336.9 | 241.5 | 0.88 | pass |
| SET_B -> Q | preset | 149.1 | - | 63.6 | - | 220.8 | - | 0.68 | pass |

## Timing constraints

Setup, hold, recovery and removal of the constrained pin against the clock edge, and the minimum pulse width, in ps, read from the Liberty tables at 53.1 ps on both pins (rise / fall: the constrained pin's edge; for a pulse width, the pulse's polarity). Criterion and method: idealfold/views/sequential.py.

| pin | related | type | tt rise / fall | kit tt | ss rise / fall | kit ss | ff rise / fall | kit ff |
|---|---|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | 199.1 / 184.4 | 371.5 / 248.2 | 270.8 / 229.4 | 811.8 / 473.3 | 160.8 / 163.5 | 152.1 / 167.1 |
| D | CLK | hold_rising | -35.3 / 0.5 | -35.5 / -14.5 | -62.2 / 15.2 | -68.1 / -7.9 | -23.0 / -9.8 | -21.4 / -18.0 |
| D | CLK | setup_rising | 47.3 / 116.4 | 55.3 / 70.1 | 79.5 / 157.7 | 120.2 / 149.0 | 31.2 / 96.6 | 34.0 / 50.2 |
| SET_B | SET_B | min_pulse_width | - / 156.8 | - | - / 187.1 | - | - / 141.7 | - |
| SET_B | CLK | recovery_rising | -42.9 / - | -139.0 / - | -60.0 / - | -265.5 / - | -29.9 / - | -88.8 / - |
| SET_B | CLK | removal_rising | 133.6 / - | 156.5 / - | 197.6 / - | 299.0 / - | 98.7 / - | 102.5 / - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | 153.48 | 52.24 | 123.69 | 41.88 | 176.87 | 60.73 |
| SET_B -> Q (preset, one edge) | 91.90 | 68.98 | 73.44 | 55.06 | 105.85 | 48.86 |

Internal energy per clock cycle, fJ (the load adds C_load VDD^2 per output cycle on top): with D toggling every cycle (one clock->Q edge, the other clock edge, one D edge) / with D still (two clock edges):

| | tt | ss | ff |
|---|---|---|---|
| D toggling / D still | 148.21 / 68.84 | 119.01 / 54.87 | 171.16 / 80.27 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK | 31.11 / 37.73 | 17.03 / 23.01 | 24.89 / 29.98 | 13.66 / 17.59 | 36.12 / 44.15 | 19.71 / 26.63 |
| D | 27.72 / 39.75 | -0.73 / 7.12 | 21.99 / 32.37 | -0.36 / 5.66 | 32.34 / 44.81 | -0.81 / 7.92 |
| SET_B | -9.72 / 9.77 | 1.13 / 5.24 | -7.77 / 7.85 | 1.04 / 3.80 | -11.22 / 11.23 | 1.32 / 5.99 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 2.262 | 12.59 | 0.523 |
| ours, largest state | 3.284 | 17.13 | 0.7992 |
| kit, mean | 0.009956 | 20.88 | 0.01834 |

## Bound

Worst ratio over arcs and corners: 0.88 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
