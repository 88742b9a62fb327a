# idealfold.seu: soft-error bench

Injects a double-exponential current pulse into the storage nodes of a latch's
SPICE netlist, each node alone and every pair of nodes at once, in hold mode, for a
stored 0 and a stored 1, and reports up to which charge the output Q still holds.

    python -m idealfold.seu --netlist if12t__hldut_1=PATH [--netlist CELL=PATH ...] \
        [--spec CELL:DATA:CLOCK:OUT:S1,~S2,...] [--short tt_025C_1v80,ss_100C_1v60] \
        [--long tt_027C_1v80,tt_100C_1v80] [--expect CELL=survive|upset] [--cost] \
        [--report build/reports/seu.md] [--compare reports/seu.md] [--json build/seu/seu.json] [-j 2]

`make seu` (a stage of `make test`) runs it on the parasitic extractions of dlxtp_1
and hldut_1 (`=pex`: build/pex, extracted from build/gds if needed) and on the
schematic of hldutsq_1 (tests/cases/schematics) (no layout yet: GAPS.md), writes
build/reports/seu.md and fails unless it equals the committed reports/seu.md, dlxtp_1
is upset and hldutsq_1 holds Q in every case. `make reports` rewrites reports/seu.md.

| module | job |
| --- | --- |
| `cells.py` | a latch's pins and storage nodes (`~`: holds the complement of D); presets; the strike sets |
| `netlist.py` | copy of the cell's `.subckt` with G sources inside it (internal nodes of an extraction exist only there) and the nodes brought out to probe; diffusion estimates for devices without ad/as |
| `pulse.py` | the double exponential (tau 50 / 164 ps, why), the polarity rule |
| `deck.py` | one ngspice deck: every case an instance, the ladder and the bisection in the control block |
| `bench.py` | conditions, jobs, running them (ngspice through `idealfold.checks.sim.run_ngspice`), reading back |
| `cost.py` | D->Q delay, power at 50 % activity, area proxy |
| `report.py` | reports/seu.md (no dates or times in it: a rerun leaves it unchanged) |

Method, in short (details in each module's docstring):
- The latch is written transparent, closed at 1 ns, D flips to the complement at
  1.5 ns (worst case for leakage through off transmission gates), strike at 3 ns.
- Polarity: a node at 1 loses the charge (current into VNB), a node at 0 gains it
  (current from VPB); a pair gets on each node the polarity that upsets it, equal
  charge, same time.
- Q held iff >= 0.9 VDD (stored 1) or <= 0.1 VDD (stored 0) at the judge time.
- Short windows (judged 10 ns after the strike): a ladder of charges (30, 300, 1000
  fC: the sweep is capped at 1 pC) for every case in one transient per charge, then
  the cases that failed are bisected (4 geometric steps, from a quarter of the lowest
  rung when that failed) in a second, smaller process.  Time step <= 50 ps (20, 50
  and 100 ps gave dlxtp_1 critical charges within 8 %; 500 ps gave twice too much).
- Long holds (100 us, at 27 C and 100 C, Q also read at 10 ns, 1 us, 10 us): the
  cap charge, then the failing cases bisected from 7.5 fC (7 steps).  The step is
  kept short to ~10 ns after the strike by a decaying dummy sine (deck._pace), then
  <= 1 us: the run costs about as much as a short one.
- Run time: CPU time is about (instances x devices) x (transients); hldutsq_1 (80
  devices x 56 cases) dominates. A short window's step sits at its 50 ps bound (about
  280 points, however few the instances), so fewer instances per deck would not save
  time steps. Each deck keeps only the model bins of its sizes (`header(..., bins=True)`,
  idealfold.checks.models) and saves only the nets it measures.
