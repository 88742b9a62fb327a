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
