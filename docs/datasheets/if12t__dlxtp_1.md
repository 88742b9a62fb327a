# if12t__dlxtp_1

positive latch, the traditional latch of Jiang et al. (Electronics 2018, Figure 1) with its clock inverter inside: GN = !GATE; TG1 passes D to the storage node N1 while GATE=1; inverter I1 drives N2 = !N1, inverter I2 drives N3 = N1, and TG2 closes the loop N3 -> N1 while GATE=0; the output inverter drives Q = !N2. Transparent (Q = D) when GATE=1, holds when GATE=0.

- Function: `Q = IQ`
- Size: 5.52 x 4.08 um (12 sites), area 22.52 um^2
- Layout: [picture](../../build/png/if12t__dlxtp_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__dlxtp_1`, 5.52 x 2.72 um, area 15.01 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| D | input | 7.73 | 7.91 | 7.56 | 1.77 |
| GATE | input | 6.20 | 6.11 | 6.27 | 1.75 |
| Q | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| GATE -> Q | rising_edge | 205.7 | 184.4 | 81.7 | 75.0 | 350.8 | 296.8 | 0.59 | pass |
| D -> Q | combinational | 171.0 | 170.8 | 81.6 | 75.0 | 368.2 | 253.9 | 0.46 | pass |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| GATE -> Q | rising_edge | 301.4 | 272.5 | 108.7 | 116.8 | 701.7 | 573.2 | 0.43 | pass |
| D -> Q | combinational | 244.5 | 248.8 | 108.5 | 117.0 | 731.0 | 484.9 | 0.34 | pass |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| GATE -> Q | rising_edge | 155.8 | 137.3 | 70.0 | 54.4 | 223.3 | 192.2 | 0.70 | pass |
| D -> Q | combinational | 132.8 | 130.3 | 70.0 | 54.4 | 236.1 | 169.5 | 0.56 | pass |

## Timing constraints

Setup, hold, recovery and removal of the constrained pin against the clock edge, and the minimum pulse width, in ps, read from the Liberty tables at 53.1 ps on both pins (rise / fall: the constrained pin's edge; for a pulse width, the pulse's polarity). Criterion and method: idealfold/views/sequential.py.

| pin | related | type | tt rise / fall | kit tt | ss rise / fall | kit ss | ff rise / fall | kit ff |
|---|---|---|---|---|---|---|---|---|
| D | GATE | hold_falling | -48.2 / -69.3 | -182.5 / -24.9 | -78.9 / -102.6 | -400.6 / -55.9 | -28.9 / -50.6 | -105.1 / -14.4 |
| D | GATE | setup_falling | 83.7 / 96.7 | 194.5 / 36.1 | 130.9 / 133.9 | 431.7 / 80.0 | 59.5 / 76.6 | 111.0 / 22.0 |
| GATE | GATE | min_pulse_width | 160.8 / - | 235.2 / - | 219.6 / - | 463.6 / - | 129.6 / - | 127.0 / - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| GATE -> Q (rising_edge) | 47.00 | 39.45 | 38.61 | 31.98 | 53.13 | 44.27 |
| D -> Q (combinational) | 54.32 | 41.05 | 44.52 | 33.28 | 61.57 | 46.38 |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| D | -0.91 / 0.91 | 2.14 / 7.70 | -0.72 / 0.73 | 2.12 / 6.07 | -1.07 / 1.07 | 2.49 / 8.90 |
| GATE | -3.77 / 17.54 | 9.66 / 16.91 | -2.93 / 14.18 | 8.15 / 13.21 | -4.40 / 20.30 | 11.08 / 19.54 |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 1.096 | 5.706 | 0.2675 |
| ours, largest state | 1.63 | 8.538 | 0.3861 |
| kit, mean | 0.007928 | 12.66 | 0.0184 |

## Bound

Worst ratio over arcs and corners: 0.70 (bound 1.10): **pass**.

Bound and method: see [README.md](README.md).
