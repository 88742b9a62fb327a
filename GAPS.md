# Figures not yet met

The one list of figures the project has set itself and not met yet: one row each
(what, goal, measured, issue or reason). Every CI run prints this file at its end
(`.ci/run` -> `.ci/gaps.py`), and a release tag (`v*` on HEAD) fails CI while a row is
here. A row goes when its figure is met, in the commit that meets it;
`tests/test_ci.py` recomputes each measured figure that can be recomputed in the run.

| what | goal | measured | issue or reason |
|---|---|---|---|
| CI time: `CI=true taskset -c 0,1 bash .ci/run` on a clean clone | <= 30 min (limit 60; CI itself stops a run at 120) | **63.6 min** (3813 s, f512d8e, exit 0; reports/ci.md), over the 60-minute limit: setup 14.9 + cells 139.2 s, then the simulation lane pytest 383.6 + check 1528.9 + views-check 1746.1 s (characterisation 1444.8, gate 273.9) beside the flow lane block 451.3 + block-sync 1118.5 + seu 823.8 s. The same tree on 8 cores: 1290 s. Before (c98d96a, 52 cells): 31.1 min, with check 732.0, views-check 817.6, block-sync 461.7, seu 415.2 s | issue 12: the flow lane more than doubled and shares the two cores with the simulation lane. block-sync's ORFS steps on 2 cores: global route 3:37 and detailed route 10:22 (on 8 cores 1:29 and 4:14). Since f512d8e the router computes pin access itself, twice when an antenna diode goes in after routing: -no_pin_access, which saved that, aborted DRT then. Since 90e8f6a OpenROAD repairs at tt, ss and ff (ff hold failed with tt and ss only). The 2 new cells and the flat extractions add little (xor2_1/xnor2_1 sign-off about 70 CPU-s each). Not measured: how much of the simulation lane's growth is contention alone |
| clock-gate map (`CLKGATE_MAP_FILE`), adder map | mapped where a cell exists | none | no dlclkp, no full/half adder cell in the library |
| dlygate4sd3_1 area | kit 10.0 um^2 | 22.5 um^2 (12 sites) | the kit's cell uses long-channel devices; this library draws l=0.15 only, the delay comes from 3-high minimum-width stacks; deeper stacks (4-5 high) took the generator 95-140 s a cell |
| hold buffer selection | HOLD_BUF_CELL honoured | set in platform/config.mk, but this ORFS has no such variable: repair_timing picks its own hold buffer among the library's buffers | ORFS version |
| `make seu` run time (3 cells x 4 conditions; dlxtp_1 and hldut_1 extracted, hldutsq_1 schematic) | a few minutes on 2 cores | 823.8 s in CI on 2 cores, in the flow lane beside the simulation lane (f512d8e); 211.7 s in CI on 8 cores; 196.9 and 274.7 s in two `make reports` runs on 8 cores (12 jobs, other work on the host); before: 415.2 s in CI on 2 cores (c98d96a) | issue 10: 56 cases per cell in one deck; hldutsq_1 (78 devices) and hldut_1's extraction dominate; a short window's step sits at its 50 ps bound, so splitting the cases over more decks saves no steps. `SEU_LONG=tt_100C_1v80` drops the 27 C hold (~20 %) |
| HLDUT latch layout of our variant `if12t__hldutsq_1` (Q held statically through every double upset) | composed from pieces, signed off, in LEF/Liberty/Verilog, the proof block and `make seu` on its extraction | not generated; its soft-error figures are from its hand-written schematic (`reports/seu.md`). (`if12t__hldut_1`, the paper's latch, is done: 60 sites, 112.6 um^2, DRC 0/0, LVS, seqsim tt/ss/ff, in lib/, the synchronous block and `make seu` on its extraction) | issue 10: hldutsq_1 adds 34 keeper devices and three joining nets into the clocked inverters' inner nodes (not tried; estimate: well over 64 sites), past the 64 sites (29.7 um) a cell may span between the taps of `tap|cell|tap` (LU.2/LU.3), and a tap inside the cell ties VPB/VNB to the rails, which LVS against the 7-port schematic rejects; hldut_1 at 72 sites failed LU.2/LU.3 for that reason before its pieces shared power contacts; in a block it needs taps at least 62 sites apart (block_sync: TAP_DISTANCE 14.26) |
| datasheet bound (our slower edge <= 1.10 x the kit cell's, every arc, every corner) for the cells paired since the first release | every paired cell passes | dfxtp_1 1.15, dfxtp_2 1.18, edfxtp_1 1.13 (CLK->Q at ff), dlygate4sd3_1 1.18 (tt) / 1.21 (ff); every other cell passes | issue 11: the flip-flops' CLK->Q runs through the clock pair, the slave latch and the output inverter (306/348 ps at tt, 227/257 ps at ff against the kit's 347/322 and 224/210); the delay cell is slower than the kit's by design (3-high minimum stacks), a bound meant for logic cells |
| wire RC of the flow's own estimates paired with corners (issue 27) | OpenROAD's placement, CTS and setup/hold repair estimate wires at ss with max RC and at ff with min RC, as the sign-off STA times them | one set at tt, ss and ff: `platform/setRC.tcl` (sky130hd values, no `-corner`); ORFS's own `6_final.spef` from the sky130hd `rcx_patterns.rules`. The sign-off STA is paired (tt nom, ss max, ff min; kit `calibre` OpenRCX rules; `tests/cases/block_constraints.txt`): 684daa4, `make block JOBS=3`: BLOCK CLEAN, ss setup +5.190 ns with max RC (+5.232 with the flow's SPEF at 32aa759), ff +8.764 with min (+8.743); block_sync (`python -m idealfold.checks.block --sync --skip-flow` on the flow of `make block-sync` at 32aa759): BLOCK CLEAN, ff hold +0.024 ns with min RC | the kit gives its RC corners as OpenRCX rules and min/max tech LEFs only, not as `set_layer_rc` values; per-corner layer RC for setRC.tcl is not derived. A path that the single set leaves short fails the block at the sign-off STA; it is not hidden |
| limit pair of the datasheet bound (issue 29: a case just past 1.10 x the kit's slower edge that fails, one just inside that passes) | the bound judged as a gate, with its pair | not a gate: the datasheets write each cell's verdict (`**FAIL**` for the four cells of the row above) into `docs/datasheets/`, and `views-check` compares those files byte for byte, so CI passes with FAIL rows standing; no pair is built | the bound is a figure not yet met (the row above), not a check that stops CI; a pair would test a verdict that gates nothing |
