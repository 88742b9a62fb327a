# if12t__dlxtp_1

positive latch, the traditional latch of Jiang et al. (Electronics 2018, Figure 1) with its clock inverter inside: GN = !GATE; TG1 passes D to the storage node N1 while GATE=1; inverter I1 drives N2 = !N1, inverter I2 drives N3 = N1, and TG2 closes the loop N3 -> N1 while GATE=0; the output inverter drives Q = !N2. Transparent (Q = D) when GATE=1, holds when GATE=0.

- Function: `Q = IQ`
- Size: 5.52 x 4.08 um (12 sites), area 22.52 um^2
- Layout: [picture](../../build/png/if12t__dlxtp_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| D | input | 4.86 | 5.01 | 4.70 | - |
| GATE | input | 5.50 | 5.42 | 5.57 | - |
| Q | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| GATE -> Q | rising_edge | 205.7 | 184.4 | 81.7 | 75.0 | - | - | - | - |
| D -> Q | combinational | 171.0 | 170.8 | 81.6 | 75.0 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| GATE -> Q | rising_edge | 301.4 | 272.5 | 108.7 | 116.8 | - | - | - | - |
| D -> Q | combinational | 244.5 | 248.8 | 108.5 | 117.0 | - | - | - | - |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| GATE -> Q | rising_edge | 155.8 | 137.3 | 70.0 | 54.4 | - | - | - | - |
| D -> Q | combinational | 132.8 | 130.3 | 70.0 | 54.4 | - | - | - | - |

## Timing constraints

Setup, hold, recovery and removal of the constrained pin against the clock edge, and the minimum pulse width, in ps, read from the Liberty tables at 53.1 ps on both pins (rise / fall: the constrained pin's edge; for a pulse width, the pulse's polarity). Criterion and method: idealfold/views/sequential.py.

| pin | related | type | tt rise / fall | kit tt | ss rise / fall | kit ss | ff rise / fall | kit ff |
|---|---|---|---|---|---|---|---|---|
| D | GATE | hold_falling | -48.1 / -69.3 | - | -78.8 / -102.6 | - | -28.9 / -50.6 | - |
| D | GATE | setup_falling | 83.6 / 96.7 | - | 130.9 / 133.8 | - | 59.5 / 76.6 | - |
| GATE | GATE | min_pulse_width | 160.8 / - | - | 219.6 / - | - | 129.6 / - | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| GATE -> Q (rising_edge) | 47.00 | - | 38.61 | - | 53.13 | - |
| D -> Q (combinational) | 54.32 | - | 44.52 | - | 61.57 | - |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| D | -0.91 / 0.91 | - | -0.72 / 0.73 | - | -1.07 / 1.07 | - |
| GATE | -3.80 / 17.53 | - | -2.95 / 14.17 | - | -4.42 / 20.29 | - |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 1.096 | 5.706 | 0.2675 |
| ours, largest state | 1.63 | 8.538 | 0.3861 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
