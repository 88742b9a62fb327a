# Cases from outside checks

Each folder is a copy of a case that an outside check filed with an issue (the
project's `shared/cases/<name>`, beside the checkout in CI), committed so that the tests
that run it have their fixture in the repository. `tests/test_outside_cases.py` fails
when a copy differs from the `shared/` original (under CI, where `shared/` must be
there, also when it is missing). The test that runs each case is named in its row.

| case | issue | what it holds | run by |
|---|---|---|---|
| c-fa28 | 38 | a 28-device mirror full adder (COUT, SUM): a layout passing both DRC decks and LVS, or a non-zero exit naming the netlist and a limit of the README, within a minute | tests/test_limits.py |
| c-kitcopy | 34 | the kit's inv_1 copied whole and renamed: as it is, with one li1 and with one met1 rectangle added (the README only: the test makes the copies from the kit's GDS) | tests/test_kit_xor.py |
| c-lvs-ports | 28 | an aoi21_1 LVS schematic with two ports swapped; Xnb1's w and l just past and just inside netgen's 1 % | tests/test_checks_lvs.py |
| c-negdelay | 24 | ff delays at the slow-input, light-load edge of the tables, simulated outside the project | tests/test_liberty_outside.py |
| c-pincap | 26 | input capacitance by state, simulated outside the project | tests/test_liberty_outside.py |
| c-sense | 35 | the timing_sense of 72 combinational arcs, from an outside simulation of every sensitising state | tests/test_liberty_outside.py |
| c-ssref | 37 | ss delays (the kit's `ss` models, 100 C, 1.60 V) of 6 arcs at 2 grid points each of the ss tables, both edges, simulated outside the project | tests/test_liberty_outside.py |
