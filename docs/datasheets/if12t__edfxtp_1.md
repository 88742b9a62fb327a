# if12t__edfxtp_1

positive-edge D flip-flop with data enable: on CLK rising, Q = D if DE=1, else Q keeps its value. Composed cell (idealfold/compose): an inverting 2:1 mux (D when DE=1, Q fed back when DE=0) feeds the dfxtp master-slave pair; Q is the slave's output inverted. 36 transistors.

- Function: `Q = IQ`
- Size: 18.40 x 4.08 um (40 sites), area 75.07 um^2
- Layout: [picture](../../build/png/if12t__edfxtp_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__edfxtp_1`, 11.04 x 2.72 um, area 30.03 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| CLK | input | 2.95 | 2.90 | 2.98 | 1.76 |
| D | input | 3.25 | 3.20 | 3.31 | 1.80 |
| DE | input | 6.69 | 5.79 | 6.79 | 3.29 |
| Q | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 345.6 | 379.1 | 97.4 | 87.4 | 366.4 | 410.4 | 0.92 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 509.8 | 569.2 | 128.7 | 136.5 | 699.3 | 882.0 | 0.65 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 257.3 | 280.5 | 83.7 | 63.5 | 240.7 | 248.3 | 1.13 | FAIL |

## Timing constraints

Setup, hold, recovery and removal of the constrained pin against the clock edge, and the minimum pulse width, in ps, read from the Liberty tables at 53.1 ps on both pins (rise / fall: the constrained pin's edge; for a pulse width, the pulse's polarity). Criterion and method: idealfold/views/sequential.py.

| pin | related | type | tt rise / fall | kit tt | ss rise / fall | kit ss | ff rise / fall | kit ff |
|---|---|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | 223.6 / 309.5 | 417.5 / 319.4 | 307.3 / 413.7 | 907.3 / 627.1 | 176.8 / 255.2 | 162.1 / 173.1 |
| D | CLK | hold_rising | -65.6 / -170.3 | -107.7 / -173.8 | -98.6 / -246.6 | -248.3 / -374.0 | -48.9 / -132.5 | -59.9 / -110.3 |
| D | CLK | setup_rising | 193.1 / 185.8 | 127.9 / 249.4 | 286.8 / 270.1 | 291.1 / 534.1 | 143.5 / 144.0 | 72.9 / 149.7 |
| DE | CLK | hold_rising | -54.5 / -138.2 | -120.3 / -171.7 | -78.8 / -208.0 | -458.7 / -356.1 | -43.1 / -108.5 | -68.6 / -147.3 |
| DE | CLK | setup_rising | 141.7 / 144.0 | 278.1 / 235.4 | 211.9 / 216.5 | 292.2 / 484.4 | 108.3 / 114.1 | 73.8 / 113.5 |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | 148.54 | 45.53 | 119.52 | 36.38 | 169.86 | 52.76 |

Internal energy per clock cycle, fJ (the load adds C_load VDD^2 per output cycle on top): with D toggling every cycle (one clock->Q edge, the other clock edge, one D edge) / with D still (two clock edges):

| | tt | ss | ff |
|---|---|---|---|
| D toggling / D still | 168.53 / 68.34 | 135.38 / 54.63 | 193.05 / 79.77 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK | 29.56 / 38.78 | 20.00 / 25.31 | 23.86 / 30.77 | 16.09 / 18.79 | 34.39 / 45.39 | 22.82 / 29.32 |
| D | 48.24 / 62.73 | 3.82 / 9.95 | 38.97 / 50.74 | 3.26 / 7.68 | 53.58 / 71.90 | 4.23 / 10.96 |
| DE | -2.76 / 21.02 | -0.28 / 10.78 | -2.12 / 17.89 | -0.10 / 8.32 | -3.17 / 24.65 | -0.44 / 12.21 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 2.217 | 12.47 | 0.5144 |
| ours, largest state | 3.771 | 20.59 | 0.8709 |
| kit, mean | 0.009787 | 18.16 | 0.02544 |

## Bound

Worst ratio over arcs and corners: 1.13 (bound 1.10): **fail**.

Bound and method: see [README.md](README.md).
