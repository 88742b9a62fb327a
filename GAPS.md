# Figures not yet met

The one list of figures the project has set itself and not met yet: one row each
(what, goal, measured, issue or reason). Every CI run prints this file at its end
(`.ci/run` -> `.ci/gaps.py`), and a release tag (`v*` on HEAD) fails CI while a row is
here. A row goes when its figure is met, in the commit that meets it;
`tests/test_ci.py` recomputes each measured figure that can be recomputed in the run.

| what | goal | measured | issue or reason |
|---|---|---|---|
| CI time: `CI=true taskset -c 0,1 bash .ci/run` on a clean clone | <= 30 min (limit 60; CI itself stops a run at 120) | 107.5 min for setup, cells, pytest, check, views-check, block and block-sync (24.9 + 115.7 + 451.6 + 1347.1 + 3191.1 + 288.9 + 1029.6 s, reports/ci.md); seu not reached, about 10 min more on 2 cores by the 8-core run: about 118 min in all; block-sync alone since 6360ef7 (4-byte FIFOs, no CTS dummy loads, one pin access): 444.3 s on 2 cores of a host at load 12-16, where the stage before it took 1367.7 s | issue 12: views-check is 53 min of it: the latches' and flip-flops' characterisation (2724 s: 21 cell-corners, each a clock->Q deck of 49 transients with every stimulus instance in it, and constraint bisections of 14 transients a search) and their accuracy gate (450 s); next: pin-power and capacitance stimuli out of the 49-transient arc deck, a search on the push-out instead of pass/fail bisection |
| clock-gate map (`CLKGATE_MAP_FILE`), adder map | mapped where a cell exists | none | no dlclkp, no full/half adder cell in the library |
| dlygate4sd3_1 area | kit 10.0 um^2 | 22.5 um^2 (12 sites) | the kit's cell uses long-channel devices; this library draws l=0.15 only, the delay comes from 3-high minimum-width stacks; deeper stacks (4-5 high) took the generator 95-140 s a cell |
| hold buffer selection | HOLD_BUF_CELL honoured | set in platform/config.mk, but this ORFS has no such variable: repair_timing picks its own hold buffer among the library's buffers | ORFS version |
| `make seu` run time (3 cells x 4 conditions; dlxtp_1 extracted, the HLDUT latches schematic) | a few minutes on 2 cores | 152 s wall on 2 cores, 297 s CPU (`taskset -c 2,3`, host load 5-11 from other jobs); the same way before the model bins were cut and only the measured nets saved: 311 s wall, 600 s CPU (an earlier, more loaded run: 9.2 min) | issue 10: 56 cases per cell in one deck; hldutsq_1 (78 devices) dominates; a short window's step sits at its 50 ps bound, so splitting the cases over more decks saves no steps. `SEU_LONG=tt_100C_1v80` drops the 27 C hold (~20 %) |
| HLDUT latch layout of our variant `if12t__hldutsq_1` (Q held statically through every double upset) | composed from pieces, signed off, in LEF/Liberty/Verilog, the proof block and `make seu` on its extraction | not generated; its soft-error figures are from its hand-written schematic (`reports/seu.md`). (`if12t__hldut_1`, the paper's latch, is done: 60 sites, 112.6 um^2, DRC 0/0, LVS, seqsim tt/ss/ff, in lib/, the synchronous block and `make seu` on its extraction) | issue 10: hldutsq_1 adds 34 keeper devices and three joining nets into the clocked inverters' inner nodes (not tried; estimate: well over 64 sites), past the 64 sites (29.7 um) a cell may span between the taps of `tap|cell|tap` (LU.2/LU.3), and a tap inside the cell ties VPB/VNB to the rails, which LVS against the 7-port schematic rejects; hldut_1 at 72 sites failed LU.2/LU.3 for that reason before its pieces shared power contacts; in a block it needs taps at least 62 sites apart (block_sync: TAP_DISTANCE 14.26) |
| cell width over every cell paired with a kit cell: geometric mean of our width / the kit cell's width over the 43 pairs (`reports/density.md`, `lib/if12t.lef` against the kit's `sky130_fd_sc_hd.lef`) | <= 1.25x | 1.255x (the 25 logic cells of issue 13: 1.192x; flip-flops dfxtp_1 2.00x, dfxtp_2 1.94x, dfrtp_1 1.80x, dfrtp_2 1.76x, dfstp_1 1.71x, edfxtp_1 1.67x; clkbuf_1 1.67x, dlygate4sd3_1 1.50x) | issues 11/13: the flip-flops are composed from one-finger pieces with routing gaps between them; a flat flip-flop (one Euler chain per latch) or pieces that share diffusion would close most of it |
| datasheet bound (our slower edge <= 1.10 x the kit cell's, every arc, every corner) for the cells paired since the first release | every paired cell passes | dfxtp_1 1.15, dfxtp_2 1.18, edfxtp_1 1.13 (CLK->Q at ff), dlygate4sd3_1 1.18 (tt) / 1.21 (ff); every other cell passes | issue 11: the flip-flops' CLK->Q runs through the clock pair, the slave latch and the output inverter (306/348 ps at tt, 227/257 ps at ff against the kit's 347/322 and 224/210); the delay cell is slower than the kit's by design (3-high minimum stacks), a bound meant for logic cells |
