# if12t__conb_1

constant tie cell: HI = 1, LO = 0. Cross-coupled tie: the pfet pulling HI to VPWR is gated by LO and the nfet pulling LO to VGND is gated by HI, so no gate is wired to a rail (the kit uses poly resistors instead).

- Function: `HI = 1`
- Function: `LO = 0`
- Size: 1.84 x 4.08 um (4 sites), area 7.51 um^2
- Layout: [picture](../../build/png/if12t__conb_1.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__conb_1`, 1.38 x 2.72 um, area 3.75 um^2

## Pins

| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) | kit C tt (fF) |
|---|---|---|---|---|---|
| HI | output | - | - | - | - |
| LO | output | - | - | - | - |
| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |

## Leakage

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0 | 0 | 0 |
| ours, largest state | 0 | 0 | 0 |
| kit, mean | 0.00324 | 0.003033 | 0.003802 |

## Bound

No timing arcs: not judged.

Bound and method: see [README.md](README.md).
