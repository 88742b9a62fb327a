# idealfold

A standard-cell layout synthesiser for SkyWater SKY130. It reads a cell's transistor
netlist (a SPICE `.subckt` in `cells/`) and writes the cell's layout as GDS and as a Magic
`.mag`, or stops with a message naming the netlist and the limit it reached (the
searches are bounded by counts; "Limits" below says which netlists it handles and how
its run time grows). The cells form the library **if12t**: 4.08 um tall (12 tracks of 0.34 um, the
y pitch of li1 and met1 in the kit's tech LEF), 0.46 um sites, cell boundary on `areaid.sc`
(GDS 81/4). Issue 1 asked for pins on li1 tracks; the signal pins are met1 shapes instead,
most of them off the tracks (Routing below; a row in `GAPS.md`). The library has inverters (1x, 2x, 4x, 8x),
buffers (2x, 4x, 8x; the 8x drives as multi-finger devices), NAND/NOR (nand2 and nor2 also at 2x, 4x, 8x),
AOI/OAI, XOR and XNOR (xor2_1, xnor2_1: a NOR2 or NAND2 stage and an AOI21 or OAI21 stage
whose series stack is ordered so that one gate order walks both rows), clock buffers (clkbuf 1x-8x) and clock inverters (clkinv 1x-4x) balanced for equal
rise and fall, a hold delay cell (dlygate4sd3_1), a tie cell (conb), a tap, fillers of 1, 2,
4 and 8 sites, an antenna diode (diode_2), 1P2N/2P1N inverters, and a clocked Muller
C-element, a 2:1 multiplexer (mux2_1, mux2i_1) and a positive latch (dlxtp_1) built with
transmission gates, and the flip-flops dfxtp_1/2, dfrtp_1/2, dfstp_1 and edfxtp_1:
composed cells (`idealfold/compose`), whose netlists in `cells/` instantiate the pieces of
`cells/pieces/` and library cells; the layout keeps the pieces as instances.

## Two commands

    make          # .venv (requirements.txt + this package), tools check, generate all cells
    make test     # tools check, cells, then every check: pytest, sign-off, views, proof block

A newcomer needs, before the first `make`: Python 3.10 or newer with its `venv` module,
GNU make and bash, git, the programs in the tools table below on `PATH`, the SkyWater
kit in `$PDK_ROOT/sky130A` and OpenROAD-flow-scripts in `$FLOW_HOME`. `make tools` checks
all of them at once and names each missing one with how to set it; `make` and `make test`
run it first. `make` then creates `.venv` and installs the Python packages of
`requirements.txt` into it (gdstk, pytest, pytest-xdist); nothing else is installed.
Run Python through the venv (`.venv/bin/python`, or `source .venv/bin/activate` first):
the system `python3` has neither gdstk nor this package.

`make test` runs the `cells` stage and then six stages, each even if an earlier one
failed, each printing `timing: <stage> <s> s`, then `timing: test`. They run in two lanes
side by side, which share no output: `pytest`, `check`, `views-check` (simulations that
keep every core busy) and `block`, `block-sync`, `seu` (OpenROAD-flow-scripts, most of
whose steps use one core); the second lane's output is kept in `build/logs/flow-lane.log`
and printed when both are done. Run times per stage on 2 cores are in `reports/ci.md`.
Both cores are busy for all but the first and the last minutes of a 2-core run, so the run
time is the simulation and flow work itself, and it follows the host's speed: on this
project's host a clean-clone run of d31a763 took 36.9 min (cells stage 63.1 s), of 16e2acb
41.1 min (cells stage 86.6 s). On a 2-core host whose cells stage took 169 s, the run of
18a8224 took 81.7 min (issue 36), past the 60-minute limit; the changes since take 24 % off
at equal host speed, which would leave about 62 min on that host (an estimate, not a
run): a host that slow still runs past the limit. GAPS.md's first row holds the figures.

| stage | what it proves |
| --- | --- |
| `setup` | `.venv` made and filled (first run only) |
| `cells` | every cell generated into `build/` |
| `pytest` | unit tests, on the cells of `build/`, `JOBS` processes (pytest-xdist); every damaged copy caught (one `DAMAGE <what> -> caught by <check>` line each, listed at the end under "reported by the tests"); no cell a copy of a kit cell (KLayout XOR of the transistor channels, diff AND poly, of every pair of our cell and kit cell in 8 orientations at any shift, exact; for a cell without a channel its diff, tap and poly, for a fill its li1 and met1; one process per kit library): copies of kit cells with shapes added or removed on li1, met1, or diff and poly away from the gates, shifted, mirrored or rotated, are each reported (`tests/cases/outside/c-kitcopy` and more), and a copy with one channel changed by one database unit or one 5 nm step is not (nor a tap, diode, tie or fill copy with its compared layers changed by one database unit) |
| `check` | the cell sign-off below -> `build/reports/signoff.md`, which must equal the committed `reports/signoff.md` in everything but the date and the run times; its simulations also characterise every cell (kept in `build/sim`) |
| `views-check` | LEF, Liberty (tt, ss, ff) and datasheets regenerated from `build/` and compared byte for byte with `lib/` and `docs/datasheets/` (the characterisation first refuses code or decks whose corner conditions differ from `tests/cases/block_constraints.txt`); the LEF pin check; the Liberty headers' corner conditions (library name, models section, nom_temperature, nom_voltage, operating_conditions, voltage_map) against the same file; the Liberty lint (`idealfold.views.lint`: OpenSTA and Yosys read every file without a warning, units, pg_pins; on the tables as simulated (see "Liberty values" below): no transition below 0, no delay earlier than the start of its input ramp (-T / 1.2 for a 20-80 % input transition T), every delay row non-decreasing in load; transition rows are not judged so, GAPS.md; every delay timing group's `timing_sense`, default and `when` groups of logic cells, three-state arcs, latches and flip-flops, equal to the sense that the cell's `function` and `three_state`, or its `ff`/`latch` group, in the same file gives (`idealfold.views.sense`); a missing or unknown sense or timing_type, or a group whose sense cannot be derived, fails); the accuracy gate (`idealfold.views.accuracy`): every arc of every cell re-simulated at five points between table points, the middle of the table and the middles of its four corner cells (so the slowest and the fastest input with the smallest and the largest load), on its worst state (and every `when` state), within 10 % or 2 ps (the larger) of the table's interpolation, at every corner (the same bench as the tables: a corner simulated on the wrong models passes it, which the corner comparison and `tests/test_liberty_outside.py`'s outside simulations at tt, ss and ff are there to catch); a latch's or flip-flop's clock arc at five such points too, the table cell between index 3 and 4 of both axes and the four corner cells (`idealfold.views.seqcheck`); the sense check (`idealfold.views.sense`): every delay timing group's `timing_sense` in each file against the way the output moved in the characterisation's simulations at that corner (logic cells: every state of every arc in the runs at the accuracy gate's five points, both pin edges, the output's voltage at the edge and at the end of its window, a move of at least VDD / 2; a three-state arc: the pin edge that enabled or disabled the output; latches and flip-flops: every clock, clear, preset and latch data event of the arc deck at every table point): a `when` group must carry its state's sense, the default group the union of all states (all with the pin: positive_unate, all against: negative_unate, else non_unate), a rising_edge group must be simulated on the rising pin edge; a missing or unknown sense, a group without a simulated arc or state, or an event that cannot be classified fails, naming file, cell, arc, group and both senses; the pin capacitance check (`idealfold.views.pincheck`: every input of every cell in every state of the other inputs, on a bench of its own, against the Liberty's capacitance, rise_ and fall_capacitance, 5 %; see "Liberty values"); `reports/density.md` recomputed from `lib/` (width against the kit's cells, lower bounds, geometric mean <= 1.25x, no cell above 2.0x) |
| `block` | the proof block `tests/cases/block` through OpenROAD-flow-scripts with `platform/`; every library cell in it, Magic and KLayout DRC of the merged GDS, LVS, OpenSTA at tt, ss and ff, each with the SPEF of its RC corner (tt nom, ss max, ff min; see "Block constraints" below): setup and hold (no negative slack), slew and capacitance limits (no violator at any corner; the report parsed line by line), the routed SDC equal to the constraint specification; gate-level simulation against the RTL (no mismatch, every vector run) |
| `block-sync` | the synchronous proof block `tests/cases/block_sync` (UART + 4-byte FIFOs + CRC-16, about 170 flip-flops with asynchronous reset and set) through the same flow with clock-tree synthesis and hold repair (OpenROAD reads the three corners, platform `CORNERS = tt ss ff`, and repairs at each; before ORFS runs, the check refuses a set-up that leaves out a corner its STA judges or routes with `-no_pin_access`, which aborts the route after an antenna diode is inserted): every latch and flip-flop of the library placed (inferred by Yosys as a user writes them, the 2x drives and the HLDUT latch hldut_1 instantiated) and the clock buffers, Magic and KLayout DRC 0, LVS, setup and hold met at tt, ss and ff with the RC corner of each, slew and capacitance limits met, the routed SDC (clock propagated) equal to the constraint specification (clock skew printed), gate-level simulation of the routed netlist with a real clock against the behavioural reference (40000 cycles, no mismatch) |
| `seu` | the soft-error bench (`idealfold/seu`) on the parasitic extractions of dlxtp_1 and hldut_1 and the schematic of hldutsq_1 -> `build/reports/seu.md`, which must equal the committed `reports/seu.md`; dlxtp_1 must be upset (the bench's damage test) and hldutsq_1 must hold Q in every case |

**Block constraints.** `tests/cases/block_constraints.txt` is the one statement of the
proof blocks' constraints, and of the library corners' simulation conditions (see
Sign-off, step 4). `block`: virtual clock `vclk`, 20 ns; `block_sync`: clock
`clk` on its port, 10 ns, 0.1 ns uncertainty, propagated after CTS. Both blocks: input and
output delays of 20 % of the period (every input but the clock, every output), 0.005 pF on
every output, every input but the clock driven by `if12t__buf_2` pin X. No derate is
applied anywhere. The slew limit is 1.5 ns (the Liberty `max_transition`), and the
capacitance limit is each output pin's Liberty `max_capacitance`; there is no fanout limit.
The STA pairs tt with nom RC, ss with max and ff with min. `block.py` extracts one SPEF per
RC corner from `6_final.odb` with OpenRCX and the kit's `calibre` rules
(`libs.tech/openlane/rules.openrcx.sky130A.{min,nom,max}.calibre`). The kit's OpenLane
default set, `spef_extractor`, has the same capacitance at min, nom and max, so it is not
used. The flow itself is not paired. `platform/setRC.tcl` gives one set of layer RC for
placement, CTS and repair at all three corners, and ORFS's own `6_final.spef` uses the
sky130hd platform's rules. The effect: OpenROAD repairs ss and ff with typical wire RC.
A path that this leaves short at ss with max RC (or a hold path at ff with min RC) is
seen only by the sign-off STA, which then fails the block (GAPS.md).
`tests/test_block_constraints.py` compares the SDCs (as OpenSTA reads them), the
platform, the Liberty limits and the block STA runs with the file, and `check_flow_config`
refuses a platform that differs from it before ORFS runs.

Under CI (`CI=true`) nothing is skipped: `tests/conftest.py` loads `tests/_ci_rules.py`,
which turns every skipped test (a missing tool, view or file) into a failure and
refuses `-m`, `-k` and `--deselect`. Outside CI a test whose tool is missing is skipped.

Other targets:

- `make tools` checks the programs, the kit and ORFS (see above).
- `make cells` generates every cell into `build/gds/<cell>.gds` and `build/mag/<cell>.mag`.
  The log is `build/build.log`. The target exits non-zero if any cell failed to generate.
- `make check` runs only the sign-off; `make pytest`, `make views-check`, `make block`,
  `make block-sync` and `make seu` one stage each.
- `make reports` reruns the sign-off and the soft-error bench into the committed
  `reports/signoff.md` and `reports/seu.md` (after a change that moves a verdict, a
  count, an area, a delay or a critical charge; commit the new reports).
- `make views` regenerates `lib/` (LEF, Liberty) and `docs/datasheets/` from `build/`.
- `make clean` and `make distclean` remove the generated files (distclean also removes the venv).

`make` variables: `JOBS` (default `nproc`, the cores this process may use), `PDK_ROOT`
(default `/opt/pdk`), `FLOW_HOME` (default `/opt/orfs/flow`), `PYTHON` (default
`python3`, only to make the venv), `BUILD` (default `build`), `REPORT` (default
`build/reports/signoff.md`). A `make test` leaves every tracked file as it was.

CI runs `.ci/run`: `make test` on a clean clone with no stdin; then it fails if the run
changed the checkout (`git status`), prints `GAPS.md` (the one list of figures not yet
met) and fails if a release tag (`v*`) is on HEAD while `GAPS.md` holds a row; last it
prints `timing: total`. Measure it as CI sees it with
`git clone . /tmp/c && cd /tmp/c && CI=true taskset -c 0,1 bash .ci/run`.

Without make (after `make setup`; `-j` defaults to the usable cores):

    .venv/bin/python -m idealfold build --cells cells -o build -j 2
    .venv/bin/python -m idealfold generate cells/if12t__nand2_1.spice -o build
    .venv/bin/python -m idealfold.checks.signoff --build build --cells cells -j 2 \
        [--only nand2_1 ...] [--report build/reports/signoff.md] [--compare reports/signoff.md]
    IDEALFOLD_BUILD=build .venv/bin/python -m pytest -n 2 tests     # or one file: tests/test_lef.py
    .venv/bin/python -m idealfold.views all --check --build build
    .venv/bin/python -m idealfold.checks.block --work build/block

Without `IDEALFOLD_BUILD`, the tests that need every cell generate them once into a
temporary folder.

## Sign-off (`idealfold.checks.signoff`)

Each cell is one task in a process pool. These are the checks for each cell:

1. **Generation**: the GDS exists, and the build log has no error for the cell. A cell
   that failed to generate is a FAIL. A stale GDS from an earlier build is also a FAIL.
2. **DRC** of `tap | cell | tap`, with Magic (`drc(full)`) and with KLayout (the kit's
   `sky130A_mr.drc`, with feol, beol and offgrid). Both counts must be 0.
3. **LVS**: Magic extraction, then netgen against `tests/cases/schematics/<cell>.spice`.
   The verdict comes from netgen's JSON. The antenna diode is compared the same way: Magic
   extracts its n+ diffusion (diff, nsdm and areaid.diode outside the nwell) as
   `sky130_fd_pr__diode_pw2nd_05v5`, and netgen compares it with the schematic's diode,
   area and perimeter included. Tap and fill have no devices, and netgen does not
   compare a cell without devices. For these cells, the check reads Magic's `.ext`
   instead. The layout must have no devices and must have every schematic port. The
   nets must be as designed. In the tap, VPWR=VPB and VGND=VNB. In the fill, the four
   nets are separate.
   Netgen matches pins by name and passes ports listed in another order, so for every
   cell (composed flip-flops, tap, fill and diode too) the check also reads the
   schematic's `.subckt` line and requires the ports of the `.subckt` line of the
   cell's netlist in `cells/`, in the same order. A cell with no netlist in `cells/`
   is an error (the command line takes another reference with `--reference`), and so
   is a `.subckt` line that cannot be read (no ports, a port twice, a parameter, a
   token that is no net name, no `.ends`, the cell missing or defined twice). The
   command `python -m idealfold.checks.lvs <gds> <schematic> <cell>` is this check
   (exit 0 match, 1 mismatch, 2 error). `tests/test_checks_lvs.py` runs it alone on
   `build/gds/if12t__aoi21_1.gds` with the five schematics of
   `tests/cases/outside/c-lvs-ports` and requires the verdicts of their README: A1
   and B1 exchanged in the `.subckt` line FAIL, Xnb1 w +1.19 % and l +1.33 % FAIL
   (the kit set-up's tolerance is 0.01), w +0.71 % and l +0.8 % PASS; and checks
   that each file differs from `tests/cases/schematics/if12t__aoi21_1.spice` in that
   one place only, relative to the cell's real W and L. The same test file makes the
   same steps downwards from the real values (w -1.19 % and l -1.33 % FAIL, w -0.71 %
   and l -0.8 % PASS), swaps two ports of dfrtp_1, tap_1, fill_1 and diode_2
   (FAIL on the port order alone), and feeds garbled and missing schematics and
   references (an error, exit 2).
4. **Parasitic extraction** (Magic, C and coupling capacitance, into `build/pex`, the
   netlist the characterisation reads too), then **ngspice**. The model library is
   `libs.tech/combined/sky130.lib.spice`. The corners are tt (25 C, 1.80 V), ss (100 C,
   1.60 V) and ff (-40 C, 1.95 V). Each (cell, corner) is one ngspice process on a bench
   of cell instances that also characterises the cell (`idealfold.views.cellbench`).
   Each corner's model section, temperature and VDD are stated once, in the `corner`
   lines of `tests/cases/block_constraints.txt`; `idealfold.checks.corners` compares
   them with every corner table of the code (the bench's `CORNERS`, the soft-error
   bench's conditions, the sizer's, the Liberty file names), with what the deck of each
   builder really sets (the bench, the pin capacitance bench, seqsim, the sequential
   characterisation, the sizer: the model section read from the model text it includes,
   `.temp` and the VDD source) and with the Liberty headers. The sign-off and the
   characterisation refuse to run on a difference; `tests/test_corners.py` applies issue
   37's patch (ss on the `tt` model section, `tests/cases/corners/ss_on_tt_models.patch`)
   to a copy of `idealfold/checks/bench.py` and requires the difference, and moves one
   term of one corner in copies of each table (`DAMAGE bench corner table ss 101 C`).
   - *Functional*: every input vector is checked against the switch-level truth table
     (`idealfold.views.function`). A 'z' output must follow a 1 MOhm pull, and an 'x'
     output is not checked. conb_1 has no inputs, so this check is the DC test
     HI >= 0.9 VDD, LO <= 0.1 VDD.
   - *Delays*: tPLH and tPHL for each input->output arc, with a 53 ps (20-80 %) slew and
     a 9.5 fF load. The check times every side-input assignment that sensitises the arc,
     found from the truth table. Some inputs switch no output on their own: the
     C-element, and the 1P2N and 2P1N inverters. These are timed with the smallest group
     of inputs switched together, and the report lists them. For each corner, the
     report gives the worst tPLH and the worst tPHL.
   - Latches and flip-flops (the names `idealfold.views.seqmodel.spec_for` knows: dlxtp,
     hldut, hldutsq, dfxtp, dfrtp, dfstp, edfxtp) have no truth table: their func and
     delay columns come from the sign-off sequence of `idealfold.checks.seqsim` (events
     judged; worst CLK/D/RESET_B/SET_B->Q rise and fall).
   - Tap, fill and diode get DRC and LVS only.
5. **Library array**, run once: all the generated logic, fill and diode cells in two rows, with the upper
   row mirrored. Taps sit at the row ends, and more taps go in so that no stretch of
   logic is longer than 20 um (LU.2/LU.3). The array goes through both DRCs.

The output is `build/reports/signoff.md` (`--report`; `make reports` writes the committed
`reports/signoff.md`), a table with these columns: cell, sites, area, both
DRC counts, LVS, functional tt/ss/ff, the six delays, and check time. It also lists failures
with their rule names and counts, notes and timings. `signoff.json` is written
beside it. The exit status is non-zero if any cell or the array fails. A check that cannot
run (a tool error, a missing file) is an ERROR, and an ERROR is a failure.
`tests/test_signoff.py` checks the sign-off on freshly generated cells and on damaged
copies. The generator has no fault option: each planted fault is an edit that the test
makes to a copy of a correct cell's GDS with `tests/planted.py` (deliberate test bugs),
which picks the shapes by rules read off the layout, not by coordinates. Each test
prints `DAMAGE <what> -> caught by <check>`; `tests/test_damage_names.py` fails if a
`DAMAGE <what>` named in this README or in `reports/` is not what a test prints, or if
a planted fault is missing from this list:

| planted fault (`<what>` of the line) | the edit of the copy | must be caught by |
| --- | --- | --- |
| `DAMAGE nand2_1 li1 spacing cut to 0.085 um (planted)` | a 0.17 x 0.40 um li1 rectangle added 0.085 um from one li1 shape, clear of the others | Magic and KLayout DRC (li.3), per cell and on the sign-off's sheet (nand2_1's row only) |
| `DAMAGE nand2_1 met1 spacing cut to 0.070 um (planted)` | the same on met1 (0.20 x 0.60 um, 0.070 um) | Magic met1.2 and KLayout m1.2, likewise |
| `DAMAGE nand2_1 routing of output Y removed (planted)` | of Y's conductors, every mcon, met1 and li1 shape that holds no whole licon and is no pin, removed (Y's li1 over its contacts stays) | LVS |
| `DAMAGE nand2_1 the licon of pin A removed (planted)` | the only licon under A's li1 pad removed | LVS |
| `DAMAGE aoi21_1 pins A1/B1 swapped (planted)` | the labels A1 and B1 (li1 and met1) exchanged, no shape moved | the functional simulation (func_tt); and in `tests/test_block.py` the proof block's gate-level simulation with aoi21_1's model read off the extracted copy |
| `DAMAGE oai211_1 one li1 jumper removed (planted)` | the li1 jumper: the li1 shape that holds no whole licon and alone joins two contacts at different x (of several, an li1 run of the router before a rail) | LVS |
| `DAMAGE oai22_1 one li1 jumper removed (planted)` | the same rule | LVS |
| `DAMAGE oai211_1 inner node n_b cut (planted)` | n_b's routing removed as Y's in nand2_1 | LVS |
| `DAMAGE oai211_1 li1 over a diffusion contact removed (planted)` | the lowest li1 strap over a diffusion contact whose removal separates nothing that was joined | Magic and KLayout DRC |

The li1 jumper of oai211_1 (issue 1's planted LVS fault) is a stand-in: the cell's
in-cell routing is all on met1, so it has no li1 run, and the shape the rule finds
there is the VPWR li1 rail, the only li1 that joins two of its pfet source contacts. In
oai22_1 the rule finds an li1 run of the router, between two gate contacts of pin A1.
Removing li1 over a diffusion contact without losing a connection is caught by both
DRCs, and LVS passes on that copy. The shapes each test removed and what each check
reported, with the run that printed them: `reports/ci.md`.

Each gate also has a case just past its limit, which must fail, and one just inside,
which must pass (issue 29; `tests/test_signoff.py`, `test_gate_limits.py`,
`test_density.py`, `test_block_constraints.py`): li1 and met1 spacing one 5 nm step
under the kit's li.3 0.17 um and m1.2 0.14 um,
`DAMAGE nand2_1 li1 spacing 0.165 um, one 5 nm step under li.3 (planted)` and
`DAMAGE nand2_1 met1 spacing 0.135 um, one 5 nm step under m1.2 (planted)`, fail Magic
and KLayout, per cell and on the sheet, and exactly at the rule both pass (neither tool
flags a gap equal to the rule); dfrtp_1's tt tables moved 1 fs past and inside the
re-simulation's limit, above and below the simulated value, at every point checked
(clock arc within max(10 %, 2 ps), setup, hold, recovery, removal and min pulse width
within max(10 %, 20 ps)); inv_1's table 1 fs past max(10 %, 2 ps) at tt, ss or ff alone
fails the accuracy gate at that corner alone; a cell at exactly 2.0x the kit's width and
a logic geometric mean of exactly 1.25 pass, one 0.005 um LEF step wider fails; a worst
setup or hold slack of -0.0010, -0.0001 or -0.0000 ns (OpenSTA's print of a slack between
-0.05 ps and 0) at one corner alone fails the block naming that corner, 0.0000 passes.
The datasheet bound (1.10 x the kit's slower edge) is not a gate: its FAIL rows stand in
`docs/datasheets/` while CI passes (GAPS.md).

## Liberty values

Every delay, transition, energy and capacitance in `lib/` is the value that ngspice gave
on the cell's Magic extraction (C and coupling C; the kit's combined models); no value is
changed after the simulation. Two things follow that STA tools see:

- **Negative delays.** At a slow input and a light load the output crosses 50 % before
  the input does, so the delay is below 0, as in the kit's own tables (sky130_fd_sc_hd
  ff: inv_2 A->Y cell_fall at 1.5 ns and 0.5 fF is -167.9 ps). They are written so: a hold
  check at ff on such an arc sees the output move that much earlier. (Until this change
  they were written as 0 and rows raised to be non-decreasing in load, later than the
  cells switch, which made hold slack look better than it is.)
- **Transition rows.** An output edge is timed from the last crossing of its near
  threshold before its 50 % crossing (`characterize.crossings`): an input edge can
  couple into the output and push it just past that threshold first (xnor2_1 B->Y
  fall, A=1, ff, 10 ps input, 0.5 fF: a bump to 1.55 V, 10 mV past 80 %), and timing the
  bump gave 77 ps for a 38 ps edge. As simulated, some transition rows fall as the load
  grows: mullerc3_1's CLK->Y rise (a held output, timed as twice its 50 %-to-80 % time;
  up to 29.4 / 33.2 / 29.7 % at tt / ss / ff, at the slowest inputs: the 29.4 and 33.2 %
  are the "largest raise" the old rows were raised by), hldut_1's D->Q fall (8.6 / 5.1 /
  16.0 %), and by 0.3-0.5 % at the slowest inputs of nor2_8, clkbuf_8, clkinv_4, inv_8
  and nor2_2 (the shared bench's numerical error is up to 3 % on a slew against a 1
  ps-step run). They are written so; the lint
  no longer asks transition rows to be monotonic (GAPS.md; the kit's own ff library
  has such rows: fahcon_1 COUT_N dips 16 %). Delay rows are judged: none dips.
- **Input capacitance.** rise_ and fall_capacitance are the greatest charge / VDD the
  pin draws on either of two benches, capacitance the greater of the two edges
  (`characterize.with_static_caps`): the characterisation's stimuli that move the pin
  (every arc state; for latches and flip-flops the input-power stimuli too), and
  `idealfold.views.pincheck`'s bench, one instance for every state of the other inputs
  held, outputs unloaded. Each bench sees loads the other does not: the stimuli never
  hold dfrtp_1's CLK=0, D=1 while RESET_B rises (8.2 fF against 7.5 fF at tt); no
  static state opens dlxtp_1 on a stored Q that differs from D (GATE 6.2 fF against
  5.7 fF). Until this change they were the mean over the stimuli: dlxtp_1 D 4.86 fF,
  where an open latch draws 7.7 fF. `views-check` runs the pincheck bench again and
  fails a value more than 5 % below its greatest static state or more than 5 % above
  the greater of both benches.
- **Timing senses.** A default timing group carries the union of its arc's states
  (mux2_1 S->X non_unate); each `when` group carries its own state's sense (S->X when
  `!A0&A1` positive_unate, when `A0&!A1` negative_unate). Until issue 35 the `when`
  groups of the six non-unate arcs (mux2_1 and mux2i_1 S, xor2_1 and xnor2_1 A and B)
  were written non_unate, 12 groups a file (the whole difference that `make views`
  made in `lib/` with the issue-35 change); nothing judged a sense then.
  `tests/test_sense.py` changes one group's sense in a copy of a committed file
  (default and `when` groups; negative to positive, positive to negative, to and from
  non_unate; logic, three-state, latch and flip-flop arcs; in each of the three files):
  the lint's function term, and the simulation term on real simulations (mux2i_1
  characterised at tt; the arc deck of dfrtp_1, dfstp_1 and dlxtp_1), fail on that
  group alone. It also applies the writer fault of issue 35 as a planted patch
  (`tests/cases/planted/liberty_sense_swap.patch`) to a copy of the package: both
  terms name every group the patched writer changed.

The figures in this section were read from `make views` (its log and the files it
wrote) and `python -m idealfold.views.pincheck --build build` on the tree of commit
4100590, and from single ngspice runs of xnor2_1's extraction for the bump.

`tests/test_liberty_outside.py` compares the committed files with simulations made
outside the project: the ff tables at the slow-input, light-load edge
(`tests/cases/outside/c-negdelay`, within 5 % or 2 ps: inv_2, inv_8, clkinv_4 and
nand2_1, negative cell_fall and positive cell_rise), the tt input capacitances of inv_1,
aoi21_1, dlxtp_1, hldut_1, xor2_1 and mux2_1 by state (`c-pincap`: not more than 5 %
below the greatest state; where the cases hold every state of the other inputs, not more
than 5 % above it either), the `timing_sense` of the default group of 72 arcs of 35
logic cells in all three files (`c-sense`; a copy with one sense changed fails), and the
ss tables (`c-ssref`: the kit's `ss` section, 100 C, 1.60 V; 24 delays of inv_1,
nand2_1, nor3_1, buf_4, nand4_1 and nor2_1, both edges at two grid points each, slow and
fast input, light and heavy load): the ss Liberty's cell_rise and cell_fall at that
exact grid point within 5 % or 2 ps. On the lib/ of 18a8224 (which issues 35 and 37
leave as it was in every ss delay; `pytest tests/test_liberty_outside.py`) the largest
error is -1.07 % (nor2_1 cell_rise, fast input); the case records that ss tables
simulated on the `tt` section lay 12.5 to 21.9 % below its values. The test also scales
the ss tables by 0.875 and 0.94 (every value then misses) and moves one value to 5.01 %
above and below (it alone misses) and to 4.99 % (none does).

## Package layout (one folder per stage)

| folder | stage |
| --- | --- |
| `idealfold/netlist` | read a cell's `.subckt` transistor netlist |
| `idealfold/sizing` | transistor widths (ngspice-balanced P/N), written into `cells/*.spice` (`cells/SIZING.md`) |
| `idealfold/placement` | folding, a common Euler gate order for both rows, x positions |
| `idealfold/routing` | connect each net's li1 terminals inside the cell on li1 and met1 |
| `idealfold/geometry` | rectangles on the 5 nm grid, cells, instances, labels |
| `idealfold/writers` | GDS writer and Magic `.mag` writer |
| `idealfold/views` | switch-level truth tables and Liberty-style functions, Verilog models; arcs and their states (`arcs`), characterisation (`characterize`, on the bench shared with the sign-off: `cellbench`), Liberty, LEF, datasheets, the Liberty lint (`lint`), the accuracy gate (`accuracy`), the timing-sense check against the function and the simulations (`sense`) and the pin capacitance bench and check (`pincheck`); for latches and flip-flops: `seqmodel` (pins, Liberty group, reference model), `sequential` (Liberty characterisation: arcs, bisected setup/hold/recovery/removal/min pulse width), `seqcheck` (tables re-simulated off the grid, Liberty group vs simulation), `seqverilog` (Verilog models, checked in iverilog) |
| `idealfold/checks` | Magic/KLayout DRC, extraction, netgen LVS, ngspice, test arrays, sign-off (see `idealfold/checks/README.md`) |
| `idealfold/cellgen` | netlist -> placement -> geometry -> routing -> labelled cell; tap, fill and antenna diode; `census`: the steps of the bounded searches per netlist ("Limits"; the counts and `SearchLimit` in `idealfold/limits.py`) |
| `idealfold/platform` | files the ORFS platform takes from the library: the CDL (`platform/cdl/if12t.cdl`); the census of the LEF pins against the routing tracks (`tracks`) |
| `idealfold/tech` | SKY130 layers, design rules, the cell template |
| `idealfold/seu` | soft-error bench: current pulses into a latch's storage nodes, alone and in pairs (`make seu` -> build/reports/seu.md, compared with reports/seu.md; see `idealfold/seu/README.md`) |

`cells/` holds the netlists (the flip-flops as piece instances,
`cells/pieces/` their pieces). `tests/` holds pytest, and `tests/cases/schematics/` holds
the LVS schematics, each written as a file of its own, independent of `cells/` (flat, also for the flip-flops). `tests/cases/block/` is the
combinational proof block, `tests/cases/block_sync/` the synchronous one (UART + FIFOs +
CRC, RTL, behavioural reference, testbench, ORFS config). `build/` is the generated
output and is not committed. `reports/` holds the sign-off and soft-error reports.

## How a cell is made (the template and the stages)

- **Template** (`idealfold/tech/template.py`, every number derived from a named rule in
  `idealfold/tech/sky130.py`): 4.08 um rows (12 tracks of 0.34 um), met1 rails 0.48 um
  wide on both edges with li1 rails and mcons under them, nfets from y = 0.28 um (widest
  finger 1.00 um), pfets down from y = 3.80 um (widest finger 1.385 um), and between them
  a band with two staggered rows of poly contacts (adjacent gates are 0.46 um apart, so
  their 0.27 um poly pads must sit in different rows to keep poly.2). nwell from y = 1.90
  um, nsdm/psdm as full-width stripes, npc over the contact band, boundary on areaid.sc.
- **SITE** `if12t_site`, 0.46 x 4.08 um, kept at the starting width. Gates sit on the
  0.23 um column grid, contacted gate pitch 0.46 um. A chain end needs 0.355 um of
  diffusion past its gate plus half of difftap.3 to the cell edge, so the first gate is at
  0.69 um and a cell with n gate columns is n + 2 sites wide.
- **Placement**: devices wider than the row are folded into equal fingers (the sizer
  rounds widths so that they divide); one gate order walks both rows (an Euler path found
  by dynamic programming, cost in sites: a diffusion break costs 2, a width step 1; at
  most `ORDER_STATES` states, "Limits" below); a
  gate missing in one row leaves a hole there and that row's diffusion runs on. Orders
  of equal width are ranked by channel density and tried in turn.
- **Routing**: an A* maze router on li1 and met1 (x every 0.23 um, y every 0.085 um) that
  accepts a move only if every shape it adds keeps li.3 / m1.2 / ct.2 to all other nets,
  so routes are DRC-correct by construction; same-net notches are filled afterwards. Each
  input pin on a gate pad gets an mcon and a 0.29 x 0.33 um met1 landing centred on its li1
  pad, drawn before routing, so the router keeps other nets clear of it and a block router
  can reach it.
  - **Pins: met1, not on li1 tracks** (issue 1 asked for "pins on li1 tracks"; issue 31;
    a row in `GAPS.md`). The LEF offers a signal pin on met1 wherever its net has met1 (an
    input's landing, and the met1 the router drew on the net, which is every output's
    pin), the net's li1 going to OBS, and on li1 only where the net has no met1.
  - Where they sit: a landing at the height of its gate pad (diode_2's at 0.92 um, on its
    li1 strap), which the cell's row split sets, not a track: the lower pad row is the top
    of the widest n finger + licon.14 + half a licon (1.555 um in the template, 1.22 to
    1.835 um over the splits of `tech/rows.py`), the upper one 0.54 um higher (a 0.33 um
    pad + poly.2), no multiple of 0.34 um, so the two rows cannot both be on tracks. Other
    met1 is wherever the router drew it (0.085 um y grid, no track model).
  - Why met1 (comments in `cellgen/builder.py` and `views/lef.py`): on the landing a block
    router reaches the pin from met1/met2 without an escape on li1, and a router's mcon
    dropped on our li1 beside the landing's mcon would break ct.1 / li.3. The block flow
    does not route on li1 at all (`platform/config.mk`: MIN_ROUTING_LAYER met1).
  - Measured by `.venv/bin/python -m idealfold.platform.tracks` on `lib/if12t.lef` of
    32aa759, against the tracks of the kit's tech LEF (PITCH, OFFSET): y = 0.17 + 0.34k um
    (li1, met1), x = 0.23 + 0.46k um (li1, met2), which is what OpenROAD's `make_tracks`
    laid in a floorplan with the blocks' core origin (4.14, 4.08) um, 9 x 0.46 and 12 x
    0.34. Of 748 signal PORT rectangles 737 are met1 and 11 li1; 52 centres lie on a y
    track, 238 on an x track, 21 on both. Of 154 signal pins 152 are met1 and 2 li1
    (mux2_1/A1, mux2i_1/A1); 121 of the met1 pins hold a 0.14 um met1 wire on a y track
    inside a shape (31 do not: 30 inputs, 1 output). 95 input landings show as a RECT of
    their own: 0 centres on a y track (40 at 1.555 um and 11 at 2.095 um, the template's
    rows; 24 heights in all), 68 hold a met1 track wire, 94 centres on an x track.
    `tests/test_pin_tracks.py` checks these figures against the LEF.
  - Effect on routing: both proof blocks route to these pins through OpenROAD, which
    computes its own access points on them: both BLOCK CLEAN in the CI runs of f512d8e,
    whose LEF is this one (`reports/ci.md`). Read in the route logs of a test run of
    cebe752 (same LEF, both blocks' rows from (4.14, 4.08) um): no cell pin without an access point
    (`#stdCellPinNoAp = 0`, of `#stdCellPinCnt` 1300 in block and 2454 in block_sync), no
    wire on li1, and block's detailed route from 702 violations to 0 in six passes (then
    BLOCK CLEAN: DRC 0 and 0, LVS match, 23616 vectors without a mismatch). Not measured:
    what pins on tracks would change (pin access, route time, wire length, a denser
    block), and any block but these two.
- **Taps**: logic cells have none. `tap_1` ties the nwell to VPWR (n-tap) and the
  substrate to VGND (p-tap). The kit's latch-up rules (Magic LU.2/LU.3) require every
  diffusion within 15 um of a tap of the right kind, so taps must be at most 30 um apart
  in a row (15 um each way); the block flow places them every 13 um in a checkerboard,
  and the sign-off array puts one at least every 20 um.
- **Width cost of balance**: pfets are sized for equal rise and fall (P/N 2.52 for the
  unit inverter) and stacks are scaled by depth, so a 2-deep pfet stack is 2 x 1.26 um and
  must fold into two fingers. Two measures keep the width down (issue 13): each cell
  picks its own split of the row height between n and p diffusion (`tech/rows.py`,
  `placement/split.py`: the pad band slides, the nwell edge and the implant boundary
  stay at 1.90 um so every cell still abuts), and fold-aware sizing
  (`sizing/foldfit.py`) shrinks both networks of a balanced cell to just under a fold
  boundary where ngspice shows the columns saved are worth more than the delay added
  (smallest sites x worst delay). `make density` writes `reports/density.md` (per cell:
  sites, a lower bound, width, area, balance, area x delay and energy against the kit;
  `reports/density-before.md` is the table before issue 13); `views-check` recomputes
  it and fails on a difference, a cell below its bound, a geometric-mean width ratio
  above 1.25 or a cell above 2.0x the kit's width.

## Limits (which netlists the generator handles)

`idealfold generate` writes the layout, or exits with status 2 and one line on stderr,
`error: <netlist>:<line of .subckt>: <cell>: <search> stopped at its limit of <n> <unit>
(<constant>, README "Limits")`, and writes nothing (`idealfold build` counts the cell as
failed, prints the line after its `[k/n]` count and exits 1). Two of the generator's searches grow
exponentially with the netlist; each counts its steps and stops one step past its limit
(limits by count, none by seconds):

| search | limit | constant | what grows |
| --- | --- | --- | --- |
| gate order (`idealfold/placement/euler.py`): the dynamic programme of the common Euler order, for one netlist over all its row splits (a composed cell: for each piece) | 200000 states | `ORDER_STATES` | exponentially with the finger types (fingers differing in gate, nets or width): a state holds how many fingers of each type are left |
| port directions (`idealfold/netlist/switch.py`): every assignment of the other signal ports, for each port that touches diffusion, until a rail reaches it | 131072 relaxations | `DIRECTION_STEPS` | as 2^(signal ports - 1) for a port no rail reaches (a pass-gate data input); static CMOS outputs are found at the first assignment |

The other searches were bounded by counts before: at most 6 foldings placed and 4 row
splits tried (`placement/split.py`), 8 order variants a folding (`placement/candidates.py`),
and in the router at most `RIPUP_LIMIT` rip-ups a net and `NEG_ROUNDS` rounds of
negotiation (`routing/router.py`); a composed cell's piece order is exhaustive up to
`EXHAUSTIVE` = 6 pieces (`compose/order.py`), above that a descent that stops when no
single move shortens the wires (not counted), and its trunk plan stops at
`SEARCH_LIMIT` steps (`compose/trunks.py`).

The limits sit far above what the library needs: `python -m idealfold.cellgen.census`
on every netlist of `cells/` and `cells/pieces/` (`reports/limits.md`, run on 8d89d2e)
gives at most 30177 states (dlygate4sd3_1) and 197 relaxations (hldut_1) for a cell of `cells/`,
150727 states (hldut_i135, a piece no cell uses) and 320 relaxations (hldut_tgs, also
unused) for a piece: 6.6x and 665x headroom for the cells, 1.3x and 410x for the pieces
(`DIRECTION_STEPS` was 16384 until 73543c2; the counts do not depend on it).
The trial netlists of `tests/cases/limits/` (written for this table) and the outside
case c-fa28 give, with `.venv/bin/python -m idealfold.cellgen.census -j 1
tests/cases/limits/*.spice tests/cases/outside/c-fa28/if12t__fa_1.spice` on 73543c2
(stack: the most transistors of one row in series from a stage output to a rail;
outputs `?`: not known within the limit; s: seconds in one process, on this 8-core host
shared with other jobs, load average about 3; `tests/test_limits.py` checks every
column but the seconds of the `lim__` rows):

| netlist | devices | stack | outputs | gate-order states (largest search / searches) | port-direction relaxations | result | s |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `lim__ao2222` | 18 | 4 | 1 | 7425 / 1 | 1 / 1 | layout | 0.47 |
| `lim__aoi2222` | 16 | 4 | 1 | 3201 / 1 | 1 / 1 | layout | 0.24 |
| `lim__fa24` | 24 | 3 | 2 | 200001 / 1 | 0 / 0 | stops: `ORDER_STATES` | 8.36 |
| `lim__nand5` | 10 | 5 | 1 | 257 / 1 | 1 / 1 | layout | 0.05 |
| `lim__nor5` | 10 | 5 | 1 | 257 / 1 | 1 / 1 | layout | 0.05 |
| `lim__oai2222` | 16 | 4 | 1 | 3201 / 1 | 1 / 1 | layout | 0.17 |
| `lim__sumh` | 16 | 3 | 1 | 13121 / 1 | 1 / 1 | layout | 0.58 |
| `lim__sumx` | 20 | 3 | 2 | 105825 / 1 | 2 / 1 | layout | 11.36 |
| `lim__tgmux4` | 8 | 0 | 0 | 5249 / 1 | 20480 / 1 | layout | 0.55 |
| `lim__tgmux6` | 12 | 0 | ? | 150979 / 1 | 131073 / 1 | stops: `DIRECTION_STEPS` | 7.47 |
| `if12t__fa_1` | 28 | 3 | 2 | 200001 / 1 | 0 / 0 | stops: `ORDER_STATES` | 6.80 |

The states are not a function of the device count: they grow with the fingers that
differ, by gate, nets or width (sumh and aoi2222, 16 devices each: 13121 and 3201;
sumx, 20: 105825; fa24 and fa_1, 24 and 28: past 200000); of the trials the 20-device
sumx is the largest that generates. Composed cells (`idealfold/compose`) search each
piece alone: hldut_1 has 52 devices, its largest piece search 27599 states. A netlist that
stops at `ORDER_STATES` does so after computing that many states: `idealfold generate`
on fa_1 exits 2 after 6.3 to 6.5 s wall in three runs on 8d89d2e (82 MB). A netlist
that generates spends the rest in routing (sumx: 2.8 s in the gate-order search of its
first folding, 8.6 s for the whole cell). Stack depth and the number of outputs are no
limit of their own: nand5 and nor5 (stacks of 5), aoi2222/oai2222 (4) and sumx (2
outputs) generate; fa24 and fa_1 stop at `ORDER_STATES`. Ports that reach diffusion
only through pass gates multiply the port-direction search by 2 for each signal port:
tgmux4 (13 signal ports, 8 devices) needs 20480 relaxations, tgmux6 (19 signal ports, 12
devices) stops at `DIRECTION_STEPS` (`idealfold generate`: exit 2 after 8.3 s on
73543c2), the library's 2:1 multiplexers (4) need 17 and 33 relaxations. The seven
trial layouts of the static gates were checked once on 8d89d2e as the sign-off checks a
cell (`idealfold.checks`: Magic and KLayout DRC of tap|cell|tap, Magic extraction and
netgen LVS against the trial netlist): DRC 0 and 0, LVS match for each. tgmux4's
layout, checked the same way on 73543c2, has one Magic DRC error (licon.8, poly overlap
of a poly contact), KLayout 0, LVS match: the generator writes a layout it does not
check, and this one is not clean (GAPS.md). CI checks only that the trials generate or
stop as the table says (`tests/test_limits.py`).

## Tools (versions measured on this machine)

| tool | version | used for |
| --- | --- | --- |
| magic | 8.3.629 | DRC `drc(full)`, LVS and parasitic extraction |
| netgen | 1.5.321 | LVS (kit `sky130A_setup.tcl`) |
| KLayout | 0.30.8 | DRC (kit `sky130A_mr.drc`) |
| ngspice | ngspice-45 | functional and delay simulation |
| Python | 3.11.7 | everything else |
| gdstk | 1.0.2 | **GDS file writer only** (plus reading GDS in checks and tests); all geometry is our own |
| pytest, pytest-xdist | 9.2.0, 3.8.0 | tests, in `JOBS` processes |
| OpenROAD | 26Q2 | the proof block (floorplan to route), reading our LEF |
| OpenROAD-flow-scripts | in `$FLOW_HOME` (/opt/orfs/flow) | the flow's Makefile and scripts, run with our `platform/` |
| Yosys (`yosys`, `yosys-abc`) | 0.69 | synthesis of the proof block (abc with our Liberty) |
| OpenSTA (`sta`) | 3.1.0 | reading the Liberty files; block timing at tt, ss and ff |
| Icarus Verilog (`iverilog`, `vvp`) | 13.0 | gate-level simulation of the block with our Verilog models |
| GNU Make | 4.4.1 | the two commands |
| git | | `.ci/run`: the run must leave the checkout unchanged; release tags |

The kit is sky130A in `$PDK_ROOT` (default `/opt/pdk`): the checks read its Magic,
netgen and KLayout set-ups and decks (`libs.tech/`), its ngspice models
(`libs.tech/combined/sky130.lib.spice`) and its `sky130_fd_sc_hd` library (`libs.ref/`:
tech LEF for the block, Liberty for the datasheets, GDS for the kit XOR).
`$FLOW_HOME` (default `/opt/orfs/flow`) is the `flow/` folder of
OpenROAD-flow-scripts: the block stage runs `make -f $FLOW_HOME/Makefile` with our
`platform/` and writes only into `build/block`. The tools are used where they are
installed (on `PATH`). `make` installs only the Python packages from `requirements.txt`
into `.venv`.
