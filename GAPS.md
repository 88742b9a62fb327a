# Figures not yet met

The one list of figures the project has set itself and not met yet: one row each
(what, goal, measured, issue or reason). Every CI run prints this file at its end
(`.ci/run` -> `.ci/gaps.py`), and a release tag (`v*` on HEAD) fails CI while a row is
here. A row goes when its figure is met, in the commit that meets it;
`tests/test_ci.py` recomputes each measured figure that can be recomputed in the run.

| what | goal | measured | issue or reason |
|---|---|---|---|
| cell width against sky130_fd_sc_hd: geometric mean of our width / the kit cell's width over the 25 cells the datasheets pair with a kit cell (`lib/if12t.lef` against the kit's `sky130_fd_sc_hd.lef`) | <= 1.25x | 1.53x (widest: nor3_1 2.75x, aoi211_1 2.33x, aoi21_1 2.25x) | issue 13: every pfet is 2.52 x its nfet and every device is widened by its stack depth, so deep pfet stacks fold into more fingers (README, "Width cost of balance") |
| CI time: `CI=true taskset -c 0,1 bash .ci/run` on a clean clone | <= 30 min (limit 60) | 38.7 min and 62.7 min (2321 s, 3762 s; reports/ci.md) on a host shared with other jobs (load ~10 on 8 cores); 19.9 min (1191 s) on the idle host before this change | not yet measured on an idle host since the pytest stage was sped up; views-check (characterisation and re-simulation at tt and ss) is the longest stage |
| flip-flop layouts (dfxtp_1/2, dfrtp_1/2, dfstp_1, edfxtp_1) | signed off like every cell (DRC, LVS, parasitic sim tt/ss) and in every view | netlists in `cells/composed/` + pieces in `cells/pieces/`, flat LVS schematics, schematic-level ngspice only (`tests/seqbench.py`) | issue 11: needs the composition stage (pass-gate placement and routing) |
| flip-flop Liberty `ff` groups, setup/hold/recovery/removal tables, datasheets | characterised at tt and ss | not characterised | issue 12 (sequential characterisation) |
| synchronous proof block `tests/cases/block_sync` through ORFS | DRC 0, LVS match, STA met at tt and ss, gate-level sim of the routed netlist = RTL | RTL = reference in iverilog (3 seeds x 40000 cycles, 0 mismatches); no flow run | needs the flip-flops in lib/ (rows above) |
| latch map (`LATCH_MAP_FILE`) | $_DLATCH_P_/_N_ mapped | `platform/cells_latch.v` written, variable commented | no `if12t__dlxtp_1` yet (HLDUT work, seed 000 Figure 1) |
| clock-gate map (`CLKGATE_MAP_FILE`), adder map | mapped where a cell exists | none | no dlclkp, no full/half adder cell in the library |
| dlygate4sd3_1 area | kit 10.0 um^2 | 22.5 um^2 (12 sites) | the kit's cell uses long-channel devices; this library draws l=0.15 only, the delay comes from 3-high minimum-width stacks; deeper stacks (4-5 high) took the generator 95-140 s a cell |
| hold buffer selection | HOLD_BUF_CELL honoured | set in platform/config.mk, but this ORFS has no such variable: repair_timing picks its own hold buffer among the library's buffers | ORFS version |
| `make seu` run time (3 cells x 4 conditions, schematic level) | a few minutes on 2 cores | 9.2 min wall on 2 cores (`taskset -c 0,1`, machine shared with other jobs; 16.5 min CPU); 14-17 min under heavier load | issue 10: 56 cases per cell in one deck; hldutsq_1 (78 devices) dominates. `SEU_LONG=tt_100C_1v80` drops the 27 C hold (~20 %) |
| SEU bench on the parasitic extraction | hldut_1, dlxtp_1 extracted | schematic level only | issue 10: layouts not built yet; `SEU_NETLISTS=CELL=build/...pex.spice` runs it unchanged |
