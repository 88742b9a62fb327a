# Issue 11: clock, hold, antenna and filler cells; flip-flop netlists; synchronous block RTL

Measured on this branch (seqcells). Library sign-off: `reports/signoff.md` (42/42 cells,
library array PASS). Kit figures: sky130_fd_sc_hd Liberty, bilinear at 53.1 ps / 9.5 fF.

## Static and special cells (sign-off: tap|cell|tap DRC, netgen LVS, parasitic ngspice)

Delays in ps, tPLH / tPHL, 53 ps slew, 9.5 fF, after Magic C + coupling extraction.

| cell | sites | area um² (kit) | Magic / KLayout DRC | LVS | tt | kit tt | ss | kit ss |
|---|---|---|---|---|---|---|---|---|
| clkbuf_1 | 5 | 9.38 (3.75) | 0 / 0 | match | 112.7 / 112.7 | 137 / 122 | 154.8 / 160.5 | 230 / 210 |
| clkbuf_2 | 6 | 11.26 (5.00) | 0 / 0 | match | 101.5 / 103.8 | 120 / 123 | 144.1 / 143.4 | 202 / 205 |
| clkbuf_4 | 8 | 15.01 (7.51) | 0 / 0 | match | 81.2 / 79.2 | 134 / 145 | 114.3 / 105.2 | 232 / 244 |
| clkbuf_8 | 13 | 24.40 (13.76) | 0 / 0 | match | 69.9 / 69.8 | 119 / 136 | 95.8 / 91.5 | 204 / 230 |
| clkinv_1 | 3 | 5.63 (3.75) | 0 / 0 | match | 73.3 / 73.4 | 71 / 93 | 89.7 / 107.9 | 102 / 161 |
| clkinv_2 | 4 | 7.51 (5.00) | 0 / 0 | match | 50.0 / 52.0 | 58 / 61 | 59.7 / 75.2 | 80 / 101 |
| clkinv_4 | 6 | 11.26 (8.76) | 0 / 0 | match | 38.2 / 40.1 | 49 / 46 | 45.4 / 53.9 | 66 / 74 |
| dlygate4sd3_1 | 12 | 22.52 (10.01) | 0 / 0 | match | 704.3 / 619.3 | 590 / 595 | 1100.3 / 979.9 | 1119 / 1201 |
| diode_2 | 2 | 3.75 (2.50) | 0 / 0 | match (1 diode, area+perim) | - | - | - | - |
| fill_2 / 4 / 8 | 2 / 4 / 8 | 3.75 / 7.51 / 15.01 | 0 / 0 | .ext ports, 4 nets | - | - | - | - |

- Clock cells: sized as drive cells (unit inverter x drive; clkbuf's first stage x N/2) and
  then balanced by the sizer (one scale, on the output stage only for clkbuf). Schematic
  ratio tPLH/tPHL after balance 0.997..1.003 (cells/SIZING.md). clkinv_1 needed no trim:
  it equals inv_1. Existing cells: no width changed (sizer run, `--check` OK).
- dlygate4sd3_1: unit inverter, two weak inverters (3 nfets and 3 pfets in series, all
  0.42 um, l=0.15), unit inverter. The delay is the weak stacks' series resistance
  charging the next weak stage's six gates. 4- and 5-high stacks took the generator 95 s
  and 140 s to place and route, so the cell uses 3-high stacks (26 s).
- diode_2: n+ diffusion 0.385 x 1.28 um (diff, nsdm, areaid.diode 81/23, outside the
  nwell). Magic extracts `sky130_fd_pr__diode_pw2nd_05v5` (VNB -> DIODE, area 4.928e11,
  perim 3.33e6 in its units); netgen compares it with the schematic (2 % tolerance on area
  and perimeter). LEF: CLASS CORE ANTENNACELL, ANTENNADIFFAREA 0.492800 (kit 0.4347).
  Liberty pin capacitance from ngspice on the extracted junction: 0.76 fF tt, 0.88 fF ss.

## Flip-flops (composed netlists; schematic level, ngspice, `tests/seqbench.py`)

Flattened pieces with the sizer's diffusion estimates, no wiring parasitics (optimistic).
9.5 fF on Q, 53 ps slews. Setup/hold: least D-to-CLK time for the right capture with
CLK->Q within 10 % of its settled value (sweeps 50/10/2 ps); "r"/"f": D rising/falling.

| cell | transistors | CLK->Q rise / fall tt | ss | setup r / f tt | ss | hold r / f tt | ss | async tt / ss |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | 28 | 236 / 309 | 347 / 464 | 102 / 94 | 154 / 138 | -12 / -82 | -18 / -122 | - |
| dfxtp_2 | 28 | 227 / 297 | 338 / 442 | - | - | - | - | - |
| dfrtp_1 | 32 | 241 / 320 | 358 / 480 | 104 / 98 | 158 / 146 | -14 / -86 | -20 / -130 | RESET_B->Q 146 / 206 |
| dfrtp_2 | 32 | 231 / 308 | 347 / 457 | - | - | - | - | RESET_B->Q 134 / 182 |
| dfstp_1 | 32 | 341 / 268 | 502 / 410 | 54 / 64 | 92 / 92 | -44 / 24 | -74 / 40 | SET_B->Q 167 / 227 |
| edfxtp_1 | 36 | 254 / 323 | 370 / 486 | 138 / 136 | 222 / 202 | -50 / -124 | -86 / -184 | - |

Hold columns: "r" is the hold of a D rising after the edge (the flop keeps a captured 0),
"f" of a D falling. Kit (tt): dfxtp_1 CLK->Q 347 / 322, setup 55 (D rise) / 112 (D fall),
hold -32 / -55; dfrtp_1 363 / 393, RESET_B->Q 238; dfstp_1 540 / 378, SET_B->Q 390;
edfxtp_1 366 / 410, setup 128 / 249.

Functional (tt and ss, 40 cycles of 5 ns, random D/DE, reset/set pulses in the low
phase, the high phase and 20 ps before a rising edge): dfxtp_1 78, dfxtp_2 78, dfrtp_1
87, dfrtp_2 86, dfstp_1 86, edfxtp_1 72 samples, 0 mismatches at both corners. Damaged
copies caught in the same run: slave on the master's phase (23/78), reset missing in the
slave (5/85), enable mux inputs swapped (36/72).

## Synchronous block (tests/cases/block_sync, RTL vs behavioural reference, iverilog)

UART TX/RX (4 clocks a bit) + two 4 x 8 FIFOs + CRC-16/CCITT on both sides + error
counters + the sampler; Yosys generic synthesis:
164 flip-flops (124 async-reset + enable, 34 async-set + enable, 4 async reset or set
without enable, 1 plain, 1 enable without reset) and a latch, besides the instantiated
dfxtp_2 and dfrtp_2. Seeds 1, 2, 3 x 40000 cycles (10 ns clock), 0 mismatches on
every output every cycle; host bytes read 349 / 436 / 317, written 657 / 735 / 659;
coverage: RX FIFO full 10482 / 10729 / 10881 cycles, TX FIFO full 12421 / 20668 / 16717, RX
overflows 230 / 227 / 213, framing errors 23 / 29 / 53, asynchronous resets 17 / 7 / 21,
cycles with en=0 1783 / 1611 / 1708. Damaged RTL caught: CRC polynomial, FIFO full flag, start-bit
recheck, enable on the TX pop. The ORFS flow of this block waits for the flip-flops' views.
