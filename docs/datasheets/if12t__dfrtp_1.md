# if12t__dfrtp_1

positive-edge D flip-flop with asynchronous active-low reset: RESET_B=0 forces Q=0 at once, in either clock phase, and wins over CLK and D. Composed cell (idealfold/compose). Master and slave are if12t_p__latchr stages whose NAND2 forces their output to 1 while RESET_B=0; Q is the slave's output inverted, D enters inverted, so Q = D in normal operation. 32 transistors.

- Function: `Q = IQ`
- Size: 16.56 x 4.08 um (36 sites), area 67.56 um^2
- Layout: [picture](../../build/png/if12t__dfrtp_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__dfrtp_1`, 9.20 x 2.72 um, area 25.02 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| CLK | input | 2.99 | 2.97 | 3.02 | 1.79 |
| D | input | 2.75 | 2.76 | 2.78 | 1.98 |
| RESET_B | input | 8.20 | 8.10 | 8.27 | 3.60 |
| Q | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 330.5 | 359.2 | 78.2 | 69.9 | 363.4 | 392.9 | 0.91 | pass |
| RESET_B -> Q | clear | - | 152.6 | - | 72.9 | - | 238.2 | 0.64 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 490.2 | 541.6 | 104.9 | 109.1 | 703.5 | 790.9 | 0.68 | pass |
| RESET_B -> Q | clear | - | 215.0 | - | 113.1 | - | 475.4 | 0.45 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 245.9 | 264.6 | 66.5 | 50.6 | 236.6 | 252.7 | 1.05 | pass |
| RESET_B -> Q | clear | - | 119.7 | - | 53.1 | - | 158.1 | 0.76 | pass |

## Timing constraints

Setup, hold, recovery and removal of the constrained pin against the clock edge, and the minimum pulse width, in ps, read from the Liberty tables at 53.1 ps on both pins (rise / fall: the constrained pin's edge; for a pulse width, the pulse's polarity). Criterion and method: idealfold/views/sequential.py.

| pin | related | type | tt rise / fall | kit tt | ss rise / fall | kit ss | ff rise / fall | kit ff |
|---|---|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | 226.7 / 300.2 | 214.2 / 265.3 | 311.8 / 402.6 | 392.3 / 528.4 | 180.0 / 247.6 | 141.0 / 163.1 |
| D | CLK | hold_rising | -35.3 / -74.0 | -35.4 / -47.2 | -47.8 / -111.9 | -75.9 / -95.1 | -30.3 / -57.4 | -20.9 / -37.1 |
| D | CLK | setup_rising | 155.1 / 85.7 | 60.5 / 116.0 | 227.0 / 130.1 | 131.7 / 274.0 | 118.7 / 66.3 | 35.1 / 78.0 |
| RESET_B | RESET_B | min_pulse_width | - / 156.3 | - | - / 188.0 | - | - / 142.1 | - |
| RESET_B | CLK | recovery_rising | -34.9 / - | -230.7 / - | -16.7 / - | -463.2 / - | -23.4 / - | -142.9 / - |
| RESET_B | CLK | removal_rising | 123.9 / - | 324.7 / - | 169.1 / - | 647.2 / - | 91.6 / - | 205.9 / - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | 137.02 | 38.33 | 110.83 | 30.42 | 158.31 | 43.67 |
| RESET_B -> Q (clear, one edge) | 53.12 | 6.97 | 42.74 | 5.36 | 61.17 | 6.97 |

Internal energy per clock cycle, fJ (the load adds C_load VDD^2 per output cycle on top): with D toggling every cycle (one clock->Q edge, the other clock edge, one D edge) / with D still (two clock edges):

| | tt | ss | ff |
|---|---|---|---|
| D toggling / D still | 150.85 / 67.01 | 121.59 / 53.45 | 174.12 / 78.16 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK | 30.22 / 36.79 | 16.00 / 24.42 | 24.21 / 29.24 | 13.01 / 18.69 | 35.12 / 43.04 | 18.52 / 28.35 |
| D | 43.98 / 47.13 | -1.06 / 6.00 | 36.41 / 37.45 | -0.78 / 4.59 | 49.20 / 54.64 | -1.33 / 6.96 |
| RESET_B | -10.04 / 10.08 | -5.68 / 4.82 | -8.03 / 8.10 | -4.10 / 3.62 | -11.59 / 11.60 | -6.69 / 5.69 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 2.352 | 13.07 | 0.5436 |
| ours, largest state | 3.522 | 18.85 | 0.8283 |
| kit, mean | 0.01165 | 18.85 | 0.01398 |

## Bound

Worst ratio over arcs and corners: 1.05 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
