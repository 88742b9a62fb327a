# if12t__dfxtp_1

positive-edge D flip-flop, Q = D sampled on CLK rising. Composed cell (idealfold/compose): pieces from cells/pieces and library cells. Master latch transparent while CLK=0, slave while CLK=1; D is buffered by an inverter so the master sees a gate load only, Q is driven by an inverter from the slave. 28 transistors.

- Function: `Q = IQ`
- Size: 14.72 x 4.08 um (32 sites), area 60.06 um^2
- Layout: [picture](../../build/png/if12t__dfxtp_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__dfxtp_1`, 7.36 x 2.72 um, area 20.02 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| CLK | input | 2.97 | 2.93 | 3.00 | 1.79 |
| D | input | 2.76 | 2.72 | 2.79 | 1.68 |
| Q | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 304.7 | 347.0 | 76.8 | 69.2 | 347.1 | 321.6 | 1.00 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 451.4 | 521.5 | 102.5 | 107.9 | 688.7 | 615.3 | 0.76 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 226.0 | 256.3 | 65.9 | 50.1 | 223.5 | 210.3 | 1.15 | FAIL |

## Timing constraints

Setup, hold, recovery and removal of the constrained pin against the clock edge, and the minimum pulse width, in ps, read from the Liberty tables at 53.1 ps on both pins (rise / fall: the constrained pin's edge; for a pulse width, the pulse's polarity). Criterion and method: idealfold/views/sequential.py.

| pin | related | type | tt rise / fall | kit tt | ss rise / fall | kit ss | ff rise / fall | kit ff |
|---|---|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | 208.0 / 306.0 | 227.2 / 263.3 | 284.6 / 409.7 | 440.9 / 518.6 | 165.3 / 252.1 | 140.0 / 162.1 |
| D | CLK | hold_rising | -34.3 / -72.9 | -31.9 / -55.1 | -46.8 / -109.2 | -70.8 / -102.8 | -28.0 / -57.4 | -18.3 / -45.0 |
| D | CLK | setup_rising | 161.7 / 85.7 | 54.7 / 112.2 | 234.0 / 128.7 | 126.8 / 266.5 | 124.1 / 66.5 | 30.3 / 75.5 |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | 127.59 | 39.66 | 103.13 | 32.26 | 145.75 | 44.60 |

Internal energy per clock cycle, fJ (the load adds C_load VDD^2 per output cycle on top): with D toggling every cycle (one clock->Q edge, the other clock edge, one D edge) / with D still (two clock edges):

| | tt | ss | ff |
|---|---|---|---|
| D toggling / D still | 147.72 / 67.25 | 118.89 / 53.63 | 170.09 / 78.54 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK | 28.64 / 38.62 | 17.41 / 22.34 | 22.98 / 30.65 | 14.12 / 17.28 | 33.33 / 45.21 | 20.14 / 25.90 |
| D | 45.40 / 45.21 | -0.65 / 5.30 | 37.46 / 35.89 | -0.50 / 4.10 | 51.40 / 52.62 | -0.86 / 6.11 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 2.024 | 11.16 | 0.4741 |
| ours, largest state | 2.979 | 16 | 0.7009 |
| kit, mean | 0.008439 | 14.65 | 0.01452 |

## Bound

Worst ratio over arcs and corners: 1.15 (bound 1.10): **fail**.

Bound and method: see [README.md](README.md).
