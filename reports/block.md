# Routed dual-rail S-box block

Regenerate: `make block block-baseline block-report` (ORFS sky130hd, block/config.mk; this file from
block/report_block.py; pairs in reports/block_pairs.csv).

- Design area 1160 um^2 (24 % utilization of the core); route DRC violations: 0.
- Skedl cells: 46 (a21o_1 3, a21o_2 1, and2_1 1, and2_2 2, clkbuf_1 1, clkbuf_2 1, cnor_1 3, cnor_2 1, latch_1 1, latch_2 3, maj3_1 1, maj3_2 1, mux2_1 2, mux2_2 1, o21a_1 3, o21a_2 1, or2_1 2, or2_2 1, s2dr_1 7, s2dr_2 1, xor2_1 4, xor2_2 4, xor3_1 1).
- Kit logic cells: 11 (_clkbuf_8 5, _clkinv_4 1, _inv_8 2, _nand2_1 1, _nor2_1 2); taps, fill and decap: 569.

## Routed t/f wire capacitance (OpenRCX SPEF, tt)

Pair-aware placement (block/pair_place.tcl): 88 moves; modelled sum of |L_t - L_f| over the pairs 429.1 -> 78.3 um. Antenna diodes on pair nets: none (t/f; block/pair_antenna.tcl).

40 pairs; |C_t - C_f|: max 3.082 fF, mean 1.178 fF; mismatch max 77.1 %, mean 28.4 % (wire only; pin capacitance is matched by the cells, reports/cells.md).

| placement | pairs | max abs(C_t - C_f) fF | mean fF | max % | mean % |
|---|---|---|---|---|---|
| flow only (make block-baseline) | 40 | 3.959 | 1.420 | 86.1 | 41.9 |
| with pair placement (this block) | 40 | 3.082 | 1.178 | 77.1 | 28.4 |

| pair | C_t fF | C_f fF | mismatch |
|---|---|---|---|
| n20 | 0.582 | 2.538 | 77.1 % |
| kd3 | 2.745 | 0.641 | 76.6 % |
| xd2 | 0.611 | 2.361 | 74.1 % |
| n23 | 3.407 | 0.902 | 73.5 % |
| kd1 | 0.551 | 1.842 | 70.1 % |
| n24 | 4.392 | 1.586 | 63.9 % |
| n21 | 1.020 | 1.737 | 41.3 % |
| n11 | 2.950 | 1.816 | 38.4 % |
| n8 | 2.631 | 3.974 | 33.8 % |
| xd1 | 1.848 | 2.790 | 33.8 % |
| n16 | 5.260 | 3.554 | 32.4 % |
| oa | 5.320 | 3.597 | 32.4 % |

(the 12 worst; all pairs in the CSV)

## Critical path (OpenSTA on the routed netlist + SPEF, block/constraint.sdc)

| corner | start | end | arrival ns | slack ns |
|---|---|---|---|---|
| tt_025C_1v80 | u37 | done_n | 3.613 | 0.887 (MET) |
| ss_100C_1v60 | u5 | u35 | 2.852 | 0.096 (MET) |
| ff_n40C_1v95 | u37 | done_n | 3.271 | 1.229 (MET) |

![routed block](block.png)
