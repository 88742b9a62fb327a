# CI run on 2 cores (clean clone of the commit with 30 cells)

Command: `git clone /work/main /tmp/ciclone && cd /tmp/ciclone && CI=true taskset -c 0,1 bash .ci/run`
(2026-12-16, the 8-core machine limited to 2 cores; `make` then picks `JOBS=2` from `nproc`).
Exit 0.

| stage | s |
|---|---|
| setup (venv) | 15.3 |
| pytest (295 passed, 6 slow deselected) | 258.7 |
| cells (30 cells, 2 jobs) | 13.2 |
| check (sign-off, 30/30 PASS, array PASS) | 285.2 |
| views-check (LEF, Liberty tt+ss, datasheets regenerated and equal; interpolation tt and ss clean, 208 table values, worst -6.0 % inv_8 cell_rise tt) | 424.2 |
| of which characterisation, 2 corners | 292.2 |
| block (ORFS flow 170.6, DRC, LVS, STA, sim) | 193.8 |
| **total** | **1191** |

## Damaged copies (each line as printed by CI)

| damage | caught by |
|---|---|
| li1 spacing cut to 0.085 um in nand2_1 | Magic li.3 (3), KLayout li.3 (2) |
| met1 spacing cut to 0.070 um in nand2_1 | Magic met1.2 (4), KLayout m1.2 (1) |
| nand2_1, routing of Y left out | LVS: nets differ 9 vs 8, badnets |
| nand2_1, the only licon of A removed | LVS: (no matching pin) A |
| aoi21_1, A1/B1 swapped in the layout | func_tt: 2 mismatches |
| aoi21_1, A1/B1 swapped (planted), in the block | block gate-level sim with the extracted cell's model: 30 of 5616 vectors mismatch |
| oai211_1, one li1 jumper removed (planted) | LVS: device counts differ |
| oai211_1, inner node n_b cut | LVS: device counts differ |
| LEF: inv_1 pin A moved 0.46 um | LEF check: met1 RECT not on net A |
| Liberty tt: inv_1 cell_fall[4][4] halved | re-simulation check (table 0.1315 ns vs ngspice 0.1647 ns) and regeneration check (file differs) |
| kit inv_1 copied as our cell (straight, shifted, mirrored) | kit XOR: equal to sky130_fd_sc_hd__inv_1 |

Kit XOR: 30 cells x sky130_fd_sc_hd (446 cells, the only standard-cell library under
$PDK_ROOT/sky130A/libs.ref) = 13380 pairs, all 13380 XORed on diff/poly/li1/met1 in 8
orientations; equal: 0.
