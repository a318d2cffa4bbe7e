# block/: the dual-rail S-box block (issue 9)

- `gen_sbox.py`: maps the PRESENT S-box with Yosys/ABC (delay mapping, 3 gate levels) onto
  AND/OR/XOR/MUX/AOI3/OAI3 and their complements, checks the mapped gates against the S-box
  table, and writes a structural netlist of Skedl cells: s2dr converters on x and k, xor2 key
  addition, the S-box gates (a complement is free in dual rail: the wires are exchanged),
  dual-rail latches on the outputs, cnor completion per output pair into a kit nor2/nand2 tree
  (done_n low once every pair is valid), clkbuf on CLK and on done_n, and a checksum of the
  latched outputs (xor3 + maj3 = full adder, maj3, a21o, o21a) so that every cell appears.
  Drive 2 wherever an output drives 4 or more pins, and on the largest-fanout instance of
  every kind; each kind keeps a _1.
- `config.mk`, `constraint.sdc`, `keep_netlist.tcl`, `keep_pairs.tcl`, `pre_cts.tcl`: the ORFS
  set-up (fixed 80 um die, netlist as synthesized, internal t/f nets and the library's buffer
  nets dont_touch, clock nets released for CTS, timing-driven global placement, ports not
  buffered).
- Pairs:
  - `io_pairs.tcl` (IO_CONSTRAINTS): the two ports of a pair side by side, on the top and
    bottom edges.
  - `pair_place.tcl` (POST_DETAIL_PLACE_TCL): moves and mirrors Skedl cells into free sites
    so that the t and f wires of each pair have the same modelled length (star from the
    driver over the nearest li1 pin shapes).
  - `pair_antenna.tcl` (POST_GLOBAL_ROUTE_TCL, with the flow's repair skipped): the flow's
    repair_antennas, then the same number of diodes on both rails of every pair.
  - `pair_trim.tcl` (POST_DETAIL_ROUTE_TCL): extracts the routed pairs (OpenRCX) and puts
    trim loads (kit diode_2, SKEDL_TRIM_*, next to a pin of the rail) on the lighter rail of
    every pair that differs by more than half a unit (2 fF), removing the heavier rail's own
    trims first; the flow's detailed router routes them; three rounds.
- `sim_sbox.py` (`make block-sim`): Icarus over all 256 (x, k) combinations, precharge and
  evaluate, against the Python model; `report_block.py` (`make block-report`): reports/block.md,
  with the pair figures of `make block-baseline` (the same flow without pair_place.tcl).

Status (2026-12-16, fourth session): `make block` (in `make test`) routes with 0 DRC
violations; the routed netlist matches the model on all 256 combinations; setup is met at tt,
ss and ff. Pair placement cuts the modelled t/f length mismatch by 4-5x; the router still
routes the two rails of a pair independently (a double-spacing NDR made TritonRoute stall), so
the routed pairs are then trimmed: total-capacitance mismatch 26.8 % mean / 4.9 fF max (flow
alone) -> 7.6 % / 1.9 fF (reports/block.md). Each trim round re-routes nearby nets too (the
detailed router is not incremental per net), so one round alone leaves outliers; three rounds
converge. Trimming adds load to the lighter rail only: the pair's slower rail sets the timing.

`make route-trial` runs the same flow on a netlist with one instance of every registered
library cell (block/gen_route_trial.py, every output loaded so that every pin is routed).
verify/pin_access.py (tests/cells) checks every pin in four orientations on a site-aligned
floorplan (the block's core origin is on the site grid).
