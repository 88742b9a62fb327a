# Figures not yet met

| what | goal | measured | issue or reason |
| --- | --- | --- | --- |
| flip-flop layouts (dfxtp_1/2, dfrtp_1/2, dfstp_1, edfxtp_1) | signed off like every cell (DRC, LVS, parasitic sim tt/ss) and in every view | netlists in `cells/composed/` + pieces in `cells/pieces/`, flat LVS schematics, schematic-level ngspice only (`tests/seqbench.py`) | issue 11: needs the composition stage (pass-gate placement and routing) |
| flip-flop Liberty `ff` groups, setup/hold/recovery/removal tables, datasheets | characterised at tt and ss | not characterised | issue 12 (sequential characterisation) |
| synchronous proof block `tests/cases/block_sync` through ORFS | DRC 0, LVS match, STA met at tt and ss, gate-level sim of the routed netlist = RTL | RTL = reference in iverilog (3 seeds x 40000 cycles, 0 mismatches); no flow run | needs the flip-flops in lib/ (rows above) |
| latch map (`LATCH_MAP_FILE`) | $_DLATCH_P_/_N_ mapped | `platform/cells_latch.v` written, variable commented | no `if12t__dlxtp_1` yet (HLDUT work, seed 000 Figure 1) |
| clock-gate map (`CLKGATE_MAP_FILE`), adder map | mapped where a cell exists | none | no dlclkp, no full/half adder cell in the library |
| dlygate4sd3_1 area | kit 10.0 um^2 | 22.5 um^2 (12 sites) | the kit's cell uses long-channel devices; this library draws l=0.15 only, the delay comes from 3-high minimum-width stacks; deeper stacks (4-5 high) took the generator 95-140 s a cell |
| hold buffer selection | HOLD_BUF_CELL honoured | set in platform/config.mk, but this ORFS has no such variable: repair_timing picks its own hold buffer among the library's buffers | ORFS version |
