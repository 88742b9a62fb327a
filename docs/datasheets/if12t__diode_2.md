# if12t__diode_2

antenna diode, 2 sites. No transistors: the layout generator (idealfold/cellgen/special.py) draws one n+ diffusion diode to the substrate, sky130_fd_pr__diode_pw2nd_05v5, anode VNB (substrate), cathode DIODE. The device is in the LVS schematic (tests/cases/schematics/if12t__diode_2.spice), which netgen compares with the extracted layout.

- No signal pins: power, ground and body pins only (no function).
- Size: 0.92 x 4.08 um (2 sites), area 3.75 um^2
- Layout: [picture](../../build/png/if12t__diode_2.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so there is nothing to compare with and no bound applies.

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| DIODE | input | 0.76 | 0.89 | 0.65 | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Leakage

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0 | 0 | 0 |
| ours, largest state | 0 | 0 | 0 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
