# idealfold.checks: sign-off checks

Each module has one function that returns a result (or raises `CheckError`), and can be run from
the command line (`python3 -m idealfold.checks.<module> -h`). On the command line, exit 0 means
clean, 1 means violations or a mismatch, and 2 means the check could not run (`ERROR: ...`).
Every run works in its own temporary folder. A check passes only on counts and files that it
has parsed and verified itself. A missing or empty top cell, a tool error, a missing report
or netlist, or a missing measurement raises `CheckError`. None of these can pass as clean.

| module | API | time (kit cell) |
| --- | --- | --- |
| `magic_drc` | `magic_drc(gds, top) -> DrcResult(total, by_rule)`; `magic_drc_boxes(gds, top) -> [(rule, box um)]` | ~1.3 s |
| `klayout_drc` | `klayout_drc(gds, top, threads=2) -> DrcResult`; `klayout_drc_items(gds, top, threads=2) -> [(rule, cell, box um in that cell)]` | ~4 s |
| `extract` | `extract_lvs(gds, top, workdir) -> Path`, `extract_pex(gds, top, workdir) -> Path`; `shared_pex(gds, top, build)`: BUILD/pex/TOP.pex.spice, extracted once per layout (sign-off and characterisation) | ~0.5 s |
| `lvs` | `lvs(layout_spice, schematic_spice, cell, reference=None) -> LvsResult(match, details, report, method, nets, port_order)`, `lvs_gds(gds, cell, schematic, workdir=None, reference=None)` (reference default cells/CELL.spice; tap and fill by `port_only_lvs`), `subckt_ports(netlist, cell)`, `port_order_problems(schematic, cell, reference)` | ~0.4 s (netgen), ~0.8 s with extraction |
| `bench` | `Bench(pex, cell, inputs, outputs, corner, width)`: one ngspice deck of `width` cell instances re-programmed (`alter`) before each `op` / `tran`; `run(cache)`; `run_ngspice(deck, names, cache=dir)` keeps each deck's numbers under its hash | model load ~3-5 s |
| `sim` | `simulate(pex, cell, inputs, outputs, truth=None, arcs=None, corner="tt", ..., bench=None) -> {"functional", "delays"}` (one ngspice process: `op` per group of vectors, then one transient for all arcs; with `bench`, only added to a shared bench); `functional(...)` and `delays(...)` are its two halves | ~2-4 s a cell (model load once) |
| `arrays` | `tap_cell_tap(cell_gds, cell, tap_gds, tap, out_gds, top)`, `abut_array([(gds, cell), ...], tap_gds, tap, out_gds, top)`, `tap_cell_tap_sheet([(gds, cell), ...], tap_gds, tap, out_gds, top, gap, step)` | < 0.3 s |
| `seqsim` | `seqsim(netlist, cell, spec=None, corner="tt", group=None) -> SeqResult(ok, failures, delays, events)`: the sign-off sequence of a latch or flip-flop (one transient: transparent/hold, both stored values, capture on the rising edge only, D moving 0.4 ns around the edge, reset/set overriding, enable), judged at 10/90 % VDD before each next event and by "no 50 % crossing" while Q must hold; expected Q from the Liberty group (`idealfold.views.seqmodel`) | ~6 s a cell and corner |
| `signoff` | `check_cell(cell, build, cells, schematics, work, stages=None, shared=False, corners=CORNERS) -> dict`; `check_sheet(cells, build, work)`: the DRC stages of all cells from one run per tool (`sheet_drc`); `main` runs that, LVS and extraction of every cell, then each (cell, corner) simulation, in a pool, on the bench shared with the characterisation (idealfold.views.cellbench), and writes build/reports/signoff.md (`--compare reports/signoff.md`: fail unless the verdicts, counts, sites, areas and delays equal the committed report) | see reports/ci.md |
| `sheet_drc` | `sheet_drc([(gds, cell), ...], tap_gds, tap, work, threads=2) -> ({cell: {"magic_drc": DrcResult, "klayout_drc": DrcResult}}, times)`: what `magic_drc` and `klayout_drc` give on each cell's `tap_cell_tap`, from one run of each tool on a sheet of all of them (`arrays.tap_cell_tap_sheet`: one row per cell, row i at (0, i x 629.12 um), i.e. 2 x Magic's DRC step so that each row meets Magic's check squares as a lone tap|cell|tap at the origin does, at least 50 um between rows, no cell shared between rows); each Magic box and KLayout item is counted for its row, and one that fits no single row is a `CheckError` | ~2-5 s Magic, ~4-8 s KLayout (51 cells) |
| `kit_xor` | `kit_xor(our_gds, libs=None, timeout=1200, no_filter=False) -> {"equal": [...], ...}`: a copy of a kit cell is a pair whose transistor channels (diff AND poly) are equal, exactly, in one of the 8 orientations at any shift (a cell without a channel: its diff, tap and poly; a fill: its li1 and met1); li1, met1 and diff or poly away from the gates are not compared, their XOR areas are printed beside each copy (`EQUAL:` line); an exact pre-filter (area and bounding box of each region) picks the pairs to XOR, `no_filter` XORs every pair; one KLayout process per kit library | ~0.4 s, ~12 s with `no_filter` (hd, 446 cells, against our 54) |
| `block` | `run_block(lib_dir, work) -> BlockResult`; `extracted_model(gds, cell, work)`: a Verilog model read off ngspice on the extracted layout, for a block simulation with a faulty cell; `rc_spefs(results, out, spec)`: one SPEF per RC corner (OpenRCX, the kit's rules); `sta(...)`: each corner with its RC corner's SPEF, limits judged, routed SDC compared with the spec | minutes (ORFS) |
| `constraints` | `read_spec(path) -> Spec` (tests/cases/block_constraints.txt, strict; its `corner` lines: Liberty name, RC corner, model section, temperature, VDD, the name spelling the conditions); `sdc_as_read(sdc, netlist, top, lib, work) -> SdcFacts` (OpenSTA `write_sdc`, every line read or kept as a difference); `compare_sdc(facts, spec, block, routed)`, `compare_platform(spec, design_config) -> [differences]` | ~0.2 s a block (OpenSTA, Yosys port list) |
| `corners` | `differences(spec, lib_dir=None) -> [text]`: each corner's model section, temperature and VDD in the code's tables (`tables()`), in the deck of every builder (`decks(corner)`, read back by `deck_conditions(text)`: the section from the model text included, `.temp`, the VDD source) and in the Liberty headers (`liberty_differences`) against the spec's `corner` lines; `require()` raises `CheckError` on any (the sign-off and `characterize_library` call it first) | ~0.7 s |
| `stalimits` | `parse_limits(text)`, `judge_limits({corner: report}, spec) -> (worst rows, failures)`: `report_check_types -max_slew -max_capacitance -max_fanout` read line by line (an unparsed line or a missing section is a `CheckError`) | < 0.1 s |

Notes:
- Magic DRC uses style `drc(full)` with the box grown 1 um. A lone cell with no taps
  reports nwell.4, LU.2 and LU.3. These errors are real, and they go away in `tap_cell_tap`.
  The GDS is read in strict mode: if Magic reports an unknown layer
  ("Error while reading cell ... Unknown layer/datatype"), the check raises an error.
- KLayout DRC: the check runs the kit's `sky130A_mr.drc` with `feol=1 beol=1 offgrid=1`, and
  with `top_cell=<top>` (the deck's `$top_cell`). It also checks that the report names that
  top cell and that it holds the deck's full set of rule categories.
- LVS: netgen gets copies of both netlists with a `.spice` extension, because it picks the
  netlist reader by extension. The verdict comes from netgen's JSON. The check fails on
  badnets, badelements or properties, on differing device, net or pin counts, and on
  `(no matching pin)` entries. It also fails if the text report says "do not match",
  "Property errors" or "failed pin matching".
  Netgen matches the top cell's pins by name, so it passes a schematic whose `.subckt`
  line lists the ports in another order. `lvs_gds` and the command line therefore also
  read the schematic's `.subckt` line strictly (`subckt_ports`: no ports, a port twice,
  a parameter, a token that is no net name, no `.ends`, the cell missing or twice are a
  `CheckError`) and fail unless it lists the ports of the `.subckt` line of
  `cells/CELL.spice` in the same order; a cell without a netlist there is a
  `CheckError` unless another reference is given (`reference=`, `--reference`).
  `lvs()` on two netlists checks the order only with `reference=`; without one,
  `LvsResult.port_order` is "not checked: no reference netlist given" (the proof
  block's LVS in `block.py` calls it so). Tap and fill (no devices): `lvs_gds` reads
  Magic's `.ext` instead (`port_only_lvs`), with the same port-order check.
- Simulation uses `libs.tech/combined/sky130.lib.spice` for every run.
  - The corners are tt (25 C, 1.80 V), ss (100 C, 1.60 V) and ff (-40 C, 1.95 V).
  - Every deck carries `.option trtol=0.5 reltol=1e-4` (bench.SPICE_OPTIONS): on oai211_1
    (every state and table point, tt) delays within 1.0 % and transitions within 3 % of a
    run with 1 ps steps; the default tolerances gave 4.5 % and 24 %.
  - Magic's ngspice output writes w/l in plain um (w=1), which is correct with the models'
    `scale=1u`. SI values such as `w=1u` or `1e-06` are converted to um. Every W/L must be
    in the range 0.1 to 100 (W) and 0.1 to 20 (L) um.
  - `functional` solves one DC operating point for all vectors. Each vector is simulated
    twice, with the output pulled to 0 and to VDD through 1 MOhm. A '1' must stay at or
    above 0.9 VDD under both pulls, and a '0' at or below 0.1 VDD. A 'z' must follow the
    pull, and 'x' is not checked. At 100 kOhm, a good ebufn_1 failed at ss (it reached only
    0.886 VDD), so the pull is 1 MOhm.
  - The cell must have all four supply ports (VPWR, VPB, VGND, VNB).
  - `delays`: the input ramp is linear, and its 20-80 % time is `slew_ps` (so the 0-100 %
    ramp is slew_ps/0.6), as in the kit's Liberty. The output drives `load_ff` to ground.
    Each delay is measured from the input's 50 % crossing to the output's 50 % crossing.
    tPLH is the output's rise and tPHL its fall. Each one is timed from the latest input
    edge before it, so the check does not need to know whether the arc is inverting.
  - All arcs run in one transient, with one instance of the cell for each arc. A value
    of `None` means the output did not switch. This happens on tri-state enable arcs,
    which have no pull. The largest time step is 50 ps (the error control resolves the
    edges: within 0.3 % of 2 ps steps on inv_1, oai211_1, mullerc3_1, nor2_8).
  - An instance idle in an analysis costs as much as a switching one (ngspice evaluates
    every device at every step: 8 idle oai211_1 instances beside 4 busy ones tripled a
    run), so a bench has as many instances as its largest analysis needs, and analyses
    spread their work over them (functional: as many vectors per `op` as instance pairs).

## Body pins VNB / VPB of a tapless cell (by experiment, magic 8.3.629)

The experiment used kit `sky130_fd_sc_hd__inv_1`, read from the kit's GDS. Its body labels
were removed and redrawn in several ways. Each version was extracted with
`extract all; ext2spice lvs` and compared by netgen against a schematic that has ports
`A VGND VNB VPB VPWR Y`, nfet body VNB and pfet body VPB. The cases are encoded in
`tests/test_checks_lvs.py::test_body_pin_labels`.

How Magic reads these layers from GDS (cifinput in `sky130A.tech`):
- `pwell` is never read as drawn: 64/44 is an unknown layer to Magic, and reading it gives
  "Error while reading cell ... Unknown layer/datatype 64/44". Magic derives pwell from
  diff/tap outside nwell, plus 64/59 (SUBTXT) and 122/16 (SUBPIN) shapes.
- `labels SUBPIN port` / `labels WELLPIN port`: a text on **122/16** (pwell pin) or
  **64/16** (nwell pin) becomes a port. Text on a layer that only names nets (**64/59**
  pwell label, **64/5** nwell label) also becomes a port when it sits over a 122/16 or
  64/16 pin shape.
- A text on 64/59 or 64/5 with no pin shape under it only names the net. The subckt then
  lacks the VNB/VPB ports, and LVS fails with `(no matching pin)`.

Results:

| what was drawn | extracted subckt ports | LVS |
| --- | --- | --- |
| kit style: text VNB on 64/59 + box on 122/16; text VPB on 64/5 + box on 64/16 | VNB VPB VGND VPWR A Y | match |
| text VNB on 122/16, text VPB on 64/16 (no boxes) | VNB VPB ... | match |
| box on 122/16 / 64/16 + text on 64/59 / 64/5 | VNB VPB ... | match |
| text only on 64/59 and 64/5 | VGND VPWR A Y (bodies named VNB/VPB, but not ports) | **mismatch** |
| nothing | bodies VSUBS and `w_n38_261#` | **mismatch** |
| VPB pin text placed outside nwell | VPB port floating; pfet body `w_n38_261#` | **mismatch** |
| 64/44 drawn pwell | Magic read error | check raises an error |

**What the generator must draw** (this matches the kit's cells):
- **VPB**: nwell drawn **64/20** over the pfets. Put a text "VPB" on **64/5** at a point
  inside the nwell, and under it a 0.17 x 0.17 um box on **64/16** (nwell pin), also
  inside the nwell. The kit puts it on the VPWR rail, at x = 0.23, y = cell height. A text
  "VPB" on 64/16 alone also works.
- **VNB**: a text "VNB" on **64/59** and, under it, a 0.17 x 0.17 um box on **122/16**
  (pwell pin). Both go on the VGND rail, outside the nwell (the kit uses x = 0.23, y = 0).
  A text "VNB" on 122/16 alone also works. Draw no pwell shape: **do not use 64/44**.
  - Magic attaches the VNB pin label to the substrate node wherever the label is. A test
    with the label inside the nwell still matched, so LVS cannot check where the VNB
    label is placed. Put it on the VGND rail anyway.
- In the pex netlist, VNB and VPB then appear as ports. `sim.py` requires them.
- In an array (taps, `arrays.abut_array`), VNB is the substrate (VSUBS), tied to VGND
  by the taps, and VPB is tied to VPWR.
