# Routed dual-rail S-box block

Regenerate: `make block block-baseline block-report` (ORFS sky130hd, block/config.mk; this file from
block/report_block.py; pairs in reports/block_pairs.csv).

- Design area 1242 um^2 (26 % utilization of the core); route DRC violations: 0.
- Skedl cells: 46 (a21o_1 3, a21o_2 1, and2_1 1, and2_2 2, clkbuf_1 1, clkbuf_2 1, cnor_1 3, cnor_2 1, latch_1 1, latch_2 3, maj3_1 1, maj3_2 1, mux2_1 2, mux2_2 1, o21a_1 3, o21a_2 1, or2_1 2, or2_2 1, s2dr_1 7, s2dr_2 1, xor2_1 4, xor2_2 4, xor3_1 1).
- Kit logic cells: 44 (_clkbuf_8 5, _clkinv_4 1, _diode_2 33, _inv_8 2, _nand2_1 1, _nor2_1 2); taps, fill and decap: 560.

## Routed t/f capacitance (OpenRCX SPEF, tt)

Pair-aware placement (block/pair_place.tcl): 88 moves; modelled sum of |L_t - L_f| over the pairs 429.1 -> 78.3 um. Antenna diodes on pair nets: none (t/f; block/pair_antenna.tcl).

Capacitance trimming after routing (block/pair_trim.tcl): trim loads (kit diode_2, SKEDL_TRIM_*) on the lighter rail, re-routed by the flow; per round, |C_t - C_f| over the pairs as extracted in the flow: round 1: +22 / -0 trims, mean 1.187 -> 0.771 fF, max 3.002 -> 3.050 fF; round 2: +9 / -4 trims, mean 0.771 -> 0.557 fF, max 3.050 -> 2.248 fF; round 3: +7 / -1 trims, mean 0.557 -> 0.491 fF, max 2.248 -> 1.948 fF. 33 trims in the final block, on 27 rails.

40 pairs. C = total capacitance of the net (wire + pins: what the driver charges; a trim load is a pin). |C_t - C_f|: max 1.948 fF, mean 0.491 fF; mismatch max 32.6 %, mean 7.6 %.

| block | pairs | total: max abs(C_t - C_f) fF | mean fF | max % | mean % | wire only: mean fF | mean % |
|---|---|---|---|---|---|---|---|
| flow only (make block-baseline) | 40 | 4.860 | 1.458 | 60.8 | 26.8 | 1.420 | 41.9 |
| with pair placement and trimming (this block) | 40 | 1.948 | 0.491 | 32.6 | 7.6 | 0.946 | 22.1 |

| pair | C_t fF | C_f fF | mismatch |
|---|---|---|---|
| n14 | 3.892 | 5.776 | 32.6 % |
| n19 | 2.149 | 2.856 | 24.8 % |
| n25 | 3.161 | 4.133 | 23.5 % |
| n23 | 4.577 | 3.510 | 23.3 % |
| maj | 6.034 | 4.949 | 18.0 % |
| n21 | 2.337 | 2.757 | 15.2 % |
| xd3 | 2.506 | 2.861 | 12.4 % |
| cout | 4.267 | 3.862 | 9.5 % |
| u0 | 19.801 | 21.685 | 8.7 % |
| n16 | 4.044 | 3.697 | 8.6 % |
| n15 | 6.935 | 7.553 | 8.2 % |
| n20 | 4.330 | 3.988 | 7.9 % |

(the 12 worst; all pairs in the CSV)

## Critical path (OpenSTA on the routed netlist + SPEF, block/constraint.sdc)

| corner | start | end | arrival ns | slack ns |
|---|---|---|---|---|
| tt_025C_1v80 | u37 | done_n | 3.596 | 0.904 (MET) |
| ss_100C_1v60 | u5 | u35 | 2.858 | 0.090 (MET) |
| ff_n40C_1v95 | u37 | done_n | 3.259 | 1.241 (MET) |

## Input arrival after CLK per clocked cell (ss_100C_1v60)

Latest data-input rise minus the cell's own CLK rise (OpenSTA, routed). A conditional keeper on one keeper clock helps only the cells whose inputs arrive inside its window (reports/keeper_cond.md: 0 - 450 ps at ss for and2); later logic levels would need later keeper clocks.

| after CLK (ns) | cells |
|---|---|
| < 0 | 8: u5 (s2dr_1), u8 (s2dr_1), u6 (s2dr_1), u2 (s2dr_1), u3 (s2dr_1), u11 (s2dr_1), u12 (s2dr_2), u9 (s2dr_1) |
| 0 - 0.45 | 4: u13 (xor2_2), u10 (xor2_2), u4 (xor2_2), u7 (xor2_2) |
| 0.45 - 1 | 5: u14 (or2_2), u20 (and2_2), u24 (xor2_1), u27 (o21a_1), u16 (and2_2) |
| 1 - 1.5 | 8: u29 (mux2_2), u15 (xor2_1), u21 (and2_1), u22 (a21o_1), u28 (or2_1), u25 (mux2_1), u19 (or2_1), u17 (xor2_1) |
| 1.5 - 2 | 7: u23 (a21o_2), u26 (xor2_1), u30 (o21a_2), u18 (mux2_1), u37 (latch_1), u33 (latch_2), u31 (latch_2) |
| >= 2 | 8: u35 (latch_2), u45 (a21o_1), u47 (o21a_1), u43 (xor3_1), u48 (o21a_1), u46 (a21o_1), u44 (maj3_1), u49 (maj3_2) |

![routed block](block.png)
