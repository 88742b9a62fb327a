# if12t__hldut_1

the HLDUT double-upset-tolerant latch of Jiang et al. (Electronics 2018, Figure 3), Q = D while CLK = 1 (TG1-TG4 on), holds while CLK = 0 (the clocked inverters I1, I3, I5 and the C-element drive). Composed cell (idealfold/compose) of pieces from cells/pieces, each wired on li1 only; every net joining pieces runs on planned met1 trunks (idealfold/compose/trunks.py). Storage cell: clocked 2P1N inverters I1, I3, I5 (S1, S3, S5), each beside a 1P2N inverter I2, I4, I6 (S2, S4, S6); TG1-TG3 D -> S1, S3, S5; TG4 D -> Q as two halves in parallel; the clocked C-element S2, S4, S6 -> Q as two mirrored stacks; CLKB = !CLK made inside by a unit inverter. 52 transistors (the paper's 44, TG4 and the C-element each drawn as two halves).

- Function: `Q = IQ`
- Size: 27.60 x 4.08 um (60 sites), area 112.61 um^2
- Layout: [picture](../../build/png/if12t__hldut_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| CLK | input | 21.97 | 21.84 | 22.11 | - |
| D | input | 42.68 | 44.29 | 41.08 | - |
| Q | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 181.1 | 58.1 | 206.2 | 47.1 | - | - | - | - |
| D -> Q | combinational | 53.4 | 40.8 | 119.9 | 58.4 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 279.7 | 82.7 | 314.7 | 74.3 | - | - | - | - |
| D -> Q | combinational | 80.5 | 52.6 | 155.7 | 80.6 | - | - | - | - |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 126.1 | 43.9 | 148.3 | 35.3 | - | - | - | - |
| D -> Q | combinational | 39.3 | 33.3 | 103.1 | 47.4 | - | - | - | - |

## Timing constraints

Setup, hold, recovery and removal of the constrained pin against the clock edge, and the minimum pulse width, in ps, read from the Liberty tables at 53.1 ps on both pins (rise / fall: the constrained pin's edge; for a pulse width, the pulse's polarity). Criterion and method: idealfold/views/sequential.py.

| pin | related | type | tt rise / fall | kit tt | ss rise / fall | kit ss | ff rise / fall | kit ff |
|---|---|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | 244.5 / - | - | 347.4 / - | - | 191.1 / - | - |
| D | CLK | hold_falling | 69.5 / 108.7 | - | 77.5 / 122.6 | - | 68.4 / 104.8 | - |
| D | CLK | setup_falling | 101.4 / 103.5 | - | 138.7 / 146.3 | - | 81.0 / 82.5 | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | 72.16 | - | 57.98 | - | 83.93 | - |
| D -> Q (combinational) | 94.77 | - | 77.20 | - | 107.95 | - |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK | -10.78 / 72.49 | - | -8.32 / 57.35 | - | -12.82 / 84.93 | - |
| D | -3.42 / 3.43 | - | -2.73 / 2.74 | - | -4.04 / 4.04 | - |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 1.498 | 8.017 | 0.3749 |
| ours, largest state | 4.423 | 22.93 | 1.087 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
