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
