# Routed dual-rail S-box block

Regenerate: `make block block-report` (ORFS sky130hd, block/config.mk; this file from
block/report_block.py; pairs in reports/block_pairs.csv).

- Design area 1461 um^2 (31 % utilization of the core); route DRC violations: 0.
- Skedl cells: 47 (a21o_1 1, a21o_2 1, and2_1 6, and2_2 1, clkbuf_1 1, clkbuf_2 1, cnor_1 3, cnor_2 1, latch_1 3, latch_2 1, maj3_1 1, maj3_2 1, mux2_1 3, mux2_2 1, o21a_1 1, o21a_2 1, or2_1 3, or2_2 1, s2dr_1 7, s2dr_2 1, xor2_1 6, xor2_2 1, xor3_1 1).
- Kit logic cells: 40 (_clkbuf_8 6, _clkdlybuf4s50_1 31, _clkinvlp_2 1, _inv_12 1, _or4_1 1); taps, fill and decap: 569.

## Routed t/f wire capacitance (OpenRCX SPEF, tt)

41 pairs; |C_t - C_f|: max 3.649 fF, mean 1.171 fF; mismatch max 88.2 %, mean 39.4 % (wire only; pin capacitance is matched by the cells, reports/cells.md).

| pair | C_t fF | C_f fF | mismatch |
|---|---|---|---|
| kd2 | 0.239 | 2.029 | 88.2 % |
| kd1 | 0.241 | 1.574 | 84.7 % |
| n18 | 0.505 | 2.634 | 80.8 % |
| xd3 | 0.348 | 1.574 | 77.9 % |
| xd0 | 1.742 | 0.394 | 77.4 % |
| n13 | 4.836 | 1.187 | 75.5 % |
| n20 | 2.547 | 0.652 | 74.4 % |
| oa | 3.953 | 1.124 | 71.6 % |
| n21 | 2.669 | 0.820 | 69.3 % |
| n11 | 3.430 | 1.123 | 67.3 % |
| kd0 | 0.469 | 1.303 | 64.0 % |
| maj | 3.009 | 1.273 | 57.7 % |

(the 12 worst; all pairs in the CSV)

## Critical path (OpenSTA on the routed netlist + SPEF, block/constraint.sdc)

| corner | start | end | arrival ns | slack ns |
|---|---|---|---|---|
| tt_025C_1v80 | u36 | done_n | 3.956 | 0.544 (MET) |
| ss_100C_1v60 | u5 | done_n | 6.036 | -1.536 (VIOLATED) |
| ff_n40C_1v95 | u36 | done_n | 3.500 | 1.000 (MET) |

![routed block](block.png)
