# Figures not yet met

The one list of figures the project has set itself and not met yet: one row each
(what, goal, measured, issue or reason). Every CI run prints this file at its end
(`.ci/run` -> `.ci/gaps.py`), and a release tag (`v*` on HEAD) fails CI while a row is
here. A row goes when its figure is met, in the commit that meets it;
`tests/test_ci.py` recomputes each measured figure that can be recomputed in the run.

| what | goal | measured | issue or reason |
|---|---|---|---|
| CI time: `CI=true taskset -c 0,1 bash .ci/run` on a clean clone | <= 30 min; the limit 60 min on a 2-core host as slow as issue 36's (its cells stage took 169 s on 2 cores), with room (CI itself stops a run at 120) | **36.9 min** on this host (2213 s, d31a763, exit 0; this host's cells stage 63.1 s): setup 10.7 + cells 63.1 s, then the simulation lane pytest 486.0 (917 passed) + check 915.1 + views-check 737.3 s (characterisation 554.6, gate 146.5) beside the flow lane block 290.2 + block-sync 593.6 + seu 470.4 s; 16e2acb 41.1 min (2466 s) and, before the issue-36 changes, 57d165b 54.3 min (3259 s), both with the cells stage at 86 s (reports/ci.md). On the slow host: 81.7 min for 18a8224 (issue 36); not measured since. Estimate: 24 % off (the gain at equal host speed) gives about 62 min there | issue 36: both cores are 98-100 % busy for all but the first and last minutes (5-s samples), so the time is the work: the sign-off's simulations, the characterisation of the latches and flip-flops (every value regenerated and compared), ORFS on both proof blocks, the soft-error bench and the tests. What was waste is gone (OpenROAD's OpenMP threads spinning at barriers, a thrown-away first run of six sequential arc decks, tests simulating what a later stage simulates again); no check was dropped or shortened. The host's own speed moved the cells stage from 63 to 87 s between runs on the same cores the same day |
| clock-gate map (`CLKGATE_MAP_FILE`), adder map | mapped where a cell exists | none | no dlclkp, no full/half adder cell in the library |
| dlygate4sd3_1 area | kit 10.0 um^2 | 22.5 um^2 (12 sites) | the kit's cell uses long-channel devices; this library draws l=0.15 only, the delay comes from 3-high minimum-width stacks; deeper stacks (4-5 high) took the generator 95-140 s a cell before issue 38 shared its gate-order search between variants (the 5-high nand5 and nor5 trials of `tests/cases/limits` now build in under 1 s: README "Limits"); a delay cell of deeper stacks has not been tried since |
| hold buffer selection | HOLD_BUF_CELL honoured | set in platform/config.mk, but this ORFS has no such variable: repair_timing picks its own hold buffer among the library's buffers | ORFS version |
| `make seu` run time (3 cells x 4 conditions; dlxtp_1 and hldut_1 extracted, hldutsq_1 schematic) | a few minutes on 2 cores | 823.8 s in CI on 2 cores, in the flow lane beside the simulation lane (f512d8e); 211.7 s in CI on 8 cores; 196.9 and 274.7 s in two `make reports` runs on 8 cores (12 jobs, other work on the host); before: 415.2 s in CI on 2 cores (c98d96a) | issue 10: 56 cases per cell in one deck; hldutsq_1 (78 devices) and hldut_1's extraction dominate; a short window's step sits at its 50 ps bound, so splitting the cases over more decks saves no steps. `SEU_LONG=tt_100C_1v80` drops the 27 C hold (~20 %) |
| HLDUT latch layout of our variant `if12t__hldutsq_1` (Q held statically through every double upset) | composed from pieces, signed off, in LEF/Liberty/Verilog, the proof block and `make seu` on its extraction | not generated; its soft-error figures are from its schematic (tests/cases/schematics/if12t__hldutsq_1.spice) (`reports/seu.md`). (`if12t__hldut_1`, the paper's latch, is done: 60 sites, 112.6 um^2, DRC 0/0, LVS, seqsim tt/ss/ff, in lib/, the synchronous block and `make seu` on its extraction) | issue 10: hldutsq_1 adds 34 keeper devices and three joining nets into the clocked inverters' inner nodes (not tried; estimate: well over 64 sites), past the 64 sites (29.7 um) a cell may span between the taps of `tap|cell|tap` (LU.2/LU.3), and a tap inside the cell ties VPB/VNB to the rails, which LVS against the 7-port schematic rejects; hldut_1 at 72 sites failed LU.2/LU.3 for that reason before its pieces shared power contacts; in a block it needs taps at least 62 sites apart (block_sync: TAP_DISTANCE 14.26) |
| datasheet bound (our slower edge <= 1.10 x the kit cell's, every arc, every corner) for the cells paired since the first release | every paired cell passes | dfxtp_1 1.15, dfxtp_2 1.18, edfxtp_1 1.13 (CLK->Q at ff), dlygate4sd3_1 1.18 (tt) / 1.21 (ff); every other cell passes | issue 11: the flip-flops' CLK->Q runs through the clock pair, the slave latch and the output inverter (306/348 ps at tt, 227/257 ps at ff against the kit's 347/322 and 224/210); the delay cell is slower than the kit's by design (3-high minimum stacks), a bound meant for logic cells |
| wire RC of the flow's own estimates paired with corners (issue 27) | OpenROAD's placement, CTS and setup/hold repair estimate wires at ss with max RC and at ff with min RC, as the sign-off STA times them | one set at tt, ss and ff: `platform/setRC.tcl` (sky130hd values, no `-corner`); ORFS's own `6_final.spef` from the sky130hd `rcx_patterns.rules`. The sign-off STA is paired (tt nom, ss max, ff min; kit `calibre` OpenRCX rules; `tests/cases/block_constraints.txt`): 684daa4, `make block JOBS=3`: BLOCK CLEAN, ss setup +5.190 ns with max RC (+5.232 with the flow's SPEF at 32aa759), ff +8.764 with min (+8.743); block_sync (`python -m idealfold.checks.block --sync --skip-flow` on the flow of `make block-sync` at 32aa759): BLOCK CLEAN, ff hold +0.024 ns with min RC | the kit gives its RC corners as OpenRCX rules and min/max tech LEFs only, not as `set_layer_rc` values; per-corner layer RC for setRC.tcl is not derived. A path that the single set leaves short fails the block at the sign-off STA; it is not hidden |
| Liberty transition rows non-decreasing in load (the lint's rule until issue 24, met then only by raising values after the simulation) | every row of every table, as the delay rows | not judged since issue 24: as simulated, mullerc3_1 CLK->Y rise_transition dips by up to 29.4 / 33.2 / 29.7 % at tt / ss / ff (19, 21, 23 rows over its states), hldut_1 D->Q fall_transition by up to 8.6 / 5.1 / 16.0 % (6, 3, 8 rows), and by 0.3-0.5 % at the slowest inputs of nor2_8 (tt), clkbuf_8 (ss), clkinv_4, inv_8 and nor2_2 (ff); every delay row is non-decreasing and the lint judges that (`make views` on the tree of the issue-24 commit, its log's dip counts; percentages read from lib/) | issue 24: raising a value makes hold look better than the cell is, so the values stay as simulated. Not known yet: whether mullerc3_1's dips are the cell or its held-output measure (2 x the 50 %-to-80 % time), and hldut_1's; the 0.3-0.5 % dips are inside the shared bench's numerical error on a slew (3 % against a 1 ps-step run). The kit's own ff library has such rows (fahcon_1 COUT_N: 16 %) |
| an output's Liberty max_capacitance within its own max_transition (1.5 ns on every pin) | at its max_capacitance, every transition of the pin's tables <= 1.5 ns at every input transition | over 1.5 ns: tt 5 pins (buf_8 X 4.02 ns at its 5.0 pF; hldut_1 Q 1.85; xor2_1 X 1.81; nand2_2 Y 1.65; nand2_4 Y 1.60), ss 21 pins (xor2_1 X 2.32 ns, nand2_2 Y 2.68 ns, inv_1 Y 1.66 ns, ...), ff 3 pins; found by the issue 27 work (block slew limits), read from lib/ with a bilinear lookup at max_capacitance | max_capacitance is written as the table's largest load (the kit's index_2), not as the load at which the pin reaches max_transition. The blocks judge every slew at each corner (no violator), so a block is not passed on it; a design that loads such a pin up to max_capacitance would see a slew past the driven pin's max_transition |
| pins on li1 tracks | issue 1: "pins on li1 tracks" (12 tracks of 0.34 um: y = 0.17 + 0.34k um; x = 0.23 + 0.46k um, the kit tech LEF's li1 tracks) | `lib/if12t.lef` of 32aa759 (`.venv/bin/python -m idealfold.platform.tracks`): of 748 signal PORT rectangles 737 are met1 and 11 li1; 52 centres lie on a y track, 238 on an x track, 21 on both; 95 input landings show as a RECT of their own: 0 centres on a y track (40 at 1.555 um and 11 at 2.095 um, the template's rows; 24 heights in all), 68 hold a met1 track wire, 94 centres on an x track. Both proof blocks route to these pins (BLOCK CLEAN, f512d8e); what on-track pins would change is not measured | issue 31: an input's pin is its met1 landing over the gate pad (so a block router needs no li1 escape, and no router mcon beside ours breaks ct.1 / li.3), at the pad row's height, which the row split sets (1.22 to 1.835 um, the second row 0.54 um higher: no multiple of 0.34); outputs are the in-cell router's met1 (0.085 um grid). Moving them onto tracks changes the generator and regenerates every cell, the sign-off and lib/ |
| limit pair of the datasheet bound (issue 29: a case just past 1.10 x the kit's slower edge that fails, one just inside that passes) | the bound judged as a gate, with its pair | not a gate: the datasheets write each cell's verdict (`**FAIL**` for the four cells of the row above) into `docs/datasheets/`, and `views-check` compares those files byte for byte, so CI passes with FAIL rows standing; no pair is built | the bound is a figure not yet met (the row above), not a check that stops CI; a pair would test a verdict that gates nothing |
| layout of a netlist of pass gates only (the trial `tests/cases/limits/lim__tgmux4.spice`: four transmission gates onto Y, no rail) | DRC clean as every library cell, or a refusal naming the netlist | `idealfold generate` writes it (0.8 s); Magic drc(full) on tap\|cell\|tap: 1 (licon.8, poly overlap of a poly contact), KLayout 0, LVS match (73543c2, checked as the sign-off checks a cell) | found by the issue 38 trials once the port-direction limit let tgmux4 through again (it was laid out before issue 38 too); the generator does not run DRC on what it writes, and this case has not been looked into (no library cell is built of pass gates alone) |
