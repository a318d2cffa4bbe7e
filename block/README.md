# block/: the dual-rail S-box block (issue 9)

- `gen_sbox.py`: maps the PRESENT S-box with Yosys/ABC onto AND/OR/XOR/MUX/AOI3/OAI3 and their
  complements, checks the mapped gates against the S-box table, and writes a structural netlist
  of Skedl cells: s2dr converters on x and k, xor2 key addition, the S-box gates (a complement is
  free in dual rail: the wires are exchanged), dual-rail latches on the outputs, cnor completion
  per output pair into a kit or4 (done_n low once every pair is valid), clkbuf on CLK, and a checksum (xor3 + maj3 =
  full adder, maj3, a21o, o21a) so that every cell appears.
- `config.mk`, `constraint.sdc`, `keep_pairs.tcl`, `pre_cts.tcl`: the ORFS set-up (fixed 80 um
  die, netlist as synthesized, internal t/f nets dont_touch, clock nets released for CTS).

- `sim_sbox.py` (`make block-sim`): Icarus over all 256 (x, k) combinations, precharge and
  evaluate, against the Python model; `report_block.py` (`make block-report`): reports/block.md.

Status (2026-12-16, end of the second session): `make block` (run by `make test`) places and
routes the block with 0 route DRC violations in under 1.5 min on 8 cores; every one of the 23
library cells appears (the largest-fanout instance of each kind uses its _2; a second AO21/OA21
keeps the _1 in use); the routed netlist simulates all 256 combinations correctly
(tests/block). Open: the routed t and f wires of a pair are not alike (mean 39 %, max 88 %
wire-capacitance mismatch, reports/block.md): nothing in the flow yet places or routes a pair
together; and the ss critical path (to done_n through the kit or4) misses the 5 ns clock.

`make route-trial` runs the same flow on a netlist with one instance of every registered
library cell (block/gen_route_trial.py, every output loaded so that every pin is routed): 0
violations, 48 s. Earlier trials found pins without access (xor2, clkbuf, s2dr, cnor, a21o,
xor3), all redrawn; verify/pin_access.py (tests/cells) now checks every pin in four
orientations on a site-aligned floorplan (the block's core origin is on the site grid).
