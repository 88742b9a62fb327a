# if12t__hldut_1

the HLDUT double-upset-tolerant latch of Jiang et al. (Electronics 2018, Figure 3), Q = D while CLK = 1 (TG1-TG4 on), holds while CLK = 0 (the clocked inverters I1, I3, I5 and the C-element drive). Composed cell (idealfold/compose) of pieces from cells/pieces, each wired on li1 only; every net joining pieces runs on planned met1 trunks (idealfold/compose/trunks.py). Storage cell: clocked 2P1N inverters I1, I3, I5 (S1, S3, S5), each beside a 1P2N inverter I2, I4, I6 (S2, S4, S6); TG1-TG3 D -> S1, S3, S5; TG4 D -> Q as two halves in parallel; the clocked C-element S2, S4, S6 -> Q as two mirrored stacks; CLKB = !CLK made inside by a unit inverter. 52 transistors (the paper's 44, TG4 and the C-element each drawn as two halves).

- Function: `Q = IQ`
- Size: 27.60 x 4.08 um (60 sites), area 112.61 um^2
- Layout: [picture](../../build/png/if12t__hldut_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| CLK | input | 26.58 | 26.37 | 26.61 | - |
| D | input | 73.55 | 75.81 | 71.18 | - |
| Q | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 179.2 | 56.0 | 202.7 | 44.6 | - | - | - | - |
| D -> Q | combinational | 51.2 | 39.4 | 115.8 | 57.0 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 276.1 | 78.9 | 309.7 | 69.4 | - | - | - | - |
| D -> Q | combinational | 76.4 | 50.2 | 149.2 | 77.3 | - | - | - | - |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 125.0 | 42.5 | 145.9 | 34.0 | - | - | - | - |
| D -> Q | combinational | 38.1 | 32.2 | 100.2 | 46.9 | - | - | - | - |

## Timing constraints

Setup, hold, recovery and removal of the constrained pin against the clock edge, and the minimum pulse width, in ps, read from the Liberty tables at 53.1 ps on both pins (rise / fall: the constrained pin's edge; for a pulse width, the pulse's polarity). Criterion and method: idealfold/views/sequential.py.

| pin | related | type | tt rise / fall | kit tt | ss rise / fall | kit ss | ff rise / fall | kit ff |
|---|---|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | 244.5 / - | - | 346.9 / - | - | 190.6 / - | - |
| D | CLK | hold_falling | 72.3 / 113.1 | - | 81.6 / 126.9 | - | 69.8 / 110.2 | - |
| D | CLK | setup_falling | 101.4 / 103.3 | - | 138.5 / 144.8 | - | 81.0 / 81.3 | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | 72.02 | - | 57.86 | - | 83.82 | - |
| D -> Q (combinational) | 94.57 | - | 77.05 | - | 107.76 | - |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK | -10.82 / 72.48 | - | -8.34 / 57.39 | - | -12.83 / 84.93 | - |
| D | -3.43 / 3.43 | - | -2.73 / 2.74 | - | -4.05 / 4.04 | - |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 1.498 | 8.015 | 0.3749 |
| ours, largest state | 4.423 | 22.92 | 1.086 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
