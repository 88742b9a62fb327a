# if12t__edfxtp_1

positive-edge D flip-flop with data enable: on CLK rising, Q = D if DE=1, else Q keeps its value. Composed cell (idealfold/compose): an inverting 2:1 mux (D when DE=1, Q fed back when DE=0) feeds the dfxtp master-slave pair; Q is the slave's output inverted. 36 transistors.

- Function: `Q = IQ`
- Size: 18.40 x 4.08 um (40 sites), area 75.07 um^2
- Layout: [picture](../../build/png/if12t__edfxtp_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| CLK | input | 2.95 | 2.89 | 2.98 | - |
| D | input | 3.25 | 3.17 | 3.28 | - |
| DE | input | 5.87 | 5.78 | 5.91 | - |
| Q | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Delays after extraction

Input transition 53.1 ps (20-80 %), load 9.52 fF; 50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's slower edge.

**tt** (25 C, 1.80 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | - | - | - | - | - | - | - | - |
| CLK -> D | hold_rising | - | - | - | - | - | - | - | - |
| CLK -> D | setup_rising | - | - | - | - | - | - | - | - |
| CLK -> DE | hold_rising | - | - | - | - | - | - | - | - |
| CLK -> DE | setup_rising | - | - | - | - | - | - | - | - |
| CLK -> Q | rising_edge | 346.9 | 380.4 | 97.2 | 87.5 | - | - | - | - |

**ss** (100 C, 1.60 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | - | - | - | - | - | - | - | - |
| CLK -> D | hold_rising | - | - | - | - | - | - | - | - |
| CLK -> D | setup_rising | - | - | - | - | - | - | - | - |
| CLK -> DE | hold_rising | - | - | - | - | - | - | - | - |
| CLK -> DE | setup_rising | - | - | - | - | - | - | - | - |
| CLK -> Q | rising_edge | 513.9 | 571.5 | 129.0 | 136.1 | - | - | - | - |

**ff** (-40 C, 1.95 V)

| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | - | - | - | - | - | - | - | - |
| CLK -> D | hold_rising | - | - | - | - | - | - | - | - |
| CLK -> D | setup_rising | - | - | - | - | - | - | - | - |
| CLK -> DE | hold_rising | - | - | - | - | - | - | - | - |
| CLK -> DE | setup_rising | - | - | - | - | - | - | - | - |
| CLK -> Q | rising_edge | 258.7 | 281.3 | 83.8 | 63.5 | - | - | - | - |

## Energy and leakage

Internal energy of one rising plus one falling output edge at the point above, in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; the load itself adds C_load VDD^2 per cycle: 30.85 fJ at tt, 24.37 fJ at ss, 36.20 fJ at ff).

| arc | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK -> CLK (min_pulse_width, one edge) | - | - | - | - | - | - |
| CLK -> D (hold_rising, one edge) | - | - | - | - | - | - |
| CLK -> D (setup_rising, one edge) | - | - | - | - | - | - |
| CLK -> DE (hold_rising, one edge) | - | - | - | - | - | - |
| CLK -> DE (setup_rising, one edge) | - | - | - | - | - | - |
| CLK -> Q (rising_edge) | 148.30 | - | 120.58 | - | 170.63 | - |

Input pin internal energy of one rising / one falling edge of the pin that does not switch the output, fJ:

| pin | tt | kit tt | ss | kit ss | ff | kit ff |
|---|---|---|---|---|---|---|
| CLK | 29.63 / 38.79 | - | 23.76 / 30.74 | - | 34.39 / 45.40 | - |
| D | 48.16 / 62.73 | - | 39.73 / 50.74 | - | 53.80 / 71.87 | - |
| DE | -2.77 / 21.74 | - | -2.13 / 17.27 | - | -3.18 / 24.64 | - |

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 16.4 | 27.98 | 12.52 |
| ours, largest state | 29 | 40.58 | 24.6 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
