# if12t sizing

Written by `python3 -m idealfold.sizing` (ngspice; last run 233 s);
`python3 -m idealfold.sizing --check` recomputes every width from the Record
below (no ngspice) and verifies that cells/*.spice hold exactly those widths.

Conditions of every simulation: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`
(combined library), sky130_fd_pr__nfet_01v8 / sky130_fd_pr__pfet_01v8, l = 0.15 um,
25 C, VDD = 1.8 V, ideal input ramp with 53 ps
20-80 % slew, load 9.5 fF, delays at 50 %.

## 1. Unit inverter balance

- Wn = 0.50 um; Wp swept 0.50..2.00 um in 0.01 um steps, all 151 inverters in one ngspice transient (w and l only, no diffusion)
- Chosen: Wp = 1.26 um, the swept width with the smallest |tPLH - tPHL|

| Wp (um) | P/N | tPLH (ps) | tPHL (ps) | skew (ps) |
|---|---|---|---|---|
| 1.16 | 2.32 | 72.37 | 68.17 | +4.20 |
| 1.17 | 2.34 | 71.96 | 68.20 | +3.76 |
| 1.18 | 2.36 | 71.55 | 68.23 | +3.32 |
| 1.19 | 2.38 | 71.15 | 68.26 | +2.89 |
| 1.20 | 2.40 | 70.76 | 68.29 | +2.47 |
| 1.21 | 2.42 | 70.38 | 68.32 | +2.05 |
| 1.22 | 2.44 | 70.00 | 68.35 | +1.64 |
| 1.23 | 2.46 | 69.63 | 68.38 | +1.24 |
| 1.24 | 2.48 | 69.26 | 68.41 | +0.85 |
| 1.25 | 2.50 | 68.90 | 68.44 | +0.46 |
| 1.26 | 2.52 | 68.55 | 68.48 | +0.07 |
| 1.27 | 2.54 | 68.20 | 68.51 | -0.30 |
| 1.28 | 2.56 | 67.86 | 68.54 | -0.68 |
| 1.29 | 2.58 | 67.52 | 68.57 | -1.04 |
| 1.30 | 2.60 | 67.19 | 68.60 | -1.40 |
| 1.31 | 2.62 | 66.87 | 68.62 | -1.76 |
| 1.32 | 2.64 | 66.55 | 68.65 | -2.11 |
| 1.33 | 2.66 | 66.23 | 68.68 | -2.45 |
| 1.34 | 2.68 | 65.92 | 68.71 | -2.79 |
| 1.35 | 2.70 | 65.62 | 68.74 | -3.13 |
| 1.36 | 2.72 | 65.32 | 68.77 | -3.46 |

## 2. Stack multipliers

A k-high stack of m x unit devices (the others held on) plus one unit device
of the other type on the switching input, 9.5 fF load; nfet stacks timed on
tPHL, pfet stacks on tPLH, against the unit inverter in the same run. "m top /
bottom input": the m (swept 1.0 .. k + 1.5 in 0.1 steps, interpolated) at
which the stack matches the inverter when the input at the output end / at the
rail end switches ("> x": not reached in the sweep). The recorded m is
min(k, worst of the two): the rail-end input is always the slower one (it also
has to discharge or charge the stack's internal nodes), and pfet stacks do not
match the inverter there even at or well above the linear factor, so m is
capped at k: a stack is narrowed where ngspice allows it, never widened. This
and the next section add layout-like diffusion to every device (contacted
end: ad = 0.28 um x W; shared internal node: ad = 0.155 um x W).

| type | depth | m top input | m bottom input | m recorded | inverter (ps) | stack at m, top (ps) | stack at m, bottom (ps) |
|---|---|---|---|---|---|---|---|
| nfet | 1 | 1.00 | 1.00 | 1.00 | 70.86 | 70.86 | 70.86 |
| nfet | 2 | 1.56 | 1.65 | 1.65 | 70.86 | 67.41 | 70.38 |
| nfet | 3 | 2.06 | 2.51 | 2.51 | 70.86 | 60.80 | 70.68 |
| nfet | 4 | 2.48 | 3.98 | 3.98 | 70.86 | 50.39 | 70.86 |
| pfet | 1 | 1.00 | 1.00 | 1.00 | 70.79 | 70.79 | 70.79 |
| pfet | 2 | 2.10 | 2.77 | 2.00 (capped) | 70.79 | 72.97 | 84.23 |
| pfet | 3 | 2.94 | > 4.5 | 3.00 (capped) | 70.79 | 69.82 | 101.11 |
| pfet | 4 | 3.37 | > 5.5 | 4.00 (capped) | 70.79 | 62.71 | 120.35 |

## 3. Per-cell balance

Each logic cell's sized netlist is timed on all its arcs (every input, or the
smallest in-phase input group where no single input toggles the output, to
every output, with every sensitising side-input assignment from the
switch-level truth table). Ratio = worst tPLH / worst tPHL. Outside
1 +- 0.02 the stronger network is scaled down by one factor (pull-up for a
ratio below 1, pull-down above; the weaker network is not touched, so it only
gets faster) to the variant closest to 1.0 (crossing interpolated from
s = 1, 0.85, 0.70, 0.55, 0.40, 0.25, then s in 0.01 steps around it). inv_N and buf_N are not balanced (unit inverter x
drive) and only timed; clkinv_N and clkbuf_N start from the same widths and are
balanced (low skew between a clock's edges; in clkbuf_N the factor scales the
output stage and a first stage of the same drive, clkbuf_1's, so that its fingers
keep one width); delay cells are not timed here (their delay exceeds this transient; the
sign-off times them). "per pin": worst tPLH / worst tPHL of each input over
its side assignments; "per arc": each arc with its own side assignment.

| cell | arcs | ratio at s=1 | network scaled | s_n | s_p | worst tPLH (ps) | worst tPHL (ps) | ratio | per pin | per arc |
|---|---|---|---|---|---|---|---|---|---|---|
| if12t__aoi211_1 | 8 | 0.884 | p | 1.00 | 0.90 | 124.4 | 124.7 | 0.997 | 0.95..1.03 | 0.81..1.03 |
| if12t__aoi21_1 | 5 | 1.012 | none | 1.00 | 1.00 | 97.8 | 96.7 | 1.012 | 0.97..1.03 | 0.78..1.03 |
| if12t__aoi22_1 | 12 | 0.952 | p | 1.00 | 0.95 | 117.4 | 117.1 | 1.002 | 0.96..1.20 | 0.77..1.20 |
| if12t__buf_2 | 1 | 0.960 | (drive cell) | 1.00 | 1.00 | 86.1 | 89.7 | 0.960 | 0.96..0.96 | 0.96..0.96 |
| if12t__buf_4 | 1 | 0.929 | (drive cell) | 1.00 | 1.00 | 71.2 | 76.6 | 0.929 | 0.93..0.93 | 0.93..0.93 |
| if12t__buf_8 | 1 | 0.914 | (drive cell) | 1.00 | 1.00 | 63.1 | 69.1 | 0.914 | 0.91..0.91 | 0.91..0.91 |
| if12t__clkbuf_1 | 1 | 0.949 | p | 1.00 | 0.86 | 98.9 | 98.9 | 0.999 | 1.00..1.00 | 1.00..1.00 |
| if12t__clkbuf_2 | 1 | 0.960 | p | 1.00 | 0.90 | 87.0 | 87.2 | 0.997 | 1.00..1.00 | 1.00..1.00 |
| if12t__clkbuf_4 | 1 | 0.929 | p | 1.00 | 0.79 | 71.6 | 71.6 | 1.001 | 1.00..1.00 | 1.00..1.00 |
| if12t__clkbuf_8 | 1 | 0.914 | p | 1.00 | 0.71 | 62.3 | 62.3 | 1.000 | 1.00..1.00 | 1.00..1.00 |
| if12t__clkinv_1 | 1 | 0.999 | none | 1.00 | 1.00 | 70.8 | 70.9 | 0.999 | 1.00..1.00 | 1.00..1.00 |
| if12t__clkinv_2 | 1 | 1.048 | n | 0.93 | 1.00 | 49.7 | 49.5 | 1.003 | 1.00..1.00 | 1.00..1.00 |
| if12t__clkinv_4 | 1 | 1.102 | n | 0.85 | 1.00 | 38.3 | 38.4 | 0.998 | 1.00..1.00 | 1.00..1.00 |
| if12t__dlxtp_1 | 1 | 0.998 | none | 1.00 | 1.00 | 134.3 | 134.6 | 0.998 | 1.00..1.00 | 1.00..1.00 |
| if12t__inv1p2n_1 | 2 | 1.140 | n | 0.87 | 1.00 | 78.6 | 78.6 | 1.000 | 0.96..1.00 | 0.96..1.00 |
| if12t__inv2p1n_1 | 2 | 0.887 | p | 1.00 | 0.87 | 91.0 | 91.2 | 0.998 | 1.00..1.04 | 1.00..1.04 |
| if12t__inv_1 | 1 | 0.999 | (drive cell) | 1.00 | 1.00 | 70.8 | 70.9 | 0.999 | 1.00..1.00 | 1.00..1.00 |
| if12t__inv_2 | 1 | 1.048 | (drive cell) | 1.00 | 1.00 | 49.8 | 47.6 | 1.048 | 1.05..1.05 | 1.05..1.05 |
| if12t__inv_4 | 1 | 1.102 | (drive cell) | 1.00 | 1.00 | 38.7 | 35.1 | 1.102 | 1.10..1.10 | 1.10..1.10 |
| if12t__inv_8 | 1 | 1.151 | (drive cell) | 1.00 | 1.00 | 31.2 | 27.1 | 1.151 | 1.15..1.15 | 1.15..1.15 |
| if12t__mullerc3_1 | 3 | 1.209 | n | 0.78 | 1.00 | 110.3 | 111.4 | 0.990 | 0.99..1.01 | 0.99..1.01 |
| if12t__mux2_1 | 6 | 0.964 | p | 1.00 | 0.83 | 144.9 | 144.9 | 1.000 | 1.00..1.07 | 1.00..1.08 |
| if12t__mux2i_1 | 6 | 0.998 | none | 1.00 | 1.00 | 116.6 | 116.8 | 0.998 | 0.93..1.00 | 0.93..1.00 |
| if12t__nand2_1 | 2 | 1.129 | n | 0.88 | 1.00 | 81.2 | 81.0 | 1.002 | 0.96..1.00 | 0.96..1.00 |
| if12t__nand2_2 | 2 | 1.196 | n | 0.79 | 1.00 | 58.8 | 58.8 | 1.000 | 0.95..1.00 | 0.95..1.00 |
| if12t__nand2_4 | 2 | 1.254 | n | 0.72 | 1.00 | 47.2 | 47.2 | 1.000 | 0.95..1.00 | 0.95..1.00 |
| if12t__nand2_8 | 2 | 1.329 | n | 0.65 | 1.00 | 40.6 | 40.7 | 0.997 | 0.92..1.00 | 0.92..1.00 |
| if12t__nand3_1 | 3 | 1.345 | n | 0.74 | 1.00 | 94.0 | 94.1 | 0.999 | 0.95..1.00 | 0.95..1.00 |
| if12t__nand4_1 | 4 | 1.791 | n | 0.56 | 1.00 | 108.7 | 109.7 | 0.991 | 0.94..0.99 | 0.94..0.99 |
| if12t__nor2_1 | 2 | 0.892 | p | 1.00 | 0.87 | 93.1 | 92.7 | 1.004 | 1.00..1.05 | 1.00..1.05 |
| if12t__nor2_2 | 2 | 0.900 | p | 1.00 | 0.88 | 66.9 | 67.1 | 0.998 | 1.00..1.05 | 1.00..1.05 |
| if12t__nor2_4 | 2 | 0.906 | p | 1.00 | 0.87 | 54.3 | 54.1 | 1.005 | 1.00..1.06 | 1.00..1.06 |
| if12t__nor2_8 | 2 | 0.916 | p | 1.00 | 0.88 | 48.0 | 47.8 | 1.003 | 1.00..1.07 | 1.00..1.07 |
| if12t__nor3_1 | 3 | 0.778 | p | 1.00 | 0.79 | 119.5 | 120.0 | 0.995 | 1.00..1.05 | 1.00..1.05 |
| if12t__oai211_1 | 8 | 1.225 | n | 0.82 | 1.00 | 113.0 | 113.0 | 1.000 | 0.84..1.06 | 0.84..1.19 |
| if12t__oai21_1 | 5 | 1.012 | none | 1.00 | 1.00 | 98.5 | 97.4 | 1.012 | 0.87..1.07 | 0.87..1.24 |
| if12t__oai22_1 | 12 | 0.901 | p | 1.00 | 0.90 | 117.5 | 117.5 | 1.000 | 0.91..1.03 | 0.91..1.43 |
| if12t__xnor2_1 | 4 | 1.037 | n | 0.90 | 1.00 | 124.2 | 124.0 | 1.001 | 1.00..1.02 | 0.87..1.02 |
| if12t__xor2_1 | 4 | 0.936 | p | 1.00 | 0.79 | 164.5 | 164.3 | 1.001 | 0.94..1.00 | 0.94..1.29 |

Notes:
- if12t__clkbuf_1: some fine variants slowed the weaker side
- if12t__mux2_1: some fine variants slowed the weaker side
- if12t__xnor2_1: some fine variants slowed the weaker side

## 4. Fold-aware sizing (foldfit.py)

For each balanced logic cell but the clock cells, both networks are shrunk by
one factor f at the points where the generator's placement (placement.split,
every row split) first gets narrower (f from 1 down to 0.5 in 0.01 steps),
and each point is timed as in section 3. Kept: the smallest sites x worst
delay whose ratio stays within 0.88..1.14; else f = 1. A cell named *_N is
timed at N x the load above (the load its drive is for).

| cell | f | candidates: f (sites, worst delay ps, tPLH/tPHL) | kept |
|---|---|---|---|
| if12t__aoi211_1 | 0.50 | 1.00 (14, 124.7, 1.00); 0.51 (10, 184.4, 0.95); 0.50 (6, 182.7, 0.97) | 6 sites |
| if12t__aoi21_1 | 0.51 | 1.00 (9, 97.8, 1.01); 0.68 (6, 126.9, 0.93); 0.51 (5, 148.7, 0.95) | 5 sites |
| if12t__aoi22_1 | 0.72 | 1.00 (10, 117.4, 1.00); 0.72 (6, 143.7, 0.94) | 6 sites |
| if12t__dlxtp_1 | 1.00 | 1.00 (12, 134.6, 1.00) | 12 sites |
| if12t__inv1p2n_1 | 1.00 | 1.00 (5, 78.6, 1.00) | 5 sites |
| if12t__inv2p1n_1 | 0.79 | 1.00 (7, 91.2, 1.00); 0.79 (5, 105.2, 1.08) | 5 sites |
| if12t__mullerc3_1 | 0.68 | 1.00 (21, 111.4, 0.99); 0.68 (12, 134.6, 1.00) | 12 sites |
| if12t__mux2_1 | 1.00 | 1.00 (11, 144.9, 1.00) | 11 sites |
| if12t__mux2i_1 | 1.00 | 1.00 (8, 116.8, 1.00) | 8 sites |
| if12t__nand2_1 | 1.00 | 1.00 (4, 81.2, 1.00) | 4 sites |
| if12t__nand2_2 | 0.62 | 1.00 (6, 82.4, 0.97); 0.62 (4, 116.0, 0.91) | 4 sites |
| if12t__nand2_4 | 0.64 | 1.00 (10, 85.0, 0.91); 0.64 (6, 115.2, 0.88) | 6 sites |
| if12t__nand2_8 | 1.00 | 1.00 (16, 88.5, 0.86); 0.82 (14, 101.4, 0.84); 0.66 (12, 119.1, 0.81) | 16 sites |
| if12t__nand3_1 | 1.00 | 1.00 (5, 94.1, 1.00) | 5 sites |
| if12t__nand4_1 | 1.00 | 1.00 (6, 109.7, 0.99) | 6 sites |
| if12t__nor2_1 | 0.79 | 1.00 (6, 93.1, 1.00); 0.79 (4, 107.5, 1.08) | 4 sites |
| if12t__nor2_2 | 1.00 | 1.00 (8, 90.7, 1.04) | 8 sites |
| if12t__nor2_4 | 0.59 | 1.00 (16, 90.0, 1.08); 0.78 (12, 103.1, 1.09); 0.59 (8, 124.2, 1.11) | 8 sites |
| if12t__nor2_8 | 0.58 | 1.00 (28, 89.8, 1.10); 0.97 (24, 91.2, 1.10); 0.87 (20, 96.4, 1.10); 0.67 (18, 112.5, 1.11); 0.58 (15, 122.9, 1.11) | 15 sites |
| if12t__nor3_1 | 1.00 | 1.00 (8, 120.0, 1.00); 0.58 (5, 165.7, 1.49) | 8 sites |
| if12t__oai211_1 | 0.67 | 1.00 (9, 113.0, 1.00); 0.67 (7, 144.4, 0.94) | 7 sites |
| if12t__oai21_1 | 1.00 | 1.00 (7, 98.5, 1.01); 0.68 (6, 127.0, 0.94) | 7 sites |
| if12t__oai22_1 | 1.00 | 1.00 (10, 117.5, 1.00) | 10 sites |
| if12t__xnor2_1 | 1.00 | 1.00 (9, 124.2, 1.00); 0.68 (8, 151.1, 0.97) | 9 sites |
| if12t__xor2_1 | 0.85 | 1.00 (13, 164.5, 1.00); 0.85 (8, 174.3, 1.02); 0.51 (7, 207.1, 1.24) | 8 sites |

## Record

```
ratio = 2.52
wn_unit_um = 0.50
wp_unit_um = 1.26
tplh_ps = 68.55
tphl_ps = 68.48
m_n_1 = 1.00
m_n_2 = 1.65
m_n_3 = 2.51
m_n_4 = 3.98
m_p_1 = 1.00
m_p_2 = 2.00
m_p_3 = 3.00
m_p_4 = 4.00
scale_n_if12t__aoi211_1 = 1.00
scale_p_if12t__aoi211_1 = 0.90
scale_n_if12t__aoi21_1 = 1.00
scale_p_if12t__aoi21_1 = 1.00
scale_n_if12t__aoi22_1 = 1.00
scale_p_if12t__aoi22_1 = 0.95
scale_n_if12t__clkbuf_1 = 1.00
scale_p_if12t__clkbuf_1 = 0.86
scale_n_if12t__clkbuf_2 = 1.00
scale_p_if12t__clkbuf_2 = 0.90
scale_n_if12t__clkbuf_4 = 1.00
scale_p_if12t__clkbuf_4 = 0.79
scale_n_if12t__clkbuf_8 = 1.00
scale_p_if12t__clkbuf_8 = 0.71
scale_n_if12t__clkinv_1 = 1.00
scale_p_if12t__clkinv_1 = 1.00
scale_n_if12t__clkinv_2 = 0.93
scale_p_if12t__clkinv_2 = 1.00
scale_n_if12t__clkinv_4 = 0.85
scale_p_if12t__clkinv_4 = 1.00
scale_n_if12t__dlxtp_1 = 1.00
scale_p_if12t__dlxtp_1 = 1.00
scale_n_if12t__inv1p2n_1 = 0.87
scale_p_if12t__inv1p2n_1 = 1.00
scale_n_if12t__inv2p1n_1 = 1.00
scale_p_if12t__inv2p1n_1 = 0.87
scale_n_if12t__mullerc3_1 = 0.78
scale_p_if12t__mullerc3_1 = 1.00
scale_n_if12t__mux2_1 = 1.00
scale_p_if12t__mux2_1 = 0.83
scale_n_if12t__mux2i_1 = 1.00
scale_p_if12t__mux2i_1 = 1.00
scale_n_if12t__nand2_1 = 0.88
scale_p_if12t__nand2_1 = 1.00
scale_n_if12t__nand2_2 = 0.79
scale_p_if12t__nand2_2 = 1.00
scale_n_if12t__nand2_4 = 0.72
scale_p_if12t__nand2_4 = 1.00
scale_n_if12t__nand2_8 = 0.65
scale_p_if12t__nand2_8 = 1.00
scale_n_if12t__nand3_1 = 0.74
scale_p_if12t__nand3_1 = 1.00
scale_n_if12t__nand4_1 = 0.56
scale_p_if12t__nand4_1 = 1.00
scale_n_if12t__nor2_1 = 1.00
scale_p_if12t__nor2_1 = 0.87
scale_n_if12t__nor2_2 = 1.00
scale_p_if12t__nor2_2 = 0.88
scale_n_if12t__nor2_4 = 1.00
scale_p_if12t__nor2_4 = 0.87
scale_n_if12t__nor2_8 = 1.00
scale_p_if12t__nor2_8 = 0.88
scale_n_if12t__nor3_1 = 1.00
scale_p_if12t__nor3_1 = 0.79
scale_n_if12t__oai211_1 = 0.82
scale_p_if12t__oai211_1 = 1.00
scale_n_if12t__oai21_1 = 1.00
scale_p_if12t__oai21_1 = 1.00
scale_n_if12t__oai22_1 = 1.00
scale_p_if12t__oai22_1 = 0.90
scale_n_if12t__xnor2_1 = 0.90
scale_p_if12t__xnor2_1 = 1.00
scale_n_if12t__xor2_1 = 1.00
scale_p_if12t__xor2_1 = 0.79
fold_if12t__aoi211_1 = 0.50
fold_if12t__aoi21_1 = 0.51
fold_if12t__aoi22_1 = 0.72
fold_if12t__inv2p1n_1 = 0.79
fold_if12t__mullerc3_1 = 0.68
fold_if12t__nand2_2 = 0.62
fold_if12t__nand2_4 = 0.64
fold_if12t__nor2_1 = 0.79
fold_if12t__nor2_4 = 0.59
fold_if12t__nor2_8 = 0.58
fold_if12t__oai211_1 = 0.67
fold_if12t__xor2_1 = 0.85
```

## Rule

W = max(0.42 um, round(unit x m(type, depth) x drive x scale(cell, type) x f(cell), 0.01 um)).
unit = 0.50 um (nfet), 1.26 um (pfet). Stack depth = devices in series
on the longest rail-to-node path through the device, from a series-parallel
reduction of the cell's pull-up and pull-down networks; m from section 2.
Drive = N for the stage driving an output of a `_N` cell, max(1, N // 2) for
internal stages (first stage of buf_N, clkbuf_N). scale from section 3 (1 for cells
without a record: drive cells, conb, tap, fill). Delay cells (dlygate*): every
device of stack depth > 1 (the weak stages) is 0.42 um (m shown as 0.00). Wide devices stay single
cards; the layout generator folds them into fingers.

## Sizes

| cell | device | type | stack depth | m | drive | scale | W (um) |
|---|---|---|---|---|---|---|---|
| if12t__aoi211_1 | XMN_A1 | nfet | 2 | 1.65 | 1 | 0.50 | 0.42 |
| if12t__aoi211_1 | XMN_A2 | nfet | 2 | 1.65 | 1 | 0.50 | 0.42 |
| if12t__aoi211_1 | XMN_B1 | nfet | 1 | 1.00 | 1 | 0.50 | 0.42 |
| if12t__aoi211_1 | XMN_C1 | nfet | 1 | 1.00 | 1 | 0.50 | 0.42 |
| if12t__aoi211_1 | XMP_A1 | pfet | 3 | 3.00 | 1 | 0.45 | 1.70 |
| if12t__aoi211_1 | XMP_A2 | pfet | 3 | 3.00 | 1 | 0.45 | 1.70 |
| if12t__aoi211_1 | XMP_B1 | pfet | 3 | 3.00 | 1 | 0.45 | 1.70 |
| if12t__aoi211_1 | XMP_C1 | pfet | 3 | 3.00 | 1 | 0.45 | 1.70 |
| if12t__aoi21_1 | XMN_A1 | nfet | 2 | 1.65 | 1 | 0.51 | 0.42 |
| if12t__aoi21_1 | XMN_A2 | nfet | 2 | 1.65 | 1 | 0.51 | 0.42 |
| if12t__aoi21_1 | XMN_B1 | nfet | 1 | 1.00 | 1 | 0.51 | 0.42 |
| if12t__aoi21_1 | XMP_A1 | pfet | 2 | 2.00 | 1 | 0.51 | 1.29 |
| if12t__aoi21_1 | XMP_A2 | pfet | 2 | 2.00 | 1 | 0.51 | 1.29 |
| if12t__aoi21_1 | XMP_B1 | pfet | 2 | 2.00 | 1 | 0.51 | 1.29 |
| if12t__aoi22_1 | XMN_A1 | nfet | 2 | 1.65 | 1 | 0.72 | 0.59 |
| if12t__aoi22_1 | XMN_A2 | nfet | 2 | 1.65 | 1 | 0.72 | 0.59 |
| if12t__aoi22_1 | XMN_B1 | nfet | 2 | 1.65 | 1 | 0.72 | 0.59 |
| if12t__aoi22_1 | XMN_B2 | nfet | 2 | 1.65 | 1 | 0.72 | 0.59 |
| if12t__aoi22_1 | XMP_A1 | pfet | 2 | 2.00 | 1 | 0.68 | 1.72 |
| if12t__aoi22_1 | XMP_A2 | pfet | 2 | 2.00 | 1 | 0.68 | 1.72 |
| if12t__aoi22_1 | XMP_B1 | pfet | 2 | 2.00 | 1 | 0.68 | 1.72 |
| if12t__aoi22_1 | XMP_B2 | pfet | 2 | 2.00 | 1 | 0.68 | 1.72 |
| if12t__buf_2 | XMN_STG1 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__buf_2 | XMP_STG1 | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__buf_2 | XMN_STG2 | nfet | 1 | 1.00 | 2 | 1.00 | 1.00 |
| if12t__buf_2 | XMP_STG2 | pfet | 1 | 1.00 | 2 | 1.00 | 2.52 |
| if12t__buf_4 | XMN_STG1 | nfet | 1 | 1.00 | 2 | 1.00 | 1.00 |
| if12t__buf_4 | XMP_STG1 | pfet | 1 | 1.00 | 2 | 1.00 | 2.52 |
| if12t__buf_4 | XMN_STG2 | nfet | 1 | 1.00 | 4 | 1.00 | 2.00 |
| if12t__buf_4 | XMP_STG2 | pfet | 1 | 1.00 | 4 | 1.00 | 5.04 |
| if12t__buf_8 | XMN_STG1 | nfet | 1 | 1.00 | 4 | 1.00 | 2.00 |
| if12t__buf_8 | XMP_STG1 | pfet | 1 | 1.00 | 4 | 1.00 | 5.04 |
| if12t__buf_8 | XMN_STG2 | nfet | 1 | 1.00 | 8 | 1.00 | 4.00 |
| if12t__buf_8 | XMP_STG2 | pfet | 1 | 1.00 | 8 | 1.00 | 10.08 |
| if12t__clkbuf_1 | XMN_STG1 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__clkbuf_1 | XMP_STG1 | pfet | 1 | 1.00 | 1 | 0.86 | 1.08 |
| if12t__clkbuf_1 | XMN_STG2 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__clkbuf_1 | XMP_STG2 | pfet | 1 | 1.00 | 1 | 0.86 | 1.08 |
| if12t__clkbuf_2 | XMN_STG1 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__clkbuf_2 | XMP_STG1 | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__clkbuf_2 | XMN_STG2 | nfet | 1 | 1.00 | 2 | 1.00 | 1.00 |
| if12t__clkbuf_2 | XMP_STG2 | pfet | 1 | 1.00 | 2 | 0.90 | 2.28 |
| if12t__clkbuf_4 | XMN_STG1 | nfet | 1 | 1.00 | 2 | 1.00 | 1.00 |
| if12t__clkbuf_4 | XMP_STG1 | pfet | 1 | 1.00 | 2 | 1.00 | 2.52 |
| if12t__clkbuf_4 | XMN_STG2 | nfet | 1 | 1.00 | 4 | 1.00 | 2.00 |
| if12t__clkbuf_4 | XMP_STG2 | pfet | 1 | 1.00 | 4 | 0.79 | 3.99 |
| if12t__clkbuf_8 | XMN_STG1 | nfet | 1 | 1.00 | 4 | 1.00 | 2.00 |
| if12t__clkbuf_8 | XMP_STG1 | pfet | 1 | 1.00 | 4 | 1.00 | 5.04 |
| if12t__clkbuf_8 | XMN_STG2 | nfet | 1 | 1.00 | 8 | 1.00 | 4.00 |
| if12t__clkbuf_8 | XMP_STG2 | pfet | 1 | 1.00 | 8 | 0.71 | 7.14 |
| if12t__clkinv_1 | XMN | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__clkinv_1 | XMP | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__clkinv_2 | XMN | nfet | 1 | 1.00 | 2 | 0.93 | 0.93 |
| if12t__clkinv_2 | XMP | pfet | 1 | 1.00 | 2 | 1.00 | 2.52 |
| if12t__clkinv_4 | XMN | nfet | 1 | 1.00 | 4 | 0.85 | 1.70 |
| if12t__clkinv_4 | XMP | pfet | 1 | 1.00 | 4 | 1.00 | 5.04 |
| if12t__conb_1 | XMP_HI | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__conb_1 | XMN_LO | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__dlxtp_1 | XMP_GN | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__dlxtp_1 | XMN_GN | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__dlxtp_1 | XMN_TG1 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__dlxtp_1 | XMP_TG1 | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__dlxtp_1 | XMP_I1 | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__dlxtp_1 | XMN_I1 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__dlxtp_1 | XMP_I2 | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__dlxtp_1 | XMN_I2 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__dlxtp_1 | XMN_TG2 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__dlxtp_1 | XMP_TG2 | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__dlxtp_1 | XMP_Q | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__dlxtp_1 | XMN_Q | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__dlygate4sd3_1 | XMN_STG1 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__dlygate4sd3_1 | XMP_STG1 | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__dlygate4sd3_1 | XMN_STG2_1 | nfet | 3 | 0.00 | 1 | 1.00 | 0.42 |
| if12t__dlygate4sd3_1 | XMN_STG2_2 | nfet | 3 | 0.00 | 1 | 1.00 | 0.42 |
| if12t__dlygate4sd3_1 | XMN_STG2_3 | nfet | 3 | 0.00 | 1 | 1.00 | 0.42 |
| if12t__dlygate4sd3_1 | XMP_STG2_1 | pfet | 3 | 0.00 | 1 | 1.00 | 0.42 |
| if12t__dlygate4sd3_1 | XMP_STG2_2 | pfet | 3 | 0.00 | 1 | 1.00 | 0.42 |
| if12t__dlygate4sd3_1 | XMP_STG2_3 | pfet | 3 | 0.00 | 1 | 1.00 | 0.42 |
| if12t__dlygate4sd3_1 | XMN_STG3_1 | nfet | 3 | 0.00 | 1 | 1.00 | 0.42 |
| if12t__dlygate4sd3_1 | XMN_STG3_2 | nfet | 3 | 0.00 | 1 | 1.00 | 0.42 |
| if12t__dlygate4sd3_1 | XMN_STG3_3 | nfet | 3 | 0.00 | 1 | 1.00 | 0.42 |
| if12t__dlygate4sd3_1 | XMP_STG3_1 | pfet | 3 | 0.00 | 1 | 1.00 | 0.42 |
| if12t__dlygate4sd3_1 | XMP_STG3_2 | pfet | 3 | 0.00 | 1 | 1.00 | 0.42 |
| if12t__dlygate4sd3_1 | XMP_STG3_3 | pfet | 3 | 0.00 | 1 | 1.00 | 0.42 |
| if12t__dlygate4sd3_1 | XMN_STG4 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__dlygate4sd3_1 | XMP_STG4 | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__inv1p2n_1 | XMP_A | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__inv1p2n_1 | XMN_B | nfet | 2 | 1.65 | 1 | 0.87 | 0.72 |
| if12t__inv1p2n_1 | XMN_C | nfet | 2 | 1.65 | 1 | 0.87 | 0.72 |
| if12t__inv2p1n_1 | XMP_A | pfet | 2 | 2.00 | 1 | 0.69 | 1.72 |
| if12t__inv2p1n_1 | XMP_B | pfet | 2 | 2.00 | 1 | 0.69 | 1.72 |
| if12t__inv2p1n_1 | XMN_C | nfet | 1 | 1.00 | 1 | 0.79 | 0.42 |
| if12t__inv_1 | XMN | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__inv_1 | XMP | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__inv_2 | XMN | nfet | 1 | 1.00 | 2 | 1.00 | 1.00 |
| if12t__inv_2 | XMP | pfet | 1 | 1.00 | 2 | 1.00 | 2.52 |
| if12t__inv_4 | XMN | nfet | 1 | 1.00 | 4 | 1.00 | 2.00 |
| if12t__inv_4 | XMP | pfet | 1 | 1.00 | 4 | 1.00 | 5.04 |
| if12t__inv_8 | XMN | nfet | 1 | 1.00 | 8 | 1.00 | 4.00 |
| if12t__inv_8 | XMP | pfet | 1 | 1.00 | 8 | 1.00 | 10.08 |
| if12t__mullerc3_1 | XMP_CLK | pfet | 4 | 4.00 | 1 | 0.68 | 3.42 |
| if12t__mullerc3_1 | XMP_A | pfet | 4 | 4.00 | 1 | 0.68 | 3.42 |
| if12t__mullerc3_1 | XMP_B | pfet | 4 | 4.00 | 1 | 0.68 | 3.42 |
| if12t__mullerc3_1 | XMP_C | pfet | 4 | 4.00 | 1 | 0.68 | 3.42 |
| if12t__mullerc3_1 | XMN_CLKB | nfet | 4 | 3.98 | 1 | 0.53 | 1.06 |
| if12t__mullerc3_1 | XMN_A | nfet | 4 | 3.98 | 1 | 0.53 | 1.06 |
| if12t__mullerc3_1 | XMN_B | nfet | 4 | 3.98 | 1 | 0.53 | 1.06 |
| if12t__mullerc3_1 | XMN_C | nfet | 4 | 3.98 | 1 | 0.53 | 1.06 |
| if12t__mux2_1 | XMP_SB | pfet | 1 | 1.00 | 1 | 0.83 | 1.05 |
| if12t__mux2_1 | XMN_SB | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__mux2_1 | XMN_T0 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__mux2_1 | XMP_T0 | pfet | 1 | 1.00 | 1 | 0.83 | 1.05 |
| if12t__mux2_1 | XMN_T1 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__mux2_1 | XMP_T1 | pfet | 1 | 1.00 | 1 | 0.83 | 1.05 |
| if12t__mux2_1 | XMP_MB | pfet | 1 | 1.00 | 1 | 0.83 | 1.05 |
| if12t__mux2_1 | XMN_MB | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__mux2_1 | XMP_X | pfet | 1 | 1.00 | 1 | 0.83 | 1.05 |
| if12t__mux2_1 | XMN_X | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__mux2i_1 | XMP_SB | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__mux2i_1 | XMN_SB | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__mux2i_1 | XMN_T0 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__mux2i_1 | XMP_T0 | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__mux2i_1 | XMN_T1 | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__mux2i_1 | XMP_T1 | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__mux2i_1 | XMP_Y | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__mux2i_1 | XMN_Y | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__nand2_1 | XMN_A | nfet | 2 | 1.65 | 1 | 0.88 | 0.73 |
| if12t__nand2_1 | XMN_B | nfet | 2 | 1.65 | 1 | 0.88 | 0.73 |
| if12t__nand2_1 | XMP_A | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__nand2_1 | XMP_B | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__nand2_2 | XMN_A | nfet | 2 | 1.65 | 2 | 0.49 | 0.81 |
| if12t__nand2_2 | XMN_B | nfet | 2 | 1.65 | 2 | 0.49 | 0.81 |
| if12t__nand2_2 | XMP_A | pfet | 1 | 1.00 | 2 | 0.62 | 1.56 |
| if12t__nand2_2 | XMP_B | pfet | 1 | 1.00 | 2 | 0.62 | 1.56 |
| if12t__nand2_4 | XMN_A | nfet | 2 | 1.65 | 4 | 0.46 | 1.52 |
| if12t__nand2_4 | XMN_B | nfet | 2 | 1.65 | 4 | 0.46 | 1.52 |
| if12t__nand2_4 | XMP_A | pfet | 1 | 1.00 | 4 | 0.64 | 3.24 |
| if12t__nand2_4 | XMP_B | pfet | 1 | 1.00 | 4 | 0.64 | 3.24 |
| if12t__nand2_8 | XMN_A | nfet | 2 | 1.65 | 8 | 0.65 | 4.30 |
| if12t__nand2_8 | XMN_B | nfet | 2 | 1.65 | 8 | 0.65 | 4.30 |
| if12t__nand2_8 | XMP_A | pfet | 1 | 1.00 | 8 | 1.00 | 10.08 |
| if12t__nand2_8 | XMP_B | pfet | 1 | 1.00 | 8 | 1.00 | 10.08 |
| if12t__nand3_1 | XMN_A | nfet | 3 | 2.51 | 1 | 0.74 | 0.93 |
| if12t__nand3_1 | XMN_B | nfet | 3 | 2.51 | 1 | 0.74 | 0.93 |
| if12t__nand3_1 | XMN_C | nfet | 3 | 2.51 | 1 | 0.74 | 0.93 |
| if12t__nand3_1 | XMP_A | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__nand3_1 | XMP_B | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__nand3_1 | XMP_C | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__nand4_1 | XMN_A | nfet | 4 | 3.98 | 1 | 0.56 | 1.12 |
| if12t__nand4_1 | XMN_B | nfet | 4 | 3.98 | 1 | 0.56 | 1.12 |
| if12t__nand4_1 | XMN_C | nfet | 4 | 3.98 | 1 | 0.56 | 1.12 |
| if12t__nand4_1 | XMN_D | nfet | 4 | 3.98 | 1 | 0.56 | 1.12 |
| if12t__nand4_1 | XMP_A | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__nand4_1 | XMP_B | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__nand4_1 | XMP_C | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__nand4_1 | XMP_D | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__nor2_1 | XMN_A | nfet | 1 | 1.00 | 1 | 0.79 | 0.42 |
| if12t__nor2_1 | XMN_B | nfet | 1 | 1.00 | 1 | 0.79 | 0.42 |
| if12t__nor2_1 | XMP_A | pfet | 2 | 2.00 | 1 | 0.69 | 1.72 |
| if12t__nor2_1 | XMP_B | pfet | 2 | 2.00 | 1 | 0.69 | 1.72 |
| if12t__nor2_2 | XMN_A | nfet | 1 | 1.00 | 2 | 1.00 | 1.00 |
| if12t__nor2_2 | XMN_B | nfet | 1 | 1.00 | 2 | 1.00 | 1.00 |
| if12t__nor2_2 | XMP_A | pfet | 2 | 2.00 | 2 | 0.88 | 4.44 |
| if12t__nor2_2 | XMP_B | pfet | 2 | 2.00 | 2 | 0.88 | 4.44 |
| if12t__nor2_4 | XMN_A | nfet | 1 | 1.00 | 4 | 0.59 | 1.18 |
| if12t__nor2_4 | XMN_B | nfet | 1 | 1.00 | 4 | 0.59 | 1.18 |
| if12t__nor2_4 | XMP_A | pfet | 2 | 2.00 | 4 | 0.51 | 5.16 |
| if12t__nor2_4 | XMP_B | pfet | 2 | 2.00 | 4 | 0.51 | 5.16 |
| if12t__nor2_8 | XMN_A | nfet | 1 | 1.00 | 8 | 0.58 | 2.31 |
| if12t__nor2_8 | XMN_B | nfet | 1 | 1.00 | 8 | 0.58 | 2.31 |
| if12t__nor2_8 | XMP_A | pfet | 2 | 2.00 | 8 | 0.51 | 10.32 |
| if12t__nor2_8 | XMP_B | pfet | 2 | 2.00 | 8 | 0.51 | 10.32 |
| if12t__nor3_1 | XMN_A | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__nor3_1 | XMN_B | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__nor3_1 | XMN_C | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t__nor3_1 | XMP_A | pfet | 3 | 3.00 | 1 | 0.79 | 3.00 |
| if12t__nor3_1 | XMP_B | pfet | 3 | 3.00 | 1 | 0.79 | 3.00 |
| if12t__nor3_1 | XMP_C | pfet | 3 | 3.00 | 1 | 0.79 | 3.00 |
| if12t__oai211_1 | XMN_C1 | nfet | 3 | 2.51 | 1 | 0.55 | 0.69 |
| if12t__oai211_1 | XMN_B1 | nfet | 3 | 2.51 | 1 | 0.55 | 0.69 |
| if12t__oai211_1 | XMN_A1 | nfet | 3 | 2.51 | 1 | 0.55 | 0.69 |
| if12t__oai211_1 | XMN_A2 | nfet | 3 | 2.51 | 1 | 0.55 | 0.69 |
| if12t__oai211_1 | XMP_A1 | pfet | 2 | 2.00 | 1 | 0.67 | 1.68 |
| if12t__oai211_1 | XMP_A2 | pfet | 2 | 2.00 | 1 | 0.67 | 1.68 |
| if12t__oai211_1 | XMP_B1 | pfet | 1 | 1.00 | 1 | 0.67 | 0.84 |
| if12t__oai211_1 | XMP_C1 | pfet | 1 | 1.00 | 1 | 0.67 | 0.84 |
| if12t__oai21_1 | XMN_B1 | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t__oai21_1 | XMN_A1 | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t__oai21_1 | XMN_A2 | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t__oai21_1 | XMP_A1 | pfet | 2 | 2.00 | 1 | 1.00 | 2.52 |
| if12t__oai21_1 | XMP_A2 | pfet | 2 | 2.00 | 1 | 1.00 | 2.52 |
| if12t__oai21_1 | XMP_B1 | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__oai22_1 | XMN_A1 | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t__oai22_1 | XMN_A2 | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t__oai22_1 | XMN_B1 | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t__oai22_1 | XMN_B2 | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t__oai22_1 | XMP_A1 | pfet | 2 | 2.00 | 1 | 0.90 | 2.28 |
| if12t__oai22_1 | XMP_A2 | pfet | 2 | 2.00 | 1 | 0.90 | 2.28 |
| if12t__oai22_1 | XMP_B1 | pfet | 2 | 2.00 | 1 | 0.90 | 2.28 |
| if12t__oai22_1 | XMP_B2 | pfet | 2 | 2.00 | 1 | 0.90 | 2.28 |
| if12t__xnor2_1 | XMN1_A | nfet | 2 | 1.65 | 1 | 0.90 | 0.74 |
| if12t__xnor2_1 | XMN1_B | nfet | 2 | 1.65 | 1 | 0.90 | 0.74 |
| if12t__xnor2_1 | XMP1_A | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__xnor2_1 | XMP1_B | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__xnor2_1 | XMN2_M | nfet | 2 | 1.65 | 1 | 0.90 | 0.74 |
| if12t__xnor2_1 | XMN2_A | nfet | 2 | 1.65 | 1 | 0.90 | 0.74 |
| if12t__xnor2_1 | XMN2_B | nfet | 2 | 1.65 | 1 | 0.90 | 0.74 |
| if12t__xnor2_1 | XMP2_A | pfet | 2 | 2.00 | 1 | 1.00 | 2.52 |
| if12t__xnor2_1 | XMP2_B | pfet | 2 | 2.00 | 1 | 1.00 | 2.52 |
| if12t__xnor2_1 | XMP2_M | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t__xor2_1 | XMN1_A | nfet | 1 | 1.00 | 1 | 0.85 | 0.43 |
| if12t__xor2_1 | XMN1_B | nfet | 1 | 1.00 | 1 | 0.85 | 0.43 |
| if12t__xor2_1 | XMP1_A | pfet | 2 | 2.00 | 1 | 0.67 | 1.68 |
| if12t__xor2_1 | XMP1_B | pfet | 2 | 2.00 | 1 | 0.67 | 1.68 |
| if12t__xor2_1 | XMN2_A | nfet | 2 | 1.65 | 1 | 0.85 | 0.70 |
| if12t__xor2_1 | XMN2_B | nfet | 2 | 1.65 | 1 | 0.85 | 0.70 |
| if12t__xor2_1 | XMN2_N | nfet | 1 | 1.00 | 1 | 0.85 | 0.43 |
| if12t__xor2_1 | XMP2_N | pfet | 2 | 2.00 | 1 | 0.67 | 1.68 |
| if12t__xor2_1 | XMP2_A | pfet | 2 | 2.00 | 1 | 0.67 | 1.68 |
| if12t__xor2_1 | XMP2_B | pfet | 2 | 2.00 | 1 | 0.67 | 1.68 |
| if12t_p__clkpair | XMN_CKN | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t_p__clkpair | XMP_CKN | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t_p__clkpair | XMN_CKP | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t_p__clkpair | XMP_CKP | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t_p__latch | XMN_IN_D | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__latch | XMN_IN_EN | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__latch | XMP_IN_D | pfet | 2 | 2.00 | 1 | 1.00 | 1.38 |
| if12t_p__latch | XMP_IN_EN | pfet | 2 | 2.00 | 1 | 1.00 | 1.38 |
| if12t_p__latch | XMN_Q | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t_p__latch | XMP_Q | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t_p__latch | XMN_FB_Q | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__latch | XMN_FB_EN | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__latch | XMP_FB_Q | pfet | 2 | 2.00 | 1 | 1.00 | 1.38 |
| if12t_p__latch | XMP_FB_EN | pfet | 2 | 2.00 | 1 | 1.00 | 1.38 |
| if12t_p__latchr | XMN_IN_D | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__latchr | XMN_IN_EN | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__latchr | XMP_IN_D | pfet | 2 | 2.00 | 1 | 1.00 | 1.38 |
| if12t_p__latchr | XMP_IN_EN | pfet | 2 | 2.00 | 1 | 1.00 | 1.38 |
| if12t_p__latchr | XMN_Q_S | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__latchr | XMN_Q_RB | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__latchr | XMP_Q_S | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t_p__latchr | XMP_Q_RB | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t_p__latchr | XMN_FB_Q | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__latchr | XMN_FB_EN | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__latchr | XMP_FB_Q | pfet | 2 | 2.00 | 1 | 1.00 | 1.38 |
| if12t_p__latchr | XMP_FB_EN | pfet | 2 | 2.00 | 1 | 1.00 | 1.38 |
| if12t_p__mux2i | XMN_SN | nfet | 1 | 1.00 | 1 | 1.00 | 0.50 |
| if12t_p__mux2i | XMP_SN | pfet | 1 | 1.00 | 1 | 1.00 | 1.26 |
| if12t_p__mux2i | XMN_A1 | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__mux2i | XMN_A1_S | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__mux2i | XMP_A1 | pfet | 2 | 2.00 | 1 | 1.00 | 1.38 |
| if12t_p__mux2i | XMP_A1_S | pfet | 2 | 2.00 | 1 | 1.00 | 1.38 |
| if12t_p__mux2i | XMN_A0 | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__mux2i | XMN_A0_S | nfet | 2 | 1.65 | 1 | 1.00 | 0.83 |
| if12t_p__mux2i | XMP_A0 | pfet | 2 | 2.00 | 1 | 1.00 | 1.38 |
| if12t_p__mux2i | XMP_A0_S | pfet | 2 | 2.00 | 1 | 1.00 | 1.38 |
