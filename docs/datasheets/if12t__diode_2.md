# if12t__diode_2

antenna diode, 2 sites. No transistors: the layout generator (idealfold/cellgen/special.py) draws one n+ diffusion diode to the substrate, sky130_fd_pr__diode_pw2nd_05v5, anode VNB (substrate), cathode DIODE. The device is in the LVS schematic (tests/cases/schematics/if12t__diode_2.spice), which netgen compares with the extracted layout.

- No signal pins: power, ground and body pins only (no function).
- Size: 0.92 x 4.08 um (2 sites), area 3.75 um^2
- Layout: [picture](../../build/png/if12t__diode_2.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__diode_2`, 0.92 x 2.72 um, area 2.50 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| DIODE | input | 0.77 | 0.89 | 0.65 | 0.88 |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Leakage

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0 | 0 | 0 |
| ours, largest state | 0 | 0 | 0 |
| kit, mean | 6.338e-06 | 0.001443 | 5.704e-06 |

## Bound

No timing arcs: not judged.

Bound and method: see [README.md](README.md).
