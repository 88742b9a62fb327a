# Figures not yet met

| what | goal | measured | issue or reason |
|---|---|---|---|
| `make seu` run time (3 cells x 4 conditions, schematic level) | a few minutes on 2 cores | 9.2 min wall on 2 cores (`taskset -c 0,1`, machine shared with other jobs; 16.5 min CPU); 14-17 min under heavier load | issue 10: 56 cases per cell in one deck; hldutsq_1 (78 devices) dominates. `SEU_LONG=tt_100C_1v80` drops the 27 C hold (~20 %) |
| SEU bench on the parasitic extraction | hldut_1, dlxtp_1 extracted | schematic level only | issue 10: layouts not built yet; `SEU_NETLISTS=CELL=build/...pex.spice` runs it unchanged |
