# The generator's searches on the library's netlists (issue 38)

`.venv/bin/python -m idealfold.cellgen.census -j 2 cells/*.spice cells/pieces/*.spice`
on 8d89d2e (seconds: one of two worker processes, on an 8-core host shared with other
jobs). Each row: the netlist generated in memory; the steps of the largest search of
each kind against its limit (README "Limits": `ORDER_STATES` = 200000 states,
`DIRECTION_STEPS` = 16384 relaxations on 8d89d2e, 131072 since 73543c2; the counts
below do not depend on the limit) and how many searches of that kind ran (a
composed cell: one a piece built, and its flat netlist's directions). Largest: 30177
states (dlygate4sd3_1) and 197 relaxations (hldut_1) among the cells; 150727 states
(hldut_i135) and 320 relaxations (hldut_tgs) among the pieces, neither used by a cell.

| netlist | devices | stack | outputs | gate-order states (largest search / searches) | port-direction relaxations | result | s |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `if12t__aoi211_1` | 8 | 3 | 1 | 105 / 1 | 1 / 1 | layout | 0.04 |
| `if12t__aoi21_1` | 6 | 2 | 1 | 41 / 1 | 1 / 1 | layout | 0.02 |
| `if12t__aoi22_1` | 8 | 2 | 1 | 105 / 1 | 1 / 1 | layout | 0.57 |
| `if12t__buf_2` | 4 | 1 | 1 | 27 / 1 | 1 / 1 | layout | 0.02 |
| `if12t__buf_4` | 4 | 1 | 1 | 178 / 1 | 1 / 1 | layout | 0.04 |
| `if12t__buf_8` | 4 | 1 | 1 | 662 / 1 | 1 / 1 | layout | 0.07 |
| `if12t__clkbuf_1` | 4 | 1 | 1 | 16 / 1 | 1 / 1 | layout | 0.02 |
| `if12t__clkbuf_2` | 4 | 1 | 1 | 29 / 1 | 1 / 1 | layout | 0.02 |
| `if12t__clkbuf_4` | 4 | 1 | 1 | 77 / 1 | 1 / 1 | layout | 0.03 |
| `if12t__clkbuf_8` | 4 | 1 | 1 | 546 / 1 | 1 / 1 | layout | 0.07 |
| `if12t__clkinv_1` | 2 | 1 | 1 | 5 / 1 | 1 / 1 | layout | 0.01 |
| `if12t__clkinv_2` | 2 | 1 | 1 | 9 / 1 | 1 / 1 | layout | 0.01 |
| `if12t__clkinv_4` | 2 | 1 | 1 | 17 / 1 | 1 / 1 | layout | 0.02 |
| `if12t__conb_1` | 2 | 1 | 2 | 9 / 1 | 3 / 1 | layout | 0.01 |
| `if12t__dfrtp_1` | 32 | 2 | 1 | 6538 / 6 | 2 / 10 | layout | 21.29 |
| `if12t__dfrtp_2` | 32 | 2 | 1 | 6538 / 8 | 2 / 13 | layout | 19.45 |
| `if12t__dfstp_1` | 32 | 2 | 1 | 6538 / 6 | 2 / 10 | layout | 18.54 |
| `if12t__dfxtp_1` | 28 | 2 | 1 | 305 / 3 | 5 / 7 | layout | 0.45 |
| `if12t__dfxtp_2` | 28 | 2 | 1 | 305 / 4 | 5 / 9 | layout | 0.44 |
| `if12t__diode_2` | 0 | 0 | 0 | 0 / 0 | 0 / 0 | layout | 0.00 |
| `if12t__dlxtp_1` | 12 | 2 | 1 | 8492 / 1 | 21 / 1 | layout | 1.54 |
| `if12t__dlygate4sd3_1` | 16 | 3 | 1 | 30177 / 1 | 1 / 1 | layout | 0.80 |
| `if12t__edfxtp_1` | 36 | 2 | 1 | 525 / 8 | 65 / 13 | layout | 5.35 |
| `if12t__fill_1` | 0 | 0 | 0 | 0 / 0 | 0 / 0 | layout | 0.00 |
| `if12t__fill_2` | 0 | 0 | 0 | 0 / 0 | 0 / 0 | layout | 0.00 |
| `if12t__fill_4` | 0 | 0 | 0 | 0 / 0 | 0 / 0 | layout | 0.00 |
| `if12t__fill_8` | 0 | 0 | 0 | 0 / 0 | 0 / 0 | layout | 0.00 |
| `if12t__hldut_1` | 52 | 4 | 1 | 27599 / 24 | 197 / 6 | layout | 38.74 |
| `if12t__inv1p2n_1` | 3 | 2 | 1 | 64 / 1 | 1 / 1 | layout | 0.01 |
| `if12t__inv2p1n_1` | 3 | 2 | 1 | 24 / 1 | 1 / 1 | layout | 0.01 |
| `if12t__inv_1` | 2 | 1 | 1 | 5 / 1 | 1 / 1 | layout | 0.01 |
| `if12t__inv_2` | 2 | 1 | 1 | 9 / 1 | 1 / 1 | layout | 0.01 |
| `if12t__inv_4` | 2 | 1 | 1 | 17 / 1 | 1 / 1 | layout | 0.02 |
| `if12t__inv_8` | 2 | 1 | 1 | 29 / 1 | 1 / 1 | layout | 0.04 |
| `if12t__mullerc3_1` | 8 | 4 | 1 | 3537 / 1 | 1 / 1 | layout | 4.01 |
| `if12t__mux2_1` | 10 | 1 | 1 | 2460 / 1 | 33 / 1 | layout | 0.14 |
| `if12t__mux2i_1` | 8 | 1 | 1 | 1019 / 1 | 17 / 1 | layout | 0.15 |
| `if12t__nand2_1` | 4 | 2 | 1 | 15 / 1 | 1 / 1 | layout | 0.01 |
| `if12t__nand2_2` | 4 | 2 | 1 | 15 / 1 | 1 / 1 | layout | 0.01 |
| `if12t__nand2_4` | 4 | 2 | 1 | 41 / 1 | 1 / 1 | layout | 0.07 |
| `if12t__nand2_8` | 4 | 2 | 1 | 351 / 1 | 1 / 1 | layout | 0.07 |
| `if12t__nand3_1` | 6 | 3 | 1 | 41 / 1 | 1 / 1 | layout | 0.02 |
| `if12t__nand4_1` | 8 | 4 | 1 | 105 / 1 | 1 / 1 | layout | 0.02 |
| `if12t__nor2_1` | 4 | 2 | 1 | 15 / 1 | 1 / 1 | layout | 0.01 |
| `if12t__nor2_2` | 4 | 2 | 1 | 79 / 1 | 1 / 1 | layout | 0.03 |
| `if12t__nor2_4` | 4 | 2 | 1 | 79 / 1 | 1 / 1 | layout | 0.03 |
| `if12t__nor2_8` | 4 | 2 | 1 | 1153 / 1 | 1 / 1 | layout | 0.13 |
| `if12t__nor3_1` | 6 | 3 | 1 | 169 / 1 | 1 / 1 | layout | 0.09 |
| `if12t__oai211_1` | 8 | 3 | 1 | 113 / 1 | 1 / 1 | layout | 0.02 |
| `if12t__oai21_1` | 6 | 2 | 1 | 110 / 1 | 1 / 1 | layout | 0.04 |
| `if12t__oai22_1` | 8 | 2 | 1 | 753 / 1 | 1 / 1 | layout | 0.16 |
| `if12t__tap_1` | 0 | 0 | 0 | 0 / 0 | 0 / 0 | layout | 0.00 |
| `if12t__xnor2_1` | 10 | 2 | 1 | 1574 / 1 | 1 / 1 | layout | 0.47 |
| `if12t__xor2_1` | 10 | 2 | 1 | 809 / 1 | 1 / 1 | layout | 0.21 |
| `if12t_p__clkpair` | 4 | 1 | 2 | 16 / 1 | 2 / 1 | layout | 0.02 |
| `if12t_p__hldut_1p2n` | 3 | 2 | 1 | 24 / 1 | 1 / 1 | layout | 0.01 |
| `if12t_p__hldut_2p1nc` | 5 | 3 | 1 | 168 / 1 | 1 / 1 | layout | 0.02 |
| `if12t_p__hldut_civ` | 8 | 3 | 2 | 2809 / 1 | 2 / 1 | layout | 0.06 |
| `if12t_p__hldut_i135` | 15 | 3 | 3 | 150727 / 1 | 3 / 1 | layout | 3.48 |
| `if12t_p__hldut_i246` | 9 | 2 | 3 | 665 / 1 | 3 / 1 | layout | 0.14 |
| `if12t_p__hldut_mce` | 8 | 4 | 1 | 329 / 1 | 1 / 1 | layout | 0.02 |
| `if12t_p__hldut_mcq` | 16 | 4 | 2 | 27599 / 1 | 60 / 1 | layout | 0.58 |
| `if12t_p__hldut_pg` | 2 | 0 | 0 | 13 / 1 | 16 / 1 | layout | 0.01 |
| `if12t_p__hldut_pgh` | 2 | 0 | 0 | 13 / 1 | 16 / 1 | layout | 0.01 |
| `if12t_p__hldut_stage` | 10 | 3 | 2 | 8505 / 1 | 260 / 1 | layout | 0.18 |
| `if12t_p__hldut_tg` | 2 | 0 | 0 | 13 / 1 | 16 / 1 | layout | 0.01 |
| `if12t_p__hldut_tg4` | 2 | 0 | 0 | 13 / 1 | 16 / 1 | layout | 0.01 |
| `if12t_p__hldut_tgs` | 8 | 0 | 0 | 47357 / 1 | 320 / 1 | layout | 2.10 |
| `if12t_p__latch` | 10 | 2 | 1 | 305 / 1 | 1 / 1 | layout | 0.10 |
| `if12t_p__latchr` | 12 | 2 | 1 | 6538 / 1 | 1 / 1 | layout | 0.17 |
| `if12t_p__mux2i` | 10 | 2 | 1 | 525 / 1 | 1 / 1 | layout | 0.08 |
