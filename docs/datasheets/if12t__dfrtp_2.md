# if12t__dfrtp_2

positive-edge D flip-flop with asynchronous active-low reset: RESET_B=0 forces Q=0 at once, in either clock phase, and wins over CLK and D. Composed cell (idealfold/compose). Master and slave are if12t_p__latchr stages whose NAND2 forces their output to 1 while RESET_B=0; Q is the slave's output inverted, D enters inverted, so Q = D in normal operation. 2x output inverter (inv_2). 32 transistors.

- Function: `Q = IQ`
- Size: 17.02 x 4.08 um (37 sites), area 69.44 um^2
- Layout: [picture](../../build/png/if12t__dfrtp_2.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__dfrtp_2`, 9.66 x 2.72 um, area 26.28 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| CLK | input | 2.99 | 2.97 | 3.02 | 1.80 |
| D | input | 2.75 | 2.76 | 2.78 | 1.98 |
| RESET_B | input | 8.20 | 8.10 | 8.28 | 3.60 |
| Q | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 314.3 | 345.5 | 49.5 | 44.9 | 364.8 | 408.7 | 0.85 | pass |
| RESET_B -> Q | clear | - | 140.0 | - | 46.4 | - | 254.0 | 0.55 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 470.3 | 517.8 | 69.5 | 67.6 | 719.6 | 834.6 | 0.62 | pass |
| RESET_B -> Q | clear | - | 193.2 | - | 69.2 | - | 519.9 | 0.37 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 230.7 | 256.4 | 40.2 | 34.3 | 233.9 | 260.4 | 0.98 | pass |
| RESET_B -> Q | clear | - | 112.1 | - | 35.9 | - | 165.4 | 0.68 | pass |

## Timing constraints

Setup, hold, recovery and removal of the constrained pin against the clock edge, and the minimum pulse width, in ps, read from the Liberty tables at 53.1 ps on both pins (rise / fall: the constrained pin's edge; for a pulse width, the pulse's polarity). Criterion and method: idealfold/views/sequential.py.

| pin | related | type | tt rise / fall | kit tt | ss rise / fall | kit ss | ff rise / fall | kit ff |
|---|---|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | 226.3 / 301.1 | 228.2 / 266.3 | 311.3 / 403.5 | 419.9 / 530.0 | 179.5 / 248.1 | 144.0 / 164.1 |
| D | CLK | hold_rising | -35.3 / -74.0 | -35.2 / -43.6 | -47.9 / -111.9 | -75.8 / -87.6 | -30.3 / -57.4 | -20.8 / -34.3 |
| D | CLK | setup_rising | 156.2 / 85.7 | 64.2 / 117.2 | 228.3 / 130.0 | 137.1 / 274.1 | 118.9 / 66.2 | 37.8 / 79.2 |
| RESET_B | RESET_B | min_pulse_width | - / 169.7 | - | - / 204.9 | - | - / 153.2 | - |
| RESET_B | CLK | recovery_rising | -33.6 / - | -219.3 / - | -15.4 / - | -446.1 / - | -23.1 / - | -131.4 / - |
| RESET_B | CLK | removal_rising | 123.9 / - | 324.7 / - | 169.1 / - | 647.2 / - | 91.6 / - | 205.9 / - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | 146.11 | 46.01 | 118.00 | 36.86 | 169.07 | 52.66 |
| RESET_B -> Q (clear, one edge) | 57.66 | 9.24 | 46.17 | 7.45 | 66.75 | 10.50 |

Internal energy per clock cycle, fJ (the load adds C_load VDD^2 per output cycle on top): with D toggling every cycle (one clock->Q edge, the other clock edge, one D edge) / with D still (two clock edges):

| | tt | ss | ff |
|---|---|---|---|
| D toggling / D still | 155.40 / 67.01 | 125.17 / 53.45 | 179.48 / 78.15 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK | 30.22 / 36.79 | 16.00 / 24.39 | 24.21 / 29.25 | 13.02 / 18.53 | 35.12 / 43.04 | 18.52 / 28.32 |
| D | 43.98 / 47.13 | -1.05 / 6.00 | 36.41 / 37.45 | -0.61 / 4.73 | 49.20 / 54.61 | -1.33 / 6.88 |
| RESET_B | -10.01 / 10.06 | -5.68 / 4.82 | -8.01 / 8.09 | -4.10 / 3.38 | -11.57 / 11.58 | -6.71 / 5.70 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 2.714 | 14.96 | 0.6298 |
| ours, largest state | 4.064 | 21.69 | 0.9557 |
| kit, mean | 0.01066 | 19.52 | 0.0181 |

## Bound

Worst ratio over arcs and corners: 0.98 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
