# Skedl

Dual-rail precharged (domino) standard cells for SKY130, row-compatible with `sky130_fd_sc_hd`.

On a fresh machine (with the kit at `$PDK_ROOT/$PDK`, default `/opt/pdk/sky130A`):

```
make        # builds the whole library into build/
make test   # runs every check
```

## What `make test` proves (specs)
- Every cell: Magic full DRC 0 errors in a row between the kit's tap cells, mirrored against
  itself and abutted to kit cells; Netgen LVS "Circuits match uniquely" against `cdl/`.
- After extraction, every valid dual-rail code and every ordered pair of codes (with a
  precharge between): exactly one rail of each output pair fires in evaluate, both return low
  in precharge (`char/proofs.py`, `make proofs` for the full corner sweep, reports/proofs.md).
- Supply charge per cycle (VPWR and VPB on one source, 5 fF on every output rail):
  **NED <= 10 %** at tt for every cell. The kit's static nand2_1 and xor2_1, measured the
  same way, must exceed 5 times that.
- Noise: an input glitch of **0.8 V, 1 ns** wide on any low input rail during evaluate at
  ff_n40C_1v95 must leave the quiet output rail below 10 % VDD.
- The S-box block (`make block`, run by `make test`): the PRESENT S-box + key XOR mapped onto
  every library cell, placed and routed by OpenROAD-flow-scripts with 0 route DRC violations
  and 0 Magic full-DRC errors on the final GDS,
  and its routed netlist simulates all 256 (x, k) combinations correctly (Icarus). Setup is met
  at tt, ss and ff (5 ns clock, routed parasitics). Pair-aware placement halves the modelled
  t/f length mismatch; after routing, trim loads on the lighter rail (block/pair_trim.tcl)
  bring the t/f **total capacitance** mismatch to at most **12 % mean and 2.5 fF max** (the
  flow alone gives about 27 % and 4.9 fF), the wire-only mismatch stays at most 35 % mean,
  trims sit on one rail of a pair only, and antenna diodes come in pairs (same count on both
  rails).

## Other targets (long sweeps and views; their small outputs are committed)
| target | writes |
|---|---|
| `make drc lvs pex abut` | build/{drc,lvs,pex,abut}/ (Magic, Netgen; one process per check) |
| `make lib verilog` | lib/skedl_dr__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib, verilog/skedl_dr.v |
| `make proofs` | reports/proofs.md, reports/proofs.csv (all corners) |
| `make keeper family` | reports/keeper.md (+ plots), reports/family.md (schematic level) |
| `make keeper-cond` | reports/keeper_cond.md/.csv/.png: conditional keeper (weak + delayed-CLK strong keeper; in-cell chain vs a shared keeper clock), schematic level; run before `make keeper`, which copies its verdict |
| `make keeper-ntp` | reports/keeper_ntp.md/.csv: input-gated (noise-tolerant precharge) keeper, the dual pull-up network per dynamic node, schematic level |
| `make char-validate char-bench` | reports/char_validation.md, reports/char_bench.md |
| `make reports/and2.md reports/cells.md` | the layout reports |
| `make datasheets` | build/datasheets/<cell>.pdf |
| `make bench-gds` | a 1,000,000-rectangle GDS: time and peak memory |
| `make block block-sim block-baseline block-report` | the S-box block through OpenROAD-flow-scripts, its 256-combination simulation, the same block without pair placement, reports/block.md (+ block_pairs.csv, block.png) |
| `make route-trial` | every library cell once through the same flow (router access) |
| `make foot-study` | reports/foot_study.md: floating vs precharged CLK feet (schematic NED) |

Layout that is drawn but not yet in the library waits in cells/pending/ (see its README).
