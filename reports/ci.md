# CI runs (newest first)

## Kit copies, timing senses, corners, generator limits, CI time (issues 34-38; commits 57d165b, 16e2acb, d31a763)

Three clean-clone runs on 2 cores, each `git clone /work/main /work/ciN && cd /work/ciN &&
HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` (the clone beside `shared/`), every
other process of the host moved to cores 2-7 with `taskset -a -p -c 2-7` before the run
(other work ran there: helpers' tests and characterisations during the first, light work
during the others). Each: exit 0; the sign-off equals the committed report (54/54 PASS,
array PASS); lib/ and the datasheets regenerated identical; lint, timing senses (191
groups a file, against the function and against the simulations), accuracy gate (3396
values a corner, largest 8.4 % tt, 17.4 % ss, 191.8 % ff, the last two on values under
20 ps), pin capacitance check (945 values) clean; both blocks BLOCK CLEAN; seu equal to
the committed report; GAPS.md printed. A sampler read cpu0 and cpu1 from /proc/stat every
5 s: both were 98-100 % busy from the 5th minute until the last 5 minutes of every run.

| stage (s) | 57d165b (issues 34, 35, 38 merged) | 16e2acb (+ issue 37, OpenMP passive, window starts) | d31a763 (+ tests on the build's cache) |
|---|---|---|---|
| setup | 12.4 | 16.2 | 10.7 |
| cells (the host's speed) | 85.8 | 86.6 | 63.1 |
| pytest | 634.5 (823 passed) | 541.5 (917 passed) | 486.0 (917 passed) |
| check | 1475.2 | 1045.6 | 915.1 |
| views-check | 1051.0 | 775.3 | 737.3 |
| of which characterisation | 790.8 | 574.6 | 554.6 |
| of which the accuracy gate | 217.1 | 166.0 | 146.5 |
| block | 378.9 | 337.6 | 290.2 |
| block-sync | 904.6 | 662.3 | 593.6 |
| seu | 758.8 | 574.6 | 470.4 |
| `make test` | 3160.9 | 2362.5 | 2138.5 |
| **`.ci/run` total** | **3259 s = 54.3 min** | **2466 s = 41.1 min** | **2213 s = 36.9 min** |

What changed the times (issue 36):
- OpenMP threads wait passively (`idealfold/checks/_common.py` sets `OMP_WAIT_POLICY=PASSIVE`
  for every tool it starts). OpenROAD's global placement spun at its barriers: on 6 cores,
  `make block JOBS=2` took 254 s and 487 CPU-s before, 143 s and 224 CPU-s after (the
  placement steps 25 s -> 0.9 s and 24 s -> 1.7 s), with the same slacks. On 2 cores the
  spinning threads also took the cores from the simulation lane beside the flow.
- The latches' and flip-flops' arc decks start where the characterisation's retry ended
  (`sequential.WINDOW_START`: hldut_1 at tt, ss, ff, edfxtp_1 at tt, ss, dfstp_1 at tt):
  the first run at the shorter window was thrown away (hldut_1 tt: 58 of 167 s); the
  decks are the same, lib/ regenerated identical.
- Tests that simulate what a later stage simulates (the views' gate on dfrtp_1 at three
  corners; inv_1, oai21_1 and mux2i_1 characterised) read and write the build's
  simulation cache, which `check` and `views-check` then read.
- Work added between the first and the second run: the corner check and c-ssref (issue
  37) with their tests, and the trial lim__tgmux6 (917 tests against 823); the
  timing-sense check, c-sense, c-kitcopy, c-fa28 and the limit tests are in all three.

57d165b and 16e2acb ran with the host's cells stage at 86 s; d31a763 with it at 63 s, so
part of its gain over 16e2acb is the host. On a host whose cells stage took 169 s, the
run of 18a8224 took 4901 s = 81.7 min (issue 36). At equal host speed the changes took
24 % off (3259 -> 2466 s); the same 24 % off the 81.7 min would give about 62 min there,
over the 60-minute limit. That is an estimate; no run on such a host was made (GAPS.md).

The final tree, 9975555, on all 8 cores (`git clone /work/main /work/ci4 && cd /work/ci4 &&
HOME=$(mktemp -d) CI=true taskset -c 0-7 bash .ci/run`, nothing else running): exit 0, 917
passed, **627 s**: setup 10.3, cells 38.1; pytest 111.5, check 174.3, views-check 292.6
beside block 149.9, block-sync 259.2, seu 134.9; the same verdicts as above, the checkout
unchanged, GAPS.md printed (13 rows). (4bc179b on 8 cores: 1282 s.)

## Liberty values as simulated, LVS port order, planted faults as patches, block constraints, gate limits (commits 4e53c53 and 50cbe89)

Two clean-clone runs on 8 cores, each exit 0, as `git clone /work/main /work/ciN && cd
/work/ciN && CI=true bash .ci/run` (the clone beside `shared/`, which
tests/test_outside_cases.py compares its copies with); other work on the host during
the first. Both: the sign-off equals the committed report (54/54 PASS, array PASS); lib/
and the datasheets regenerated identical; the Liberty lint clean; the accuracy gate clean
at its five points a table (3396 values a corner; largest error 8.4 % tt, 17.4 % ss and
191.8 % ff, the last two on values under 20 ps, inside the 2 ps floor); the pin
capacitance check clean (945 values); both blocks BLOCK CLEAN; seu equal to the committed
report; the checkout unchanged; GAPS.md printed (11 and 12 rows).

| stage | 4e53c53, 8 cores | 50cbe89, 8 cores |
|---|---|---|
| setup | 14.0 | 16.2 |
| cells | 57.2 | 70.8 |
| pytest | 129.6 (690 passed) | 185.2 (715 passed) |
| check | 289.8 | 273.4 |
| views-check | 506.6 | 496.0 |
| of which characterisation | 352.2 | 377.0 |
| of which the accuracy gate | 114.2 | 91.1 |
| block | 292.1 | 295.2 |
| block-sync | 467.6 | 416.6 |
| seu | 205.7 | 223.7 |
| **`.ci/run` total** | **1037 s** | **1042 s** |

Block STA as the second run printed it (each corner with the SPEF of its RC corner):

| block | corner (RC) | setup / hold slack ns | worst slew ns (limit 1.5) | worst capacitance pF (limit) |
|---|---|---|---|---|
| block | tt (nom) | +7.550 / +8.199 | 0.5909 | 0.0297 (0.0476) |
| block | ss (max) | +5.140 / +8.298 | 0.8615 | 0.0302 (0.0476) |
| block | ff (min) | +8.741 / +8.149 | 0.5033 | 0.0287 (0.0476) |
| block_sync | tt (nom) | +0.000 / +0.099 | 0.7666 | 0.0422 (0.0522) |
| block_sync | ss (max) | +0.000 / +0.216 | 1.0182 | 0.0428 (0.0522) |
| block_sync | ff (min) | +0.000 / +0.037 | 0.6618 | 0.0408 (0.0522) |

What the runs check that the earlier ones did not:
- the Liberty files hold every delay as simulated (negative ones too) and the lint
  judges them so; the accuracy gate and the latches' and flip-flops' clock-arc check
  reach the four corner cells of every table; the pin capacitance check (every state of
  the other inputs on a bench of its own); the outside cases c-negdelay and c-pincap
  (tests/test_liberty_outside.py) and c-lvs-ports (tests/test_checks_lvs.py);
- LVS alone refuses a schematic whose .subckt ports are in another order than cells/;
- planted faults are GDS edits of copies (tests/planted.py), the li1 jumper in
  oai211_1;
- the block constraints against tests/cases/block_constraints.txt, slew and capacitance
  limits judged at each corner, each corner with its RC corner;
- each gate's limit with a case just past and one just inside (tests/test_gate_limits.py
  and the files README's Sign-off section names).

The same tree (50cbe89) on 2 cores, `git clone /work/main /work/ci3 && cd /work/ci3 &&
CI=true taskset -c 0,1 bash .ci/run`, the host otherwise idle: exit 0, 715 passed,
**3175 s = 52.9 min**: setup 15.5, cells 104.4; simulation lane pytest 451.2, check
1485.6, views-check 1118.3 (characterisation 853.9, gate 212.7); flow lane block 271.6,
block-sync 816.8, seu 810.2; `make test` 3055.2 s. Both blocks BLOCK CLEAN, GAPS.md
printed (12 rows).

The tree after it (4bc179b: the pin capacitance check's upper bound, the reference
documents cited by title, .gitignore) on 8 cores, the same way: exit 0, 717 passed,
1282 s (cells 94.2, pytest 214.1, check 393.0, views-check 560.3, block 314.9, block-sync
478.7, seu 329.6); every check as above, both blocks BLOCK CLEAN.

## 54 cells (xor2_1, xnor2_1), flat parasitic extraction, flow repair at tt/ss/ff, route without -no_pin_access (commit f512d8e)

Two clean-clone runs of f512d8e, each exit 0: 538 tests passed, none skipped; the
sign-off equals the committed report (54/54 PASS, array PASS); lib/ and the datasheets
regenerated identical; lint clean; gate clean; both blocks BLOCK CLEAN; seu equal to
the committed report; the checkout unchanged; GAPS.md printed (7 rows).

| stage | lane | s, 2 cores (`taskset -c 0,1`) | s, 8 cores | 2 cores before (c98d96a) |
|---|---|---|---|---|
| setup | - | 14.9 | 15.2 | 12.4 |
| cells (54 cells) | - | 139.2 | 82.9 | 92.9 (52) |
| pytest (538 passed) | simulation | 383.6 | 125.0 | 211.4 |
| check | simulation | 1528.9 | 383.5 | 732.0 |
| views-check | simulation | 1746.1 | 527.0 | 817.6 |
| of which characterisation | | 1444.8 | 387.8 | 657.1 |
| of which the accuracy gate | | 273.9 | 115.5 | 144.1 |
| block | flow | 451.3 | 408.7 | 263.4 |
| block-sync | flow | 1118.5 | 570.3 | 461.7 |
| seu | flow | 823.8 | 211.7 | 415.2 |
| **`.ci/run` total** | | **3813 s = 63.6 min** | **1290 s = 21.5 min** | 1866 s = 31.1 min |

Commands:
- 2 cores: `git clone /work/main /tmp/ci2 && cd /tmp/ci2 && CI=true taskset -c 0,1 bash .ci/run`.
  The host was otherwise idle, except for one single-core characterisation of dfxtp_1
  (38 s, on core 2) near the end.
- 8 cores: the same clone, run without taskset.

On 2 cores the run is over the 60-minute limit; the row in GAPS.md says so.
- The flow lane went from 1140 to 2394 s. block-sync's ORFS steps on 2 cores:
  global route 3:37 and detailed route 10:22 (1:29 and 4:14 on 8 cores).
- Two commits make the flow do more:
  - 90e8f6a: OpenROAD repairs setup and hold at tt, ss and ff. Without ff, block_sync's
    ff hold was -0.028 ns.
  - f512d8e: detailed route computes pin access itself. `-no_pin_access` aborted the
    route after repair_antennas inserted a diode, and ORFS routes once more after such
    an insertion.
- The simulation lane shares the two cores with the flow lane for 2394 s, and grew from
  1761 to 3659 s.
- The two new cells cost little (their sign-off about 70 CPU-s each). A single-core
  characterisation of dfxtp_1 at tt, as CI runs it, took 38 s, with 38 of 42 constraint
  searches holding the committed Liberty's value.
- How much of the lane's growth is contention alone was not measured.

## 52 cells (hldut_1 added), three corners, two blocks, soft-error bench on two extractions (commit c98d96a)

Command: `git clone /work/main /tmp/ci6 && cd /tmp/ci6 && CI=true taskset -c 0,1 bash .ci/run`
(2 cores, `JOBS=2`), the host otherwise idle (load 2-4). Exit 0: 524 tests passed, none
skipped; the sign-off equals the committed report (52/52 PASS, array PASS); lib/ and the
datasheets regenerated identical; lint and accuracy gate clean; both blocks BLOCK CLEAN;
`reports/seu.md` regenerated identical; the checkout unchanged; GAPS.md printed (8 rows).

`make test` runs two lanes side by side since a34a025 (see the Makefile): the
simulation lane (pytest, check, views-check) and the flow lane (block, block-sync, seu).

| stage | lane | s (2 cores) | before (46887f4, reports below) |
|---|---|---|---|
| setup (venv) | - | 12.4 | 24.9 |
| cells (52 cells, 2 jobs) | - | 92.9 | 115.7 (51 cells) |
| pytest (524 passed) | simulation | 211.4 | 451.6 |
| check (sign-off 52/52 PASS, array PASS, equal to the committed report) | simulation | 732.0 | 1347.1 |
| views-check (lib/ and datasheets identical; lint clean; gate clean; density) | simulation | 817.6 | 3191.1 |
| of which characterisation, 3 corners | | 657.1 | 2724.4 |
| of which the accuracy gate, 3 corners | | 144.1 | 450.2 |
| block (BLOCK CLEAN) | flow | 263.4 | 288.9 |
| block-sync (BLOCK CLEAN) | flow | 461.7 | 1029.6 |
| seu (equal to the committed report) | flow | 415.2 | not reached |
| `make test` (both lanes) | | 1761.2 | 6449 for the stages up to block-sync, one after another |
| **`.ci/run` total** | | **1866 s = 31.1 min** | about 118 min |

A second clean-clone run on 30fb5e9 (a refactoring: its 540 constraint decks hash equal to
c98d96a's), the VM otherwise idle, exit 0: setup 10.3, cells 73.2, pytest 194.5, check 880.1,
views-check 964.2 (characterisation 761.9, gate 183.8), block 242.4, block-sync 575.8,
seu 518.1; total 2123 s = 35.4 min. The same work took 14 % longer: the spread between
runs on this VM.

The same tree before hldut_1 joined the library (3eb0db0, 51 cells; a CI run on cores 2,3
began for its last 15 minutes): cells 57.3, pytest 268.9, check 806.3, views-check 701.3
(characterisation 500.8, gate 186.7), block 364.5, block-sync 579.7, seu 323.3; total
1846 s = 30.8 min, exit 0.

What made the difference (each measured where its commit says):
- Constraint searches (a34a025, 0da99f2): one ngspice process a search on a grid of 4096
  steps over the bracket; where the last Liberty has the value, 3 transients (pass at its
  grid point, fail one below) instead of 14, the whole grid after them when it does not
  hold, so the result does not depend on the guess (checked: 42 of 42 equal; views-check on
  a fresh cache regenerates lib/ identical). The gate's interpolated guesses: 8 ps brackets.
- Arc decks: the pin-power and capacitance stimuli, which do not switch Q, in a deck of
  their own at the smallest load (dfxtp_1 tt arcs 22.3 s -> 10.5 s on one core).
- Model bins cut to the deck's sizes (09d8b23, d865c1c): the kit's bins sit inside the
  fet subcircuits and were copied into every instance; the same numbers, 10-20 % faster.
- One Magic and one KLayout run for the sign-off DRC of every cell on a sheet (e2f7a00),
  each violation attributed to its row: the per-cell DRC went from ~290 s CPU to ~10 s.
- block_sync: 4-byte FIFOs (166 flip-flops instead of 370), CTS without dummy loads,
  detailed route reusing global route's pin access (block too).
- pytest: template checks on the built GDS, committed pages read, `--dist loadscope`.
- `make seu`: only the measured nets saved, bins cut.
- The two lanes: ORFS runs most of its steps on one core, beside the simulations.

Where the time goes now (2 cores): the simulation lane is the longer one (1761 s against
1140 s for the flow lane); in it the sign-off's simulations of the logic cells (their
characterisation, 10 x 10 tables at three corners, shared with views-check through
build/sim; mullerc3_1 alone about a third) and the latches' and flip-flops' arc decks
and leakage runs and the gate's constraint searches.

## 51 cells, three corners, flip-flops, two blocks, soft-error bench (commit 46887f4)

Command: `git clone /work/main /tmp/ci3 && cd /tmp/ci3 && CI=true taskset -c 0,1 bash .ci/run`
(2 cores, `JOBS=2`). During the setup, cells and pytest stages, a 6-core ORFS run of the
synchronous block shared the host; after them the host was otherwise idle (load 2).
The run was stopped at the session's end (21:35, after the block-sync stage); the stages it finished:

| stage | s (2 cores) |
|---|---|
| setup (venv) | 24.9 |
| cells (51 cells, 2 jobs) | 115.7 |
| pytest (508 passed) | 451.6 |
| check (sign-off 51/51 PASS, array PASS, equal to the committed report) | 1347.1 |
| views-check (regenerated lib/ and datasheets identical; lint clean; density up to date) | 3191.1 |
| of which characterisation, 3 corners | 2724.4 |
| of which the accuracy gate, 3 corners (2 jobs) | 450.2 |
| block (BLOCK CLEAN) | 288.9 |
| block-sync (BLOCK CLEAN; ORFS flow 902.2 s) | 1029.6 |
| seu | not reached (8 cores: 330 s) |
| **finished stages** | **6449 s = 107.5 min** |

The same stages on all 8 cores of the host (`CI=true make test` on fd709e5's tree, two
other heavy jobs running beside it): pytest 188 s, cells 54 s, check 643 s, views-check
2990 s (characterisation 1563 s; the accuracy gate then ran one process per corner, about
9 min a corner), block 270 s, block-sync 506 s, seu 330 s (8 jobs), total about 83 min.

What dominates on 2 cores: the latches' and flip-flops' characterisation (21 cell-corners,
110-500 s of one core each: a clock->Q arc deck of 49 transients and the constraint
bisections, 14 transients a search) and their re-simulation in the accuracy gate; since
46887f4 the constraint searches run 2 a deck (dfxtp_1 tt 168 s -> 99 s of one core) and the
gate's re-simulations run in parallel over all corners (318 s on 6 cores).

## 30 cells on 2 cores (clean clone)

Command: `git clone <worktree> /tmp/ci-infra-clone && cd /tmp/ci-infra-clone && CI=true taskset -c 0,1 bash .ci/run`
(`make` picks `JOBS=2` from `nproc`). Both runs exit 0; 309 tests passed, none skipped or
deselected; the sign-off report equals the committed one; the checkout unchanged; GAPS.md
printed (1 row).

The host was shared with other jobs during both runs (1-minute load average 6 to 17 on 8
cores; mean 10.2 over run 2), which slowed every stage, the untouched ones too (ORFS
flow 171 s before). "before" is the run of commit 8f2cc1f on the idle host.

| stage | before (idle host) | run 1 (load ~12) | run 2 (load ~10) |
|---|---|---|---|
| setup (venv) | 15.3 | 30.6 | 21.6 |
| cells (30 cells, 2 jobs) | 13.2 | 29.2 | 22.4 |
| pytest | 258.7 (295 passed, 6 slow deselected) | 371.9 (309 passed) | 228.6 (309 passed) |
| check (sign-off 30/30 PASS, array PASS, equal to the committed report) | 285.2 | 911.6 | 612.8 |
| views-check (regenerated files equal; interpolation tt and ss clean) | 424.2 | 1507.1 | 1118.9 |
| of which characterisation, 2 corners | 292.2 | 763.4 | 732.1 |
| block (BLOCK CLEAN: DRC 0/0, LVS match, slack tt +9.189 ns, ss +7.744 ns, 23616 vectors 0 mismatches) | 193.8 | 910.6 (flow 853.8) | 316.7 (flow 279.7) |
| **total** | **1191** | **3762** | **2321** |

The pytest stage, the same host minutes apart (load ~8.5): the old stage (serial, `-m "not
slow"`) 532.7 s wall, 477 s CPU; the new one (2 workers, on the cells of `make cells`)
467.5 s wall, 440 s CPU. What went: sizing's ngspice ran with its default two OpenMP
threads, whose spin-waits cost 40 s per run beside any other process (tests/test_sizing.py
66 s -> 8 s, the same figures to 0.05 ps); two full library builds in the tests
(kit XOR, committed LEF pins) and a third of 7 cells (LEF tests) now read `build/`.

## Damaged copies (as the pytest stage prints them)

The first column is the `<what>` of each line `DAMAGE <what> -> caught by <check>`;
`tests/test_damage_names.py` fails if it is not what a test prints. The planted faults
(tests/planted.py, "(planted)") are GDS edits of copies of correct cells; the generator
has no fault option since issue 30. What each check reported, from the pytest
stage of commit 5820320: `make cells JOBS=2`, then `CI=true taskset -c 0,1 make pytest
JOBS=2` in the worktree (550 passed, none skipped, 282.6 s; 70 DAMAGE lines, these
among them):

| damage | caught by |
|---|---|
| `DAMAGE nand2_1 li1 spacing cut to 0.085 um (planted)` | Magic li.3 (8) and li.c2 (4), KLayout li.3 (2), per cell and on the sheet (nand2_1's row only); the li1 added at (0.8, 0.17, 0.97, 0.57) um |
| `DAMAGE nand2_1 met1 spacing cut to 0.070 um (planted)` | Magic met1.2 (4), KLayout m1.2 (1), likewise; the met1 added at (0.8, 0.31, 1.0, 0.91) um |
| `DAMAGE nand2_1 routing of output Y removed (planted)` | LVS: nets differ 9 vs 8, badnets; 14 shapes removed |
| `DAMAGE nand2_1 the licon of pin A removed (planted)` | LVS: (no matching pin) A, failed pin matching; the licon at (0.605, 1.47, 0.775, 1.64) um |
| `DAMAGE aoi21_1 schematic, .SUBCKT line: A1 and B1 exchanged (c-lvs-ports/aoi21_portswap.spice)` | LVS (`python -m idealfold.checks.lvs`) alone: port order differs from cells/if12t__aoi21_1.spice, exit 1 |
| `DAMAGE aoi21_1 schematic, Xnb1 w 0.42 -> 0.425 (+1.19 %) (c-lvs-ports/aoi21_w0425.spice)`, and l 0.15 -> 0.152 (+1.33 %) | LVS alone: properties (the kit set-up's tolerance 0.01); the +0.71 % w and +0.8 % l copies pass, as their README says |
| `DAMAGE aoi21_1 schematic, Xnb1 w made -1.19 % (0.42 to 0.415)` and l -1.33 %, made by the test from the real W/L | LVS alone: properties; the -0.71 % and -0.8 % copies pass |
| `DAMAGE dfrtp_1 schematic, first two .subckt ports exchanged` (likewise tap_1, fill_1, diode_2) | LVS alone: port order (tap and fill judged from Magic's .ext) |
| `DAMAGE aoi21_1 schematic garbled, no ports` (and a port twice, a parameter, a broken name, a stray continuation, no .ends, no or two .subckt of the cell) | LVS: error, exit 2 |
| `DAMAGE aoi21_1 LVS without schematic / without reference netlist` | LVS: error, exit 2 |
| `DAMAGE aoi21_1 pins A1/B1 swapped (planted)` | func_tt: 2 mismatches; the proof block's gate-level sim with the extracted copy's model: 30 of 5616 vectors mismatch |
| `DAMAGE oai211_1 one li1 jumper removed (planted)` | LVS: nets differ 13 vs 12, badnets; the jumper: the VPWR li1 rail (0.0, 3.995, 3.22, 4.165) um, alone joining the pfet source contacts at x 0.46 and 2.30 um (oai211_1 routes on met1 and has no li1 run) |
| `DAMAGE oai22_1 one li1 jumper removed (planted)` | LVS: devices differ (layout 4 nfet, 5 pfet); the jumper: an li1 run (1.985, 1.53, 3.535, 1.7) um, alone joining the gate contacts at x 2.07 (pin A1) and 3.45 um |
| `DAMAGE oai211_1 inner node n_b cut (planted)` | LVS: nets differ 13 vs 12, badnets; 9 shapes removed |
| `DAMAGE oai211_1 li1 over a diffusion contact removed (planted)` | Magic li.5 (8), li.6 (4), licon.1 (1); KLayout li.5 (1), li.6 (1); LVS PASS; the li1 strap (0.375, 0.425, 0.545, 0.755) um removed, the mcon's li1 landing still over part of its contact |
| `DAMAGE inv_1 without taps (fill_1 \| inv_1 \| fill_1) on a sheet with a tap_1 row` | Magic nwell.4 (1), LU.2 (2), LU.3 (2) on the sheet, as per cell; the tap_1 row clean |
| `DAMAGE LEF inv_1 pin A moved 0.46 um` | LEF check: met1 RECT [1.005, 1.39, 1.295, 1.72] is not on net A |
| `DAMAGE Liberty tt oai21_1 B1->Y cell_fall 20 % optimistic (around the point)` (and the whole table) | accuracy gate: table 0.1633 ns vs ngspice 0.2062 ns (-20.8 %) |
| `DAMAGE Liberty tt inv_1 cell_fall halved` | regeneration check: the file differs from the regenerated one |
| `DAMAGE Liberty tt negative delay` (and 10 more damaged Liberty files) | Liberty lint: if12t__nand2_1/A->Y/cell_fall negative value in row 0 |
| `DAMAGE kit inv_1 copied as our cell {'shift': (3.21, -1.7)}` (also straight, and mirrored) | kit XOR: equal to sky130_fd_sc_hd__inv_1 |
| `DAMAGE nand2_1 tPLH tt 82.5` -> 1.0, `DAMAGE nand2_1 sites 4` -> 5, `DAMAGE nand2_1 Magic DRC 0` -> 2, `DAMAGE nand2_1 LVS PASS` -> FAIL in the sign-off report | committed-report comparison (`make check`) |
| `DAMAGE release tag v1.0 on HEAD with a row in GAPS.md` | .ci/run (.ci/gaps.py): exit 1 |
| `DAMAGE a run that rewrites a tracked file (or leaves a stray one)` | .ci/run: the run changed the checkout |
| `DAMAGE magic, netgen, ngspice, yosys, sta, openroad off PATH, PDK_ROOT and FLOW_HOME wrong` | make tools: each named with how to set it |
| `DAMAGE README naming the planted li1 jumper in oai21_1` | tests/test_damage_names.py: printed by no test, and oai211_1's jumper not named |

Kit XOR in the same run: 54 cells x sky130_fd_sc_hd (446 cells, the only standard-cell
library under $PDK_ROOT/sky130A/libs.ref) = 24084 pairs, all 24084 XORed on
diff/poly/li1/met1 in 8 orientations; equal: 0.
