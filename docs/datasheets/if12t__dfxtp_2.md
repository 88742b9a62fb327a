# if12t__dfxtp_2

positive-edge D flip-flop, Q = D sampled on CLK rising. Composed cell (idealfold/compose): pieces from cells/pieces and library cells. Master latch transparent while CLK=0, slave while CLK=1; D is buffered by an inverter so the master sees a gate load only, Q is driven by an inverter from the slave. 2x output inverter (inv_2). 28 transistors.

- Function: `Q = IQ`
- Size: 15.18 x 4.08 um (33 sites), area 61.93 um^2
- Layout: [picture](../../build/png/if12t__dfxtp_2.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__dfxtp_2`, 7.82 x 2.72 um, area 21.27 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| CLK | input | 2.97 | 2.93 | 2.99 | 1.79 |
| D | input | 2.76 | 2.72 | 2.79 | 1.68 |
| Q | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 295.6 | 336.6 | 49.2 | 44.5 | 333.1 | 323.6 | 1.01 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 441.4 | 503.1 | 68.5 | 66.9 | 670.9 | 618.7 | 0.75 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 216.1 | 250.5 | 40.5 | 34.2 | 212.4 | 210.4 | 1.18 | FAIL |

## Timing constraints

Setup, hold, recovery and removal of the constrained pin against the clock edge, and the minimum pulse width, in ps, read from the Liberty tables at 53.1 ps on both pins (rise / fall: the constrained pin's edge; for a pulse width, the pulse's polarity). Criterion and method: idealfold/views/sequential.py.

| pin | related | type | tt rise / fall | kit tt | ss rise / fall | kit ss | ff rise / fall | kit ff |
|---|---|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | 211.6 / 306.0 | 236.2 / 264.3 | 289.9 / 409.3 | 460.4 / 525.1 | 168.4 / 252.1 | 142.0 / 162.1 |
| D | CLK | hold_rising | -34.3 / -72.8 | -31.8 / -47.6 | -46.7 / -109.2 | -70.7 / -87.9 | -28.0 / -57.4 | -18.3 / -39.8 |
| D | CLK | setup_rising | 161.6 / 85.7 | 59.6 / 114.5 | 233.8 / 128.7 | 139.5 / 271.9 | 124.1 / 66.5 | 32.9 / 76.7 |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | 138.27 | 48.95 | 111.53 | 40.01 | 158.37 | 55.00 |

Internal energy per clock cycle, fJ (the load adds C_load VDD^2 per output cycle on top): with D toggling every cycle (one clock->Q edge, the other clock edge, one D edge) / with D still (two clock edges):

| | tt | ss | ff |
|---|---|---|---|
| D toggling / D still | 153.06 / 67.26 | 123.09 / 53.63 | 176.38 / 78.53 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK | 28.64 / 38.62 | 17.41 / 22.31 | 22.98 / 30.65 | 14.12 / 17.23 | 33.33 / 45.20 | 20.14 / 25.85 |
| D | 45.40 / 45.22 | -0.66 / 5.30 | 37.47 / 35.89 | -0.44 / 4.09 | 51.38 / 52.61 | -0.86 / 6.11 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 2.296 | 12.59 | 0.5397 |
| ours, largest state | 3.522 | 18.84 | 0.8283 |
| kit, mean | 0.008445 | 15.39 | 0.01763 |

## Bound

Worst ratio over arcs and corners: 1.18 (bound 1.10): **fail**.

Bound and method: see [README.md](README.md).
