# if12t__fill_8

filler, 8 sites: ports only, no devices

- No signal pins: power, ground and body pins only (no function).
- Size: 3.68 x 4.08 um (8 sites), area 15.01 um^2
- Layout: [picture](../../build/png/if12t__fill_8.png) (`make pictures` renders it from build/gds with KLayout; not committed)
- Kit cell: `sky130_fd_sc_hd__fill_1` (0.46 x 2.72 um) has no Liberty entry, so there is nothing to compare with and no bound applies.

## Leakage

| leakage (nW) | tt | ss | ff |
|---|---|---|---|
| ours, mean over input states | 0 | 0 | 0 |
| ours, largest state | 0 | 0 | 0 |

## Bound

No matching kit cell: not judged.

Bound and method: see [README.md](README.md).
