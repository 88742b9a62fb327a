# Trial netlists for the generator's limits (issue 38)

Netlists written for the README's "Limits" section, not library cells: each is run by
`python -m idealfold.cellgen.census`, and `tests/test_limits.py` checks that the census
still gives the README's row for it (all but the seconds).

| netlist | what | devices |
|---|---|---|
| lim__sumh.spice | the sum half of the outside case c-fa28 (CN an input), SUM through an inverter | 16 |
| lim__sumx.spice | lim__sumh plus a NOR2 stage Z = !(SUM \| CN): two outputs | 20 |
| lim__fa24.spice | c-fa28 without its two output inverters: outputs CON and SON | 24 |
| lim__aoi2222.spice | Y = !(A1 A2 \| B1 B2 \| C1 C2 \| D1 D2): p stack of 4 | 16 |
| lim__oai2222.spice | Y = !((A1 \| A2)(B1 \| B2)(C1 \| C2)(D1 \| D2)): n stack of 4 | 16 |
| lim__ao2222.spice | lim__aoi2222 plus an output inverter | 18 |
| lim__nand5.spice | NAND5: n stack of 5 | 10 |
| lim__nor5.spice | NOR5: p stack of 5 | 10 |
| lim__tgmux4.spice | four transmission gates from D0..D3 onto Y, each with its own select pair: 13 signal ports, no rail | 8 |
| lim__tgmux6.spice | six such transmission gates onto Y: 19 signal ports, no rail | 12 |
