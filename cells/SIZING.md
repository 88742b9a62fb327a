# if12t sizing

Written by `python3 -m idealfold.sizing`; `python3 -m idealfold.sizing --check`
verifies that cells/*.spice hold exactly the widths below for the recorded ratio.

## Unit inverter balance (ngspice)

- Models: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` (combined library), sky130_fd_pr__nfet_01v8 / sky130_fd_pr__pfet_01v8, l = 0.15 um
- 25 C, VDD = 1.8 V, ideal input ramp with 53 ps 20-80 % slew, load 9.5 fF, delays at 50 %
- Wn = 0.50 um; Wp swept 0.50..2.00 um in 0.01 um steps, all 151 inverters in one ngspice transient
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

## Record

```
ratio = 2.52
wn_unit_um = 0.50
wp_unit_um = 1.26
tplh_ps = 68.55
tphl_ps = 68.48
```

## Rule

W = unit x stack depth x drive. unit = 0.50 um (nfet), 1.26 um (pfet).
Stack depth = devices in series on the longest rail-to-node path through the
device, from a series-parallel reduction of the cell's pull-up and pull-down
networks. Drive = N for the stage driving an output of a `_N` cell, max(1, N // 2)
for internal stages (first stage of buf_N). Wide devices stay single cards; the
layout generator folds them into fingers.

## Sizes

| cell | device | type | stack depth | drive | W (um) |
|---|---|---|---|---|---|
| if12t__aoi211_1 | XMN_A1 | nfet | 2 | 1 | 1.00 |
| if12t__aoi211_1 | XMN_A2 | nfet | 2 | 1 | 1.00 |
| if12t__aoi211_1 | XMN_B1 | nfet | 1 | 1 | 0.50 |
| if12t__aoi211_1 | XMN_C1 | nfet | 1 | 1 | 0.50 |
| if12t__aoi211_1 | XMP_A1 | pfet | 3 | 1 | 3.78 |
| if12t__aoi211_1 | XMP_A2 | pfet | 3 | 1 | 3.78 |
| if12t__aoi211_1 | XMP_B1 | pfet | 3 | 1 | 3.78 |
| if12t__aoi211_1 | XMP_C1 | pfet | 3 | 1 | 3.78 |
| if12t__aoi21_1 | XMN_A1 | nfet | 2 | 1 | 1.00 |
| if12t__aoi21_1 | XMN_A2 | nfet | 2 | 1 | 1.00 |
| if12t__aoi21_1 | XMN_B1 | nfet | 1 | 1 | 0.50 |
| if12t__aoi21_1 | XMP_A1 | pfet | 2 | 1 | 2.52 |
| if12t__aoi21_1 | XMP_A2 | pfet | 2 | 1 | 2.52 |
| if12t__aoi21_1 | XMP_B1 | pfet | 2 | 1 | 2.52 |
| if12t__aoi22_1 | XMN_A1 | nfet | 2 | 1 | 1.00 |
| if12t__aoi22_1 | XMN_A2 | nfet | 2 | 1 | 1.00 |
| if12t__aoi22_1 | XMN_B1 | nfet | 2 | 1 | 1.00 |
| if12t__aoi22_1 | XMN_B2 | nfet | 2 | 1 | 1.00 |
| if12t__aoi22_1 | XMP_A1 | pfet | 2 | 1 | 2.52 |
| if12t__aoi22_1 | XMP_A2 | pfet | 2 | 1 | 2.52 |
| if12t__aoi22_1 | XMP_B1 | pfet | 2 | 1 | 2.52 |
| if12t__aoi22_1 | XMP_B2 | pfet | 2 | 1 | 2.52 |
| if12t__buf_2 | XMN_STG1 | nfet | 1 | 1 | 0.50 |
| if12t__buf_2 | XMP_STG1 | pfet | 1 | 1 | 1.26 |
| if12t__buf_2 | XMN_STG2 | nfet | 1 | 2 | 1.00 |
| if12t__buf_2 | XMP_STG2 | pfet | 1 | 2 | 2.52 |
| if12t__buf_4 | XMN_STG1 | nfet | 1 | 2 | 1.00 |
| if12t__buf_4 | XMP_STG1 | pfet | 1 | 2 | 2.52 |
| if12t__buf_4 | XMN_STG2 | nfet | 1 | 4 | 2.00 |
| if12t__buf_4 | XMP_STG2 | pfet | 1 | 4 | 5.04 |
| if12t__conb_1 | XMP_HI | pfet | 1 | 1 | 1.26 |
| if12t__conb_1 | XMN_LO | nfet | 1 | 1 | 0.50 |
| if12t__inv1p2n_1 | XMP_A | pfet | 1 | 1 | 1.26 |
| if12t__inv1p2n_1 | XMN_B | nfet | 2 | 1 | 1.00 |
| if12t__inv1p2n_1 | XMN_C | nfet | 2 | 1 | 1.00 |
| if12t__inv2p1n_1 | XMP_A | pfet | 2 | 1 | 2.52 |
| if12t__inv2p1n_1 | XMP_B | pfet | 2 | 1 | 2.52 |
| if12t__inv2p1n_1 | XMN_C | nfet | 1 | 1 | 0.50 |
| if12t__inv_1 | XMN | nfet | 1 | 1 | 0.50 |
| if12t__inv_1 | XMP | pfet | 1 | 1 | 1.26 |
| if12t__inv_2 | XMN | nfet | 1 | 2 | 1.00 |
| if12t__inv_2 | XMP | pfet | 1 | 2 | 2.52 |
| if12t__inv_4 | XMN | nfet | 1 | 4 | 2.00 |
| if12t__inv_4 | XMP | pfet | 1 | 4 | 5.04 |
| if12t__mullerc3_1 | XMP_CLK | pfet | 4 | 1 | 5.04 |
| if12t__mullerc3_1 | XMP_A | pfet | 4 | 1 | 5.04 |
| if12t__mullerc3_1 | XMP_B | pfet | 4 | 1 | 5.04 |
| if12t__mullerc3_1 | XMP_C | pfet | 4 | 1 | 5.04 |
| if12t__mullerc3_1 | XMN_CLKB | nfet | 4 | 1 | 2.00 |
| if12t__mullerc3_1 | XMN_A | nfet | 4 | 1 | 2.00 |
| if12t__mullerc3_1 | XMN_B | nfet | 4 | 1 | 2.00 |
| if12t__mullerc3_1 | XMN_C | nfet | 4 | 1 | 2.00 |
| if12t__nand2_1 | XMN_A | nfet | 2 | 1 | 1.00 |
| if12t__nand2_1 | XMN_B | nfet | 2 | 1 | 1.00 |
| if12t__nand2_1 | XMP_A | pfet | 1 | 1 | 1.26 |
| if12t__nand2_1 | XMP_B | pfet | 1 | 1 | 1.26 |
| if12t__nand3_1 | XMN_A | nfet | 3 | 1 | 1.50 |
| if12t__nand3_1 | XMN_B | nfet | 3 | 1 | 1.50 |
| if12t__nand3_1 | XMN_C | nfet | 3 | 1 | 1.50 |
| if12t__nand3_1 | XMP_A | pfet | 1 | 1 | 1.26 |
| if12t__nand3_1 | XMP_B | pfet | 1 | 1 | 1.26 |
| if12t__nand3_1 | XMP_C | pfet | 1 | 1 | 1.26 |
| if12t__nand4_1 | XMN_A | nfet | 4 | 1 | 2.00 |
| if12t__nand4_1 | XMN_B | nfet | 4 | 1 | 2.00 |
| if12t__nand4_1 | XMN_C | nfet | 4 | 1 | 2.00 |
| if12t__nand4_1 | XMN_D | nfet | 4 | 1 | 2.00 |
| if12t__nand4_1 | XMP_A | pfet | 1 | 1 | 1.26 |
| if12t__nand4_1 | XMP_B | pfet | 1 | 1 | 1.26 |
| if12t__nand4_1 | XMP_C | pfet | 1 | 1 | 1.26 |
| if12t__nand4_1 | XMP_D | pfet | 1 | 1 | 1.26 |
| if12t__nor2_1 | XMN_A | nfet | 1 | 1 | 0.50 |
| if12t__nor2_1 | XMN_B | nfet | 1 | 1 | 0.50 |
| if12t__nor2_1 | XMP_A | pfet | 2 | 1 | 2.52 |
| if12t__nor2_1 | XMP_B | pfet | 2 | 1 | 2.52 |
| if12t__nor3_1 | XMN_A | nfet | 1 | 1 | 0.50 |
| if12t__nor3_1 | XMN_B | nfet | 1 | 1 | 0.50 |
| if12t__nor3_1 | XMN_C | nfet | 1 | 1 | 0.50 |
| if12t__nor3_1 | XMP_A | pfet | 3 | 1 | 3.78 |
| if12t__nor3_1 | XMP_B | pfet | 3 | 1 | 3.78 |
| if12t__nor3_1 | XMP_C | pfet | 3 | 1 | 3.78 |
| if12t__oai211_1 | XMN_C1 | nfet | 3 | 1 | 1.50 |
| if12t__oai211_1 | XMN_B1 | nfet | 3 | 1 | 1.50 |
| if12t__oai211_1 | XMN_A1 | nfet | 3 | 1 | 1.50 |
| if12t__oai211_1 | XMN_A2 | nfet | 3 | 1 | 1.50 |
| if12t__oai211_1 | XMP_A1 | pfet | 2 | 1 | 2.52 |
| if12t__oai211_1 | XMP_A2 | pfet | 2 | 1 | 2.52 |
| if12t__oai211_1 | XMP_B1 | pfet | 1 | 1 | 1.26 |
| if12t__oai211_1 | XMP_C1 | pfet | 1 | 1 | 1.26 |
| if12t__oai21_1 | XMN_B1 | nfet | 2 | 1 | 1.00 |
| if12t__oai21_1 | XMN_A1 | nfet | 2 | 1 | 1.00 |
| if12t__oai21_1 | XMN_A2 | nfet | 2 | 1 | 1.00 |
| if12t__oai21_1 | XMP_A1 | pfet | 2 | 1 | 2.52 |
| if12t__oai21_1 | XMP_A2 | pfet | 2 | 1 | 2.52 |
| if12t__oai21_1 | XMP_B1 | pfet | 1 | 1 | 1.26 |
| if12t__oai22_1 | XMN_A1 | nfet | 2 | 1 | 1.00 |
| if12t__oai22_1 | XMN_A2 | nfet | 2 | 1 | 1.00 |
| if12t__oai22_1 | XMN_B1 | nfet | 2 | 1 | 1.00 |
| if12t__oai22_1 | XMN_B2 | nfet | 2 | 1 | 1.00 |
| if12t__oai22_1 | XMP_A1 | pfet | 2 | 1 | 2.52 |
| if12t__oai22_1 | XMP_A2 | pfet | 2 | 1 | 2.52 |
| if12t__oai22_1 | XMP_B1 | pfet | 2 | 1 | 2.52 |
| if12t__oai22_1 | XMP_B2 | pfet | 2 | 1 | 2.52 |
